import argparse
import sys
from pathlib import Path

from sylrx.measure import prbs7

BIT_NS = 2.0
CLOCK_NS = 20.0
EDGE_NS = 0.1
PEAK_UA = 30.0
OFFSET_UA = -3.3
THRESHOLD_CODE = 30

# PHASES OF THE RECEIVE BENCH, NS
# With one vote a bit the search ends on the clock edge at 630 ns.
RESET_END = 45.0
START_RISE = 65.0
START_FALL = 105.0
CHECK_START = 660.0
RAMP_START = 700.0
RAMP_STOP = 900.0
RAMP_FROM_UA = -2.0
RAMP_TO_UA = 2.0
CHECK_END = 920.0
FIRST_DATA = 970.0
FIRST_PERIODS = 2
FUSE_USE = 1490.0
SECOND_RESET = 1500.0
SECOND_RESET_END = 1540.0
SECOND_DATA = 1580.0
SECOND_PERIODS = 1
TAIL_NS = 30.0


def data_windows():
    """(start ns, periods) of each PRBS7 burst."""
    return [(FIRST_DATA, FIRST_PERIODS), (SECOND_DATA, SECOND_PERIODS)]


def stop_ns():
    start, periods = data_windows()[-1]
    return start + periods * 127 * BIT_NS + TAIL_NS


def ramp_current_ua(time_ns):
    share = (time_ns - RAMP_START) / (RAMP_STOP - RAMP_START)
    return RAMP_FROM_UA + share * (RAMP_TO_UA - RAMP_FROM_UA)


def pwl(points, unit):
    """ngspice PWL source text of (ns, value) points, the values in the given unit."""
    pairs = " ".join(f"{time:.4f}n {value:.6g}{unit}" for time, value in points)
    return f"pwl({pairs})"


def _step(points, time_ns, level):
    points.append((time_ns, points[-1][1]))
    points.append((time_ns + EDGE_NS, level))


def light_points():
    """Photocurrent: dark through the search, a slow ramp for the residual check, then the bursts."""
    points = [(0.0, 0.0)]
    _step(points, RAMP_START - EDGE_NS, RAMP_FROM_UA)
    points.append((RAMP_STOP, RAMP_TO_UA))
    _step(points, RAMP_STOP + 5.0, 0.0)
    for start, periods in data_windows():
        burst(points, start, periods)
    return points


def burst(points, start_ns, periods, peak_ua=PEAK_UA):
    """Append PRBS7 from start_ns, one bit every BIT_NS with EDGE_NS edges, then dark, to a dark waveform."""
    if points[-1][1] != 0.0 or points[-1][0] > start_ns:
        raise ValueError(f"a burst at {start_ns} ns must follow darkness")
    sequence = prbs7()
    for index in range(periods * 127):
        level = peak_ua * sequence[index % 127]
        if level != points[-1][1]:
            _step(points, start_ns + index * BIT_NS, level)
    if points[-1][1] != 0.0:
        _step(points, start_ns + periods * 127 * BIT_NS, 0.0)
    return points


def logic_points(edges):
    """A logic level that starts low and toggles at each given time."""
    points = [(0.0, 0.0)]
    for index, time in enumerate(edges):
        _step(points, time, 1.0 if index % 2 == 0 else 0.0)
    return points


def include_text():
    lines = [
        "* receive bench stimulus, written by python/sylrx/stimulus.py",
        f".param t_check_start={CHECK_START}n t_check_end={CHECK_END}n",
        f".param t_ramp_start={RAMP_START}n t_ramp_stop={RAMP_STOP}n",
        f".param i_ramp_from={RAMP_FROM_UA}u i_ramp_to={RAMP_TO_UA}u",
        f".param t_first={FIRST_DATA}n t_first_end={FIRST_DATA + FIRST_PERIODS * 127 * BIT_NS}n",
        f".param t_second={SECOND_DATA}n t_second_end={SECOND_DATA + SECOND_PERIODS * 127 * BIT_NS}n",
        f".param t_stop={stop_ns()}n",
        f".param offset_ua={OFFSET_UA}",
        f"iph vdd pd {pwl(light_points(), 'u')}",
        f"ioffset ina 0 dc {-OFFSET_UA}u",
        f"vclk clk_source 0 pulse(0 {{vdd}} {CLOCK_NS / 2}n {EDGE_NS}n {EDGE_NS}n {CLOCK_NS / 2 - EDGE_NS}n {CLOCK_NS}n)",
    ]
    controls = {
        "rst_n": [RESET_END, SECOND_RESET, SECOND_RESET_END],
        "trim_start": [START_RISE, START_FALL],
        "check": [CHECK_START, CHECK_END],
        "use_fuse": [FUSE_USE],
    }
    for name, edges in controls.items():
        points = [(time, level) for time, level in logic_points(edges)]
        scaled = " ".join(f"{time:.4f}n {{{level}*vdd}}" for time, level in points)
        lines.append(f"v{name} {name}_source 0 pwl({scaled})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the receive bench stimulus")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    arguments.output.write_text(include_text())


if __name__ == "__main__":
    sys.exit(main())
