import os
from pathlib import Path

from sylrx import search
from sylrx.ngspice import Ngspice, SimulationError

ROOT = Path(__file__).resolve().parents[2]
SPAN_UA = 64.0
RESOLUTION_UA = 0.002

# BRACKETS
# A trimmed offset lies within NEAR_TRIMMED_UA and a DAC end within FULL_SCALE_SPREAD_UA of its ideal
# level. Each bracket only saves operating points, because a search that finds no edge in it goes on
# over the whole span. The drift and the full scales need no step finer than COARSE_RESOLUTION_UA.
NEAR_TRIMMED_UA = (-4.0, 4.0)
FULL_SCALE_SPREAD_UA = 4.0
COARSE_RESOLUTION_UA = 0.01

# A search ends within NEAR_CODE_UA of the offset that it cancels, and the offset moves by less than
# FOLLOW_UA between neighbouring temperatures of the drift bench.
NEAR_CODE_UA = 1.0
FOLLOW_UA = 0.5
CODE_PINS = ["sign", "m5", "m4", "m3", "m2", "m1", "m0", "half"]


def pin_levels(code, half):
    """Logic level of each DAC input in CODE_PINS order for a signed code."""
    sign, magnitude = search.sign_magnitude(code)
    return [sign] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)] + [int(bool(half))]


def bisect(high_at, low_ua, high_ua, resolution_ua=RESOLUTION_UA):
    """Midpoint of the last bracket where high_at(current) turns from False to True."""
    if high_at(low_ua) or not high_at(high_ua):
        raise ValueError(f"no rising edge between {low_ua} and {high_ua} uA")
    while high_ua - low_ua > resolution_ua:
        middle = (low_ua + high_ua) / 2
        if high_at(middle):
            high_ua = middle
        else:
            low_ua = middle
    return (low_ua + high_ua) / 2


def bisect_near(high_at, near_ua, resolution_ua=RESOLUTION_UA):
    """bisect within near_ua (low, high) when the edge lies there, else over the whole span."""
    try:
        return bisect(high_at, *near_ua, resolution_ua)
    except ValueError:
        return bisect(high_at, -SPAN_UA, SPAN_UA, resolution_ua)


# The drawn cells, which every command bench takes from the sign-off netlist, and the core's own leaves
DRAWN = ("rx_core", "la_input", "la_stage", "cml_buf", "cml2cmos", "bias")
CORE_LEAVES = ("tia_half", "tia_xpair", "dac")
OWN_INCLUDES = (ROOT / "spice" / "rx_channel.spice", ROOT / "spice" / "la.spice")


def check_netlist(netlist, includes=OWN_INCLUDES):
    """The deck must take every drawn cell from the sign-off netlist alone.

    ngspice simulates the first definition of a subcircuit and ignores a later one with only a
    warning, so a schematic copy left in the project's own includes would hide the extracted one.
    """
    def defines(path, cell):
        lines = Path(path).read_text().lower().splitlines()
        return sum(1 for line in lines if line.split()[:2] == [".subckt", cell])

    for cell in DRAWN:
        if defines(netlist, cell) != 1:
            raise SimulationError(f"{netlist} must define {cell} exactly once")
    for path in includes:
        for cell in DRAWN + CORE_LEAVES:
            if defines(path, cell):
                raise SimulationError(f"{path} holds a schematic {cell}; the drawn cells must come from the netlist")


class Receiver:
    """The macro at DC: a test current into ina, the DAC inputs held by sources, dout read."""

    def __init__(self, folder, header, netlist, vdd, log=None):
        self.vdd = float(vdd)
        check_netlist(netlist)
        deck = Path(folder) / "trim.sp"
        deck.write_text("\n".join([
            "sylrx trim at dc",
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT}/spice/rx_channel.spice",
            f".include {ROOT}/benches/photodiode.inc",
            f".include {ROOT}/benches/reference.inc",
            "iref ref_in 0 dc 20u",
            "xref ibias ref_in vdd reference",
            "vdd vdd 0 {vdd}",
            "itest 0 ina dc 0",
            "xdut ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd 0 rx_channel",
            "cdout dout 0 10f",
            *[f"v{name} {name} 0 0" for name in CODE_PINS],
            ".end",
            "",
        ]))
        self.spice = Ngspice(log)
        self.spice.load(deck)

    def set_code(self, code, half):
        for name, level in zip(CODE_PINS, pin_levels(code, half)):
            self.spice.command(f"alter v{name} dc = {level * self.vdd}")

    def set_temperature(self, celsius):
        self.spice.command(f"option temp = {celsius}")

    def dout(self, code):
        """dout at an operating point with the trial code and the half unit on, dark."""
        self.set_code(code, half=True)
        self.spice.command("alter itest dc = 0")
        self.spice.command("op")
        return self.spice.value("v(dout)") > self.vdd / 2

    def high_at(self, current_ua):
        self.spice.command(f"alter itest dc = {current_ua * 1e-6}")
        self.spice.command("op")
        return self.spice.value("v(dout)") > self.vdd / 2

    def threshold_ua(self, code, half=False, near_ua=None, resolution_ua=RESOLUTION_UA):
        """Input current at which dout turns high, by bisection on operating points.

        With the kit's HSPICE compatibility every point of a DC sweep restarts with gmin stepping,
        so separate operating points cost the same and a bisection needs far fewer of them. A
        bracket near_ua where the edge is expected saves points, and the whole span is searched
        when the edge is not in it.
        """
        self.set_code(code, half)
        if near_ua is None:
            return bisect(self.high_at, -SPAN_UA, SPAN_UA, resolution_ua)
        return bisect_near(self.high_at, near_ua, resolution_ua)

    def full_scale_ua(self, code, offset_ua):
        """Threshold shift that an end code makes, against the dark offset at code 0."""
        ideal = code * search.LSB_UA - offset_ua
        near = (ideal - FULL_SCALE_SPREAD_UA, ideal + FULL_SCALE_SPREAD_UA)
        return self.threshold_ua(code, near_ua=near, resolution_ua=COARSE_RESOLUTION_UA) + offset_ua

    def offset_ua(self, code=0, near_ua=None, resolution_ua=RESOLUTION_UA):
        """Signed dark offset left with the code applied and the half unit off."""
        return -self.threshold_ua(code, near_ua=near_ua, resolution_ua=resolution_ua)

    def untrimmed_offset_ua(self, code):
        """Dark offset at code 0, searched first near the level that the trimmed code cancels."""
        level = -code * search.LSB_UA
        return self.offset_ua(0, near_ua=(level - NEAR_CODE_UA, level + NEAR_CODE_UA))

    def trimmed_offsets(self, temperatures, trim_celsius=27, near_ua=None, resolution_ua=RESOLUTION_UA,
                        follow_ua=None):
        """The code found at trim_celsius, and the offset with it held at each temperature.

        With follow_ua, the temperatures are taken outward from trim_celsius, and each offset is
        searched first within follow_ua of the one at the nearest temperature already read.
        """
        self.set_temperature(trim_celsius)
        code = self.trim()
        offsets = {}
        for celsius in sorted(temperatures, key=lambda value: abs(value - trim_celsius)):
            near = near_ua
            if follow_ua is not None and offsets:
                nearest = offsets[min(offsets, key=lambda value: abs(value - celsius))]
                near = (-nearest - follow_ua, -nearest + follow_ua)
            self.set_temperature(celsius)
            offsets[celsius] = self.offset_ua(code, near, resolution_ua)
        return code, {celsius: offsets[celsius] for celsius in temperatures}

    def trim(self):
        """The search as trim_ctrl runs it, one operating point a trial."""
        return search.search(self.dout)


def signoff_environment(*extra):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", *extra]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name.lower().removeprefix("signoff_"): os.environ[name] for name in names}
