import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

PRBS7_PERIOD = 127
PRBS7_SEED = 0x7F
MAX_LATENCY_NS = 6.0
LATENCY_STEPS_PER_BIT = 8
MIN_CROSSINGS = 8


class BitErrors(NamedTuple):
    errors: int
    compared: int
    latency_ns: float


# SEQUENCE
def prbs7(seed=PRBS7_SEED):
    """127 bits of x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7], with the seed as the seven bits before b[0]."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} must be a nonzero 7-bit value")
    state = seed
    bits = []
    for _ in range(PRBS7_PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# WRDATA FILES
def read_wrdata(path):
    """Numeric table of an ngspice wrdata file; a first line of vector names is allowed."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines and not any(_is_number(word) for word in lines[0]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data")
    width = len(lines[0])
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width:
            raise ValueError(f"{path}: line {number} has {len(words)} columns, not {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric: {' '.join(words)[:80]}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    return table


def read_trace(path, column=0):
    """Time in ns and value of vector number column, from the time/value column pairs that wrdata writes."""
    table = read_wrdata(path)
    if table.shape[1] % 2:
        raise ValueError(f"{path}: {table.shape[1]} columns are not time/value pairs")
    if not 0 <= column < table.shape[1] // 2:
        raise ValueError(f"{path}: no vector {column} among {table.shape[1] // 2}")
    return table[:, 2 * column] * 1e9, table[:, 2 * column + 1]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check_trace(time_ns, volts):
    time_ns = np.asarray(time_ns, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time_ns.ndim != 1 or time_ns.shape != volts.shape or len(time_ns) < 2:
        raise ValueError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time_ns)) and np.all(np.isfinite(volts))):
        raise ValueError("trace holds values that are not finite")
    if np.any(np.diff(time_ns) < 0):
        raise ValueError("time goes backwards")
    return time_ns, volts


# BIT ERRORS
def sample_bits(time_ns, volts, t_start_ns, bit_ns, threshold, first, count, latency_ns):
    """Decisions at the centres of bits first .. first+count-1, delayed by the latency."""
    centres = t_start_ns + latency_ns + (np.arange(first, first + count) + 0.5) * bit_ns
    if centres[0] < time_ns[0] or centres[-1] > time_ns[-1]:
        raise ValueError(f"trace covers {time_ns[0]:.3f} .. {time_ns[-1]:.3f} ns, "
                         f"bits need {centres[0]:.3f} .. {centres[-1]:.3f} ns")
    return np.interp(centres, time_ns, volts) > threshold


def _window_errors(time_ns, volts, t_start_ns, bit_ns, threshold, window, latency_ns):
    expected = np.array(prbs7(), dtype=bool)
    found = sample_bits(time_ns, volts, t_start_ns, bit_ns, threshold, window * PRBS7_PERIOD, PRBS7_PERIOD, latency_ns)
    return int(np.count_nonzero(found != expected))


def best_latency(latencies_ns, errors):
    """Centre of the longest run of candidates that share the fewest errors; the earliest run wins a tie."""
    if len(latencies_ns) != len(errors) or not errors:
        raise ValueError("no latency candidates")
    fewest = min(errors)
    best_start, best_length, start = 0, 0, None
    for index, count in enumerate(list(errors) + [None]):
        if count == fewest:
            start = index if start is None else start
            continue
        if start is not None and index - start > best_length:
            best_start, best_length = start, index - start
        start = None
    return 0.5 * (latencies_ns[best_start] + latencies_ns[best_start + best_length - 1])


def find_latency(time_ns, volts, t_start_ns, bit_ns, threshold, max_latency_ns=MAX_LATENCY_NS):
    """Data path delay with the fewest errors in the first window, from 0 to 6 ns in steps of bit_ns/8.

    The centre of the error-free run is found to bit_ns/16 for delays from half a bit to 6 ns less half a bit.
    """
    step = bit_ns / LATENCY_STEPS_PER_BIT
    latencies = [index * step for index in range(int(math.floor(max_latency_ns / step + 1e-9)) + 1)]
    errors = [_window_errors(time_ns, volts, t_start_ns, bit_ns, threshold, 0, latency) for latency in latencies]
    return best_latency(latencies, errors)


def bit_errors(time_ns, volts, t_start_ns, bit_ns, threshold, windows, latency_ns=None):
    """Mismatches against PRBS7 in windows of 127 bits from t_start_ns, at the centre of each bit after the latency."""
    time_ns, volts = _check_trace(time_ns, volts)
    _check_timing(bit_ns, windows)
    if latency_ns is None:
        latency_ns = find_latency(time_ns, volts, t_start_ns, bit_ns, threshold)
    errors = sum(_window_errors(time_ns, volts, t_start_ns, bit_ns, threshold, window, latency_ns)
                 for window in range(windows))
    return BitErrors(errors, windows * PRBS7_PERIOD, latency_ns)


def _check_timing(bit_ns, windows):
    if not bit_ns > 0:
        raise ValueError(f"bit time {bit_ns} ns must be positive")
    if int(windows) != windows or windows < 1:
        raise ValueError(f"{windows} windows: at least one whole window is needed")


# EYE
def crossings(time_ns, volts, threshold):
    """Threshold crossing times of a trace, by linear interpolation between its points."""
    time_ns, volts = _check_trace(time_ns, volts)
    above = volts > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time_ns[index], time_ns[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def crossing_phases(times_ns, t_start_ns, bit_ns):
    """Phases of crossings against the ideal bit clock, in ns about their circular mean."""
    angles = 2 * math.pi * (np.asarray(times_ns) - t_start_ns) / bit_ns
    centre = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    offsets = np.angle(np.exp(1j * (angles - centre)))
    return offsets * bit_ns / (2 * math.pi)


def eye_ui(time_ns, volts, t_start_ns, bit_ns, threshold, windows, latency_ns=None):
    """1 UI less the peak-to-peak spread of the crossings over the windows, against the ideal bit clock."""
    time_ns, volts = _check_trace(time_ns, volts)
    _check_timing(bit_ns, windows)
    if latency_ns is None:
        latency_ns = find_latency(time_ns, volts, t_start_ns, bit_ns, threshold)
    phases = _window_phases(time_ns, volts, t_start_ns, bit_ns, threshold, windows, latency_ns)
    return 1.0 - float(np.ptp(phases)) / bit_ns


def _window_phases(time_ns, volts, t_start_ns, bit_ns, threshold, windows, latency_ns):
    # Half a bit is left at each end, so that a transition at the window's edge counts once or not at all.
    begin = t_start_ns + latency_ns + 0.5 * bit_ns
    end = t_start_ns + latency_ns + (windows * PRBS7_PERIOD - 0.5) * bit_ns
    if end > time_ns[-1]:
        raise ValueError(f"trace ends at {time_ns[-1]:.3f} ns, before the windows at {end:.3f} ns")
    times = crossings(time_ns, volts, threshold)
    times = times[(times >= begin) & (times <= end)]
    if len(times) < MIN_CROSSINGS:
        raise ValueError(f"{len(times)} crossings in the windows, at least {MIN_CROSSINGS} are needed")
    return crossing_phases(times, t_start_ns, bit_ns)


# COMMAND LINE
def _segment(text):
    try:
        start, windows = text.split(":")
        return float(start), int(windows)
    except ValueError:
        raise argparse.ArgumentTypeError(f"segment {text!r} is not T_START_NS:WINDOWS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sylrx.measure",
                                     description="Bit errors and eye opening of dout against PRBS7, from a wrdata file.")
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("--column", type=int, default=0, help="vector number of dout in the file")
    parser.add_argument("--bit-ns", type=float, required=True)
    parser.add_argument("--threshold", type=float, required=True, help="decision level in V")
    parser.add_argument("--segment", type=_segment, action="append", required=True,
                        help="T_START_NS:WINDOWS, once for each stream; the first gives the latency")
    args = parser.parse_args(argv)

    try:
        time_ns, volts = read_trace(args.file, args.column)
        first_start = args.segment[0][0]
        time_ns, volts = _check_trace(time_ns, volts)
        _check_timing(args.bit_ns, args.segment[0][1])
        latency = find_latency(time_ns, volts, first_start, args.bit_ns, args.threshold)
        errors = compared = 0
        phases = []
        for t_start, windows in args.segment:
            result = bit_errors(time_ns, volts, t_start, args.bit_ns, args.threshold, windows, latency)
            errors += result.errors
            compared += result.compared
            phases.append(_window_phases(time_ns, volts, t_start, args.bit_ns, args.threshold, windows, latency))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Each segment is its own clock, so the spread is taken about each segment's mean.
    spread = max(float(np.max(part)) for part in phases) - min(float(np.min(part)) for part in phases)
    print(f"bit_errors = {errors}")
    print(f"eye_ui = {1.0 - spread / args.bit_ns:.4f}")
    print(f"compared_bits = {compared}")
    print(f"latency_ns = {latency:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
