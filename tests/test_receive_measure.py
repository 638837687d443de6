from pathlib import Path

import pytest

from decks import figures

ROOT = Path(__file__).resolve().parents[1]


def deck(folder, switch_ua, done=1.8, load_ohm=1000.0, code=-7):
    """The receive bench's measures on a behavioural dout that rises at a known light current."""
    text = f"""known search check
.param vdd=1.8
.param t_check_start=1060n t_check_end=1620n t_ramp_start=1100n t_ramp_stop=1600n
.param i_ramp_from=-3u i_ramp_to=3u
.param t_first=1700n t_first_end=2208n t_second=2360n t_second_end=2614n
vdd vdd 0 {{vdd}}
rload vdd 0 {load_ohm}
vcode code 0 {code}
vdone done 0 {done}
blight light 0 v = i_ramp_from + (time - t_ramp_start) / (t_ramp_stop - t_ramp_start) * (i_ramp_to - i_ramp_from)
bdout dout 0 v = (time > t_ramp_start && v(light) > {switch_ua}u) ? vdd : 0
.tran 1n 2700n
.include {ROOT}/benches/receive_measure.inc
.end
"""
    path = folder / "known_receive.sp"
    path.write_text(text)
    return path



@pytest.mark.parametrize("switch_ua", [0.3, -0.3, 0.45])
def test_small_residual_completes_the_search(tmp_path, switch_ua):
    values, log = figures(deck(tmp_path, switch_ua))
    assert values["residual_ua"] == pytest.approx(abs(switch_ua), abs=0.02), log
    assert values["search_done"] == 1
    assert values["search_code"] == -7


@pytest.mark.parametrize("switch_ua", [1.3, -0.9, 0.56])
def test_large_residual_fails_the_search(tmp_path, switch_ua):
    values, log = figures(deck(tmp_path, switch_ua))
    assert values["residual_ua"] == pytest.approx(abs(switch_ua), abs=0.02), log
    assert values["search_done"] == 0


def test_search_without_trim_done_fails(tmp_path):
    values, _ = figures(deck(tmp_path, 0.1, done=0))
    assert values["trim_done"] == 0
    assert values["search_done"] == 0


def test_power_is_the_mean_supply_power(tmp_path):
    values, _ = figures(deck(tmp_path, 0.1, load_ohm=400.0))
    assert values["power_mw"] == pytest.approx(1.8 ** 2 / 400.0 * 1e3, rel=1e-3)


def test_no_switch_in_the_ramp_gives_no_residual(tmp_path):
    values, log = figures(deck(tmp_path, 4.0))
    assert "residual_ua" not in values
    assert "search_done" not in values
    assert "failed" in log
