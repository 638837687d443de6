import math

import pytest

from sylrx import noise_sources

CORE = """* extracted
.subckt rx_core ina inr outa outr ba br ga gr vg3 nb vdd vss
X0 aa vg3 ina vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X1 inr vg3 ar vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X2 outa ga ina vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 ar ba xpair_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
X4 vdd aa vss sky130_fd_pr__res_high_po w=1 l=16
X5 inr vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
X6 xdac_bus pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8
.ends
"""

SUMMARY = """onoise_total = 5.000000e-02
onoise_total.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8 = 3.000000e-02
onoise_total.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8.id = 2.900000e-02
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8 = 4.000000e-02
onoise_total_r.xdut.xcore.x4.rbody = 3.000000e-03
onoise_total_r.xdut.xcore.x4.rbody_thermal = 3.000000e-03
onoise_total_r.xdut.xcore.x4.rhead = 4.000000e-03
onoise_total.m.xdut.xla.x1.xm1.msky130_fd_pr__nfet_01v8_lvt = 1.000000e-03
onoise_total_rpd = 2.000000e-03
onoise_total_rpd_thermal = 2.000000e-03
"""


def test_roles_of_extracted_devices():
    core = noise_sources.core_devices(CORE)
    roles = {name: noise_sources.core_role(*device) for name, device in core.items()}
    assert roles == {"x0": "M3 active", "x1": "M3 replica", "x2": "M1 active", "x3": "M_F pair",
                     "x4": "R_D3 active", "x5": "MIM", "x6": "DAC"}


def test_parts_are_not_counted_twice():
    total, devices = noise_sources.parse_contributions(SUMMARY)
    assert total == pytest.approx(0.05)
    assert devices["xdut.xcore.x0"] == pytest.approx(0.03)
    assert devices["xdut.xcore.x4"] == pytest.approx(0.005)  # body and head in quadrature
    assert devices["rpd"] == pytest.approx(0.002)
    assert len(devices) == 5


def test_grouping_refers_power_to_the_input():
    core = noise_sources.core_devices(CORE)
    _, devices = noise_sources.parse_contributions(SUMMARY)
    sources = noise_sources.group(devices, core, scale=1e4)
    # 40 mV over 10 kohm is 4 uA, and the largest comes first in either order of the summary
    assert list(sources)[0] == "M3 replica"
    assert math.sqrt(sources["M3 replica"]) == pytest.approx(4e-6)
    assert math.sqrt(sources["M3 active"]) == pytest.approx(3e-6)
    assert "la_input" not in sources and "xla x1 xm1" in sources


def test_grouping_order_follows_power_not_the_file():
    swapped = SUMMARY.replace("x1.msky130_fd_pr__nfet_01v8 = 4.0", "x1.msky130_fd_pr__nfet_01v8 = 2.0")
    core = noise_sources.core_devices(CORE)
    sources = noise_sources.group(noise_sources.parse_contributions(swapped)[1], core, scale=1e4)
    assert list(sources)[0] == "M3 active"


def test_unknown_core_device_fails():
    core = noise_sources.core_devices(CORE)
    with pytest.raises(ValueError):
        noise_sources.group({"xdut.xcore.x99": 1e-3}, core, scale=1e4)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-3\n", "no summary at all\n"])
def test_garbled_summary_fails(text):
    with pytest.raises(ValueError):
        noise_sources.parse_contributions(text)


def test_missing_core_fails():
    with pytest.raises(ValueError):
        noise_sources.core_devices(".subckt other a b\n.ends\n")


def test_thermal_density_known_answers():
    # 4kT/R of 1 kohm at 27 C is 4.07 pA/rtHz; 4kT (2/3) gm of 3 mS is 5.77 pA/rtHz
    assert noise_sources.thermal_density(resistance=1e3) == pytest.approx(4.07e-12, rel=0.01)
    assert noise_sources.thermal_density(gm=3e-3) == pytest.approx(5.77e-12, rel=0.01)
    with pytest.raises(ValueError):
        noise_sources.thermal_density()


def test_single_value():
    assert noise_sources.single_value("zt = 1.5e4\nother = 2\n", "zt") == 1.5e4
    with pytest.raises(ValueError):
        noise_sources.single_value("zt = 1\nzt = 2\n", "zt")
    with pytest.raises(ValueError):
        noise_sources.single_value("", "zt")
