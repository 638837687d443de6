import math
from pathlib import Path

import pytest

from decks import figures

ROOT = Path(__file__).resolve().parents[1]


def analytic(gain, poles_hz):
    """Low-frequency gain in dB and phase margin of gain / prod(1 + s / p)."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.prod(math.hypot(1, middle / pole) for pole in poles_hz)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 20 * math.log10(gain), 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles_hz)


def deck(folder, differential, common):
    """A behavioural loop with the node names of the loop bench and a known gain in each mode."""
    (gain_d, pole_d1, pole_d2), (gain_c, pole_c1, pole_c2) = differential, common
    text = f"""known loop
vdd vdd 0 1.8
rina ina 0 1k
rinr inr 0 1k
vsa sa 0 0
vsr sr 0 0
rsa sa 0 1k
rsr sr 0 1k
lbreaka ba ga 1e6
lbreakr br gr 1e6
cbreaka ta ga 1
cbreakr tr gr 1
vta ta 0 dc 0 ac 0.5
vtr tr 0 dc 0 ac 0.5 180
ediff d0 0 ga gr {-gain_d}
rd1 d0 d1 1k
cd1 d1 0 {1 / (2 * math.pi * 1e3 * pole_d1)}
ed1 d2 0 d1 0 1
rd2 d2 d3 1k
cd2 d3 0 {1 / (2 * math.pi * 1e3 * pole_d2)}
ecm c0 0 value={{-{gain_c} * (v(ga) + v(gr)) / 2}}
rc1 c0 c1 1k
cc1 c1 0 {1 / (2 * math.pi * 1e3 * pole_c1)}
ec1 c2 0 c1 0 1
rc2 c2 c3 1k
cc2 c3 0 {1 / (2 * math.pi * 1e3 * pole_c2)}
eba ba 0 value={{v(c3) + v(d3) / 2}}
ebr br 0 value={{v(c3) - v(d3) / 2}}
.ac dec 40 1e5 2e10
.include {ROOT}/benches/loop_margin.inc
.end
"""
    path = folder / "known_loop.sp"
    path.write_text(text)
    return path



@pytest.mark.parametrize("differential, common", [
    ((3.0, 50e6, 100e6), (8.0, 50e6, 2e9)),
    ((3.0, 50e6, 2e9), (8.0, 50e6, 150e6)),
], ids=["differential_worse", "common_mode_worse"])
def test_margins_and_the_worse_loop(tmp_path, differential, common):
    values, log = figures(deck(tmp_path, differential, common))
    gain_d, margin_d = analytic(differential[0], differential[1:])
    gain_c, margin_c = analytic(common[0], common[1:])
    assert abs(margin_d - margin_c) > 10
    assert values["gain_db"] == pytest.approx(gain_d, abs=0.05), log
    assert values["gain_cm_db"] == pytest.approx(gain_c, abs=0.05)
    assert values["pm_diff_deg"] == pytest.approx(margin_d, abs=0.5)
    assert values["pm_cm_deg"] == pytest.approx(margin_c, abs=0.5)
    assert values["pm_deg"] == pytest.approx(min(margin_d, margin_c), abs=0.5)


def test_margin_follows_the_second_pole(tmp_path):
    wide, _ = figures(deck(tmp_path, (3.0, 50e6, 2e9), (3.0, 50e6, 2e9)))
    narrow, _ = figures(deck(tmp_path, (3.0, 50e6, 200e6), (3.0, 50e6, 200e6)))
    assert narrow["pm_deg"] < wide["pm_deg"] - 20


def test_loop_without_a_unity_crossing_gives_no_margin(tmp_path):
    values, log = figures(deck(tmp_path, (0.5, 50e6, 2e9), (0.5, 50e6, 2e9)))
    assert "pm_deg" not in values
    assert "Error" in log or "failed" in log
