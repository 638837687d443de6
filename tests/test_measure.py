import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sylrx.measure import (best_latency, bit_errors, crossing_phases, eye_ui, find_latency, main,
                           prbs7, read_trace, read_wrdata)

ROOT = Path(__file__).resolve().parents[1]
BIT_NS = 2.0
VDD = 1.8
EDGE_NS = 0.1
T_START_NS = 100.0


def stream(windows=2, delay_ns=0.7, jitter_ns=None, flips=(), invert=False, t_end_ns=None):
    """Piecewise linear dout for PRBS7 from T_START_NS, each edge centred on its (delayed, jittered) bit boundary."""
    bits = np.tile(prbs7(), windows)
    bits[list(flips)] ^= 1
    if invert:
        bits ^= 1
    level = 0
    time, volts = [0.0], [0.0]
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        edge = T_START_NS + delay_ns + index * BIT_NS
        if jitter_ns is not None:
            edge += jitter_ns(index)
        time += [edge - EDGE_NS / 2, edge + EDGE_NS / 2]
        volts += [VDD * level, VDD * bit]
        level = bit
    end = t_end_ns if t_end_ns is not None else T_START_NS + (len(bits) + 8) * BIT_NS
    time.append(end)
    volts.append(VDD * level)
    return np.array(time), np.array(volts)


def write_wrdata(path, time_ns, volts):
    path.write_text("".join(f" {t * 1e-9:.12e}  {v:.6e}\n" for t, v in zip(time_ns, volts)))
    return path


# SEQUENCE
def test_prbs7_known_start_and_recurrence():
    bits = prbs7()
    assert len(bits) == 127
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    extended = [1] * 7 + bits
    assert all(extended[n] == extended[n - 6] ^ extended[n - 7] for n in range(7, len(extended)))


def test_prbs7_is_maximal():
    bits = prbs7()
    assert sum(bits) == 64
    text = "".join(map(str, bits + bits[:7]))
    assert text.count("1111111") == 1 and "0000000" not in text


def test_prbs7_bad_seed():
    with pytest.raises(ValueError):
        prbs7(0)


# BIT ERRORS
def test_clean_stream_has_no_errors():
    result = bit_errors(*stream(), T_START_NS, BIT_NS, VDD / 2, 2)
    assert result.errors == 0 and result.compared == 254


@pytest.mark.parametrize("flip", [5, 127 + 60])
def test_one_flipped_bit_counts_once(flip):
    result = bit_errors(*stream(flips=[flip]), T_START_NS, BIT_NS, VDD / 2, 2)
    assert result.errors == 1 and result.compared == 254


@pytest.mark.parametrize("delay_ns", [1.0, 1.3, 4.0, 5.0])
def test_latency_follows_delay(delay_ns):
    result = bit_errors(*stream(delay_ns=delay_ns), T_START_NS, BIT_NS, VDD / 2, 2)
    assert result.errors == 0
    assert abs(result.latency_ns - delay_ns) <= BIT_NS / 8


def test_swapped_polarity_gets_half_wrong():
    result = bit_errors(*stream(invert=True), T_START_NS, BIT_NS, VDD / 2, 2)
    assert 0.4 < result.errors / result.compared < 0.6


def test_later_windows_are_counted():
    flips = [10, 127 + 10, 127 + 11, 254 + 3]
    result = bit_errors(*stream(windows=3, flips=flips), T_START_NS, BIT_NS, VDD / 2, 3)
    assert result.errors == 4 and result.compared == 381


@pytest.mark.parametrize("errors, expected", [
    ([3, 0, 0, 5, 0, 0, 0, 0, 2], 5.5),
    ([2, 0, 0, 0, 0, 5, 0, 0, 3], 2.5),
    ([0, 0, 1, 0, 0, 1], 0.5),
    ([7], 0.0),
])
def test_best_latency_takes_longest_run(errors, expected):
    assert best_latency([float(index) for index in range(len(errors))], errors) == expected


def test_no_window_fails():
    with pytest.raises(ValueError):
        bit_errors(*stream(), T_START_NS, BIT_NS, VDD / 2, 0)


def test_short_trace_fails():
    time, volts = stream(windows=2, t_end_ns=T_START_NS + 200 * BIT_NS)
    with pytest.raises(ValueError):
        bit_errors(time, volts, T_START_NS, BIT_NS, VDD / 2, 2)


def test_latency_search_needs_its_range():
    time, volts = stream(windows=1, t_end_ns=T_START_NS + 128 * BIT_NS)
    with pytest.raises(ValueError):
        find_latency(time, volts, T_START_NS, BIT_NS, VDD / 2)


# EYE
def test_clean_eye_is_open():
    assert eye_ui(*stream(), T_START_NS, BIT_NS, VDD / 2, 2) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("pp_ns", [0.1, 0.4, 0.8])
def test_jitter_closes_eye_by_its_pp(pp_ns):
    jitter = lambda index: pp_ns / 2 * (1 if index % 3 else -1)
    assert eye_ui(*stream(jitter_ns=jitter), T_START_NS, BIT_NS, VDD / 2, 2) == pytest.approx(1 - pp_ns / BIT_NS, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.3, 0.1), (0.1, 0.3)])
def test_eye_outliers_in_both_orders(early, late):
    edges = [index for index, (a, b) in enumerate(zip([0] + prbs7(), prbs7())) if a != b]
    first, last = edges[3], edges[40]

    def jitter(index):
        return -early if index == first else late if index == last else 0.0

    assert eye_ui(*stream(jitter_ns=jitter), T_START_NS, BIT_NS, VDD / 2, 2) == pytest.approx(1 - 0.4 / BIT_NS, abs=1e-6)
    swapped = lambda index: late if index == first else -early if index == last else 0.0
    assert eye_ui(*stream(jitter_ns=swapped), T_START_NS, BIT_NS, VDD / 2, 2) == pytest.approx(1 - 0.4 / BIT_NS, abs=1e-6)


def test_eye_wraps_at_ui_boundary():
    jitter = lambda index: 0.05 if index % 2 else -0.05
    assert eye_ui(*stream(delay_ns=0.0, jitter_ns=jitter), T_START_NS, BIT_NS, VDD / 2, 2) == pytest.approx(0.95, abs=1e-6)


def test_phases_about_circular_mean():
    phases = crossing_phases([1.95, 2.05, 3.95, 4.05], 0.0, BIT_NS)
    assert sorted(np.round(phases, 6)) == [-0.05, -0.05, 0.05, 0.05]


def test_eye_needs_crossings():
    time = np.array([0.0, 1000.0])
    with pytest.raises(ValueError):
        eye_ui(time, np.array([0.0, 0.0]), T_START_NS, BIT_NS, VDD / 2, 2, latency_ns=0.5)


# FILES
def test_file_round_trip(tmp_path):
    time, volts = stream()
    path = write_wrdata(tmp_path / "dout.txt", time, volts)
    read_time, read_volts = read_trace(path)
    assert np.allclose(read_time, time) and np.allclose(read_volts, volts)


def test_second_vector(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    time, volts = read_trace(path, 1)
    assert list(time) == [0.0, 1.0] and list(volts) == [5.0, 6.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "\n\n", "0 1\n1e-9 x\n", "0 1\n1e-9\n", "0 1 2\n", "0 nan\n1e-9 1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_trace(path)


def test_time_backwards_fails():
    with pytest.raises(ValueError):
        bit_errors(np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.0, BIT_NS, VDD / 2, 1)


# COMMAND LINE
def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "sylrx.measure", *map(str, args)], cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT / "python")}, capture_output=True, text=True, timeout=1800)


def test_cli_prints_figures(tmp_path):
    path = write_wrdata(tmp_path / "dout.txt", *stream(windows=3, flips=[300]))
    done = run_cli(path, "--bit-ns", BIT_NS, "--threshold", VDD / 2, "--segment", f"{T_START_NS}:2",
                   "--segment", f"{T_START_NS + 254 * BIT_NS}:1")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["bit_errors"] == "1" and figures["compared_bits"] == "381"
    assert float(figures["eye_ui"]) == pytest.approx(1.0, abs=1e-3)
    assert abs(float(figures["latency_ns"]) - 0.7) <= BIT_NS / 8


def test_cli_missing_file_fails(tmp_path):
    done = run_cli(tmp_path / "none.txt", "--bit-ns", 2, "--threshold", 0.9, "--segment", "100:2")
    assert done.returncode != 0 and "bit_errors" not in done.stdout


def test_cli_too_few_bits_fails(tmp_path):
    path = write_wrdata(tmp_path / "dout.txt", *stream(windows=1))
    done = run_cli(path, "--bit-ns", BIT_NS, "--threshold", VDD / 2, "--segment", f"{T_START_NS}:2")
    assert done.returncode != 0 and "bit_errors" not in done.stdout


def test_cli_bad_segment_fails(tmp_path):
    path = write_wrdata(tmp_path / "dout.txt", *stream())
    assert run_cli(path, "--bit-ns", BIT_NS, "--threshold", VDD / 2, "--segment", "100").returncode != 0


def test_main_returns_error_code(tmp_path):
    assert main([str(tmp_path / "none.txt"), "--bit-ns", "2", "--threshold", "0.9", "--segment", "100:2"]) == 1
