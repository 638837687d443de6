import math
from pathlib import Path
from typing import NamedTuple

from sylrx import measure, stimulus, trim

THRESHOLD_CODE = 30
BIAS_NODES = ("nb", "pb", "pc", "vg3", "nbg")
READ_BEFORE_NS = 20.0
TAIL_NS = 30.0
REFERENCE_UA = 20.0
PIN_OHMS = "1k"
PIN_FARADS = "20f"


class Start(NamedTuple):
    supply: tuple  # (ns, share of vdd) points of the supply and of the mirror's input current
    burst_ns: float  # the PRBS7 burst starts here, and the bias nodes are read just before it
    forced: bool  # the reference starts from its zero-current state at full supply


# STARTS
# A fast ramp with a brown-out of 1 us, a slow ramp, and full supply with the reference held off
STARTS = {
    "fast": Start(((0, 0), (200, 1), (2000, 1), (2200, 0), (3200, 0), (3400, 1)), 8000.0, False),
    "slow": Start(((0, 0), (50000, 1)), 60000.0, False),
    "zero": Start(((0, 1),), 10000.0, True),
}


def stop_ns(start):
    return start.burst_ns + measure.PRBS7_PERIOD * stimulus.BIT_NS + TAIL_NS


def read_ns(start):
    return start.burst_ns - READ_BEFORE_NS


def scaled_pwl(points, full, unit):
    return stimulus.pwl([(time, share * full) for time, share in points], unit)


def _includes(header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {trim.ROOT}/spice/rx_channel.spice",
        f".include {trim.ROOT}/benches/photodiode.inc",
        f".include {trim.ROOT}/benches/reference.inc",
    ]


def _receiver():
    return [
        "* RECEIVER",
        "xdut ina ibias dout sign m5 m4 m3 m2 m1 m0 half vdd 0 rx_channel",
        "cdout dout 0 10f",
    ]


def deck_text(name, header, netlist, vdd, trace):
    """The macro from the supply's start to a PRBS7 burst, fed from the mirror, with the fused code on its pins."""
    start = STARTS[name]
    levels = zip(trim.CODE_PINS, trim.pin_levels(THRESHOLD_CODE, half=False))
    light = stimulus.burst([(0.0, 0.0)], start.burst_ns, 1)
    probes = ["v(ibias)", "i(vmeter)", "v(vdd)"] + [f"v(xdut.{node})" for node in BIAS_NODES]
    lines = [
        f"sylrx reference start: {name}",
        *_includes(header, netlist),
        "",
        "* SUPPLY AND REFERENCE",
        f"vdd vdd 0 {scaled_pwl(start.supply, vdd, '')}",
        f"iref ref_in 0 {scaled_pwl(start.supply, REFERENCE_UA, 'u')}",
        "xref ref_out ref_in vdd reference",
        "vmeter ref_out ibias 0",
        "",
        *_receiver(),
        "",
        "* DAC PINS",
        "* The fused code comes from logic on the same supply, through 1 kohm and 20 fF of wiring.",
        *[f"b{pin} drive_{pin} 0 v = {level} * v(vdd)\nr{pin} drive_{pin} {pin} {PIN_OHMS}\nc{pin} {pin} 0 {PIN_FARADS}"
          for pin, level in levels],
        "",
        "* LIGHT",
        f"iph vdd pd {stimulus.pwl(light, 'u')}",
        "",
    ]
    if start.forced:
        lines += [
            "* ZERO-CURRENT STATE",
            "* The pin at vdd, the mirror gate pgate off and nb at ground, held through the operating point",
            f".ic v(ibias)={vdd} v(xdut.xbias.pgate)={vdd} v(xdut.nb)=0",
            "",
        ]
    lines += [
        "* Gear, because trapezoidal integration rings on the slow bias lines",
        ".options method=gear",
        f".tran 5n {stop_ns(start):.1f}n",
        "",
        ".control",
        "save v(dout) " + " ".join(probes),
        "run",
        *[f"meas tran read_{index} find {probe} at={read_ns(start):.1f}n" for index, probe in enumerate(probes)],
        f"echo \"reference_start {name} " + " ".join(f"{label} $&read_{index}" for index, label in
                                                      enumerate(["ibias", "current", "supply", *BIAS_NODES])) + "\"",
        f"wrdata {trace} v(dout)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def op_deck_text(header, netlist):
    """The operating point that the bias nodes must reach: 20 uA forced into the pin by an ideal source."""
    levels = zip(trim.CODE_PINS, trim.pin_levels(THRESHOLD_CODE, half=False))
    return "\n".join([
        "sylrx reference start: operating point",
        *_includes(header, netlist),
        "",
        "vdd vdd 0 {vdd}",
        "iforce vdd ibias dc 20u",
        "",
        *_receiver(),
        *[f"v{pin} {pin} 0 {{{level} * vdd}}" for pin, level in levels],
        "iph vdd pd dc 0",
        "",
        ".control",
        "op",
        "echo \"reference_start op " + " ".join(f"{node} $&v(xdut.{node})" for node in BIAS_NODES) + "\"",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# READING
def read_lines(text, names):
    """Values of each 'reference_start NAME label value ...' line, one line for each name."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("reference_start "):
            continue
        words = line.split()
        try:
            pairs = dict(zip(words[2::2], words[3::2], strict=True))
            values = {label: float(value) for label, value in pairs.items()}
        except (IndexError, ValueError) as error:
            raise ValueError(f"garbled line: {line!r} ({error})") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"line with a value that is not finite: {line!r}")
        if words[1] in found:
            raise ValueError(f"{words[1]} is printed twice")
        found[words[1]] = values
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("no line for " + ", ".join(missing))
    return {name: found[name] for name in names}


def bias_deviation_mv(run, operating_point):
    """Largest distance of a bias node from its operating point, in mV."""
    try:
        return max(abs(run[node] - operating_point[node]) for node in BIAS_NODES) * 1e3
    except KeyError as error:
        raise ValueError(f"bias node {error} not read") from None


def errors_in(trace, start, vdd):
    time_ns, volts = measure.read_trace(trace)
    return measure.bit_errors(time_ns, volts, start.burst_ns, stimulus.BIT_NS, vdd / 2, 1).errors


def figures(runs, operating_point, errors):
    """Figures of the starts: their bit errors and bias distance in all, and the worst pin headroom and current."""
    result = {
        "bit_errors": sum(errors[name] for name in runs),
        "bias_mv": max(bias_deviation_mv(run, operating_point) for run in runs.values()),
        "ibias_ua": min(run["current"] * 1e6 for run in runs.values()),
        "ibias_v": max(run["ibias"] for run in runs.values()),
        "headroom_v": min(run["supply"] - run["ibias"] for run in runs.values()),
    }
    for name, run in runs.items():
        result[f"errors_{name}"] = errors[name]
        result[f"bias_{name}_mv"] = bias_deviation_mv(run, operating_point)
    return result


def trace_name(name):
    return f"reference_{name}_dout.txt"


def deck_name(name):
    return f"reference_{name}.sp"


def measured(folder, vdd, logs):
    """Figures from the logs of the operating point and of each start, and the dout traces in folder."""
    operating_point = read_lines(logs["op"], ["op"])["op"]
    runs = {name: read_lines(logs[name], [name])[name] for name in STARTS}
    errors = {name: errors_in(Path(folder) / trace_name(name), STARTS[name], vdd) for name in STARTS}
    return figures(runs, operating_point, errors)
