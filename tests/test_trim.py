import pytest

from sylrx.ngspice import Ngspice, SimulationError
from sylrx.trim import DRAWN, Receiver, bisect, bisect_near, check_netlist, pin_levels


def test_bisect_finds_the_edge():
    assert bisect(lambda current: current > 1.234, -64.0, 64.0) == pytest.approx(1.234, abs=0.002)


def test_bisect_keeps_the_sign_of_negative_currents():
    assert bisect(lambda current: current > -17.5, -64.0, 64.0) == pytest.approx(-17.5, abs=0.002)


def test_bisect_without_a_rising_edge_fails():
    with pytest.raises(ValueError):
        bisect(lambda current: False, -64.0, 64.0)
    with pytest.raises(ValueError):
        bisect(lambda current: True, -64.0, 64.0)
    with pytest.raises(ValueError):
        bisect(lambda current: current < 3.0, -64.0, 64.0)


def test_bisect_near_searches_the_bracket_first():
    asked = []

    def high_at(current):
        asked.append(current)
        return current > 1.234

    assert bisect_near(high_at, (0.0, 4.0), 0.01) == pytest.approx(1.234, abs=0.01)
    assert all(0.0 <= current <= 4.0 for current in asked)
    assert len(asked) < 12


@pytest.mark.parametrize("edge_ua", [-9.5, 17.25])
def test_bisect_near_falls_back_to_the_whole_span(edge_ua):
    assert bisect_near(lambda current: current > edge_ua, (-4.0, 4.0), 0.01) == pytest.approx(edge_ua, abs=0.01)


def test_bisect_near_without_an_edge_fails():
    with pytest.raises(ValueError):
        bisect_near(lambda current: False, (-4.0, 4.0))


@pytest.fixture(scope="module")
def spice():
    return Ngspice()


def test_ngspice_operating_point_and_alter(spice, tmp_path_factory):
    deck = tmp_path_factory.mktemp("divider") / "divider.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\nitest 0 b dc 0\n.end\n")
    spice.load(deck)
    spice.command("op")
    assert spice.value("v(b)") == pytest.approx(0.75)
    spice.command("alter itest dc = 1m")
    spice.command("op")
    assert spice.value("v(b)") == pytest.approx(0.75 + 0.75)
    spice.command("dc itest 0 2m 1m")
    assert spice.vector("i-sweep") == pytest.approx([0.0, 1e-3, 2e-3])
    assert spice.vector("v(b)") == pytest.approx([0.75, 1.5, 2.25])


def test_ngspice_faults_raise(spice, tmp_path_factory):
    with pytest.raises(SimulationError):
        spice.command("print v(nowhere)")
    with pytest.raises(SimulationError):
        spice.vector("v(nowhere)")
    with pytest.raises(SimulationError):
        spice.load(tmp_path_factory.mktemp("missing") / "none.sp")


DRAWN_CELLS = "".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n" for cell in DRAWN)
CHANNEL = ".subckt rx_channel ina vdd vss\nxcore ina inr vdd vss rx_core\n.ends\n"


def test_drawn_cells_from_the_netlist_pass(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN_CELLS)
    own = tmp_path / "rx_channel.spice"
    own.write_text(CHANNEL)
    check_netlist(netlist, [own])


@pytest.mark.parametrize("netlist_text, own_text", [
    (DRAWN_CELLS.replace(".subckt bias", ".subckt bias_other"), CHANNEL),
    (DRAWN_CELLS + ".SUBCKT la_stage a b\n.ends\n", CHANNEL),
    (DRAWN_CELLS, CHANNEL + ".subckt cml2cmos inp inn dout nb vdd vss\n.ends\n"),
    (DRAWN_CELLS, ".SUBCKT tia_half in out a b g s nb vg3 vdd vss\n.ends\n"),
], ids=["missing", "twice", "schematic_cell_included", "schematic_half_included"])
def test_a_second_or_missing_drawn_cell_fails(tmp_path, netlist_text, own_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    own = tmp_path / "rx_channel.spice"
    own.write_text(own_text)
    with pytest.raises(SimulationError):
        check_netlist(netlist, [own])


def test_pin_levels_of_signed_codes():
    assert pin_levels(37, False) == [0, 1, 0, 0, 1, 0, 1, 0]
    assert pin_levels(-37, True) == [1, 1, 0, 0, 1, 0, 1, 1]
    with pytest.raises(ValueError):
        pin_levels(64, False)


class StubReceiver(Receiver):
    """Receiver whose threshold at each code and temperature is a known line, with no ngspice behind it."""

    def __init__(self, lsb_ua, offset_ua, drift_ua_per_c=0.0, trimmed_code=0):
        self.lsb_ua = lsb_ua
        self.offset_ua_value = offset_ua
        self.drift = drift_ua_per_c
        self.trimmed_code = trimmed_code
        self.code = 0
        self.celsius = 27
        self.points = 0

    def set_code(self, code, half):
        self.code = code

    def set_temperature(self, celsius):
        self.celsius = celsius

    def trim(self):
        return self.trimmed_code

    def offset_at(self, celsius):
        return self.offset_ua_value + self.drift * (celsius - 27)

    def high_at(self, current_ua):
        self.points += 1
        return current_ua > self.code * self.lsb_ua - self.offset_at(self.celsius)


@pytest.mark.parametrize("code, lsb_ua, offset_ua", [
    (63, 0.5, 2.0), (-63, 0.5, 2.0), (63, 0.5, -3.0), (63, 0.47, 0.0), (-63, 0.53, 1.0),
], ids=["positive", "negative", "negative_offset", "low_gain", "high_gain"])
def test_full_scale_is_the_shift_from_code_zero(code, lsb_ua, offset_ua):
    receiver = StubReceiver(lsb_ua, offset_ua)
    assert receiver.full_scale_ua(code, offset_ua) == pytest.approx(code * lsb_ua, abs=0.01)


def test_full_scale_outside_its_bracket_searches_the_span():
    receiver = StubReceiver(0.3, 0.0)
    assert receiver.full_scale_ua(63, 0.0) == pytest.approx(18.9, abs=0.01)
    near = StubReceiver(0.5, 0.0)
    near.full_scale_ua(63, 0.0)
    assert near.points < receiver.points


@pytest.mark.parametrize("offset_ua, code", [(3.1, 6), (-7.4, -15), (3.1, -20), (40.0, 63)],
                         ids=["positive", "negative", "code_far_off", "beyond_the_dac"])
def test_untrimmed_offset_near_the_code(offset_ua, code):
    receiver = StubReceiver(0.5, offset_ua)
    assert receiver.untrimmed_offset_ua(code) == pytest.approx(offset_ua, abs=0.004)


TEMPERATURES = [-40, -15, 10, 27, 50, 75, 100, 125]


@pytest.mark.parametrize("drift", [0.004, -0.004, 0.03], ids=["rising", "falling", "steeper_than_the_follow"])
def test_following_offsets_match_the_fixed_bracket(drift):
    fixed = StubReceiver(0.5, 0.2, drift, trimmed_code=0)
    followed = StubReceiver(0.5, 0.2, drift, trimmed_code=0)
    code, expected = fixed.trimmed_offsets(TEMPERATURES, 27, (-4.0, 4.0), 0.01)
    _, offsets = followed.trimmed_offsets(TEMPERATURES, 27, (-4.0, 4.0), 0.01, 0.5)
    assert list(offsets) == TEMPERATURES
    for celsius in TEMPERATURES:
        assert offsets[celsius] == pytest.approx(fixed.offset_at(celsius), abs=0.01)
        assert offsets[celsius] == pytest.approx(expected[celsius], abs=0.01)
    if abs(drift) < 0.01:
        assert followed.points < fixed.points
