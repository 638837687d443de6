import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from sylrx import stimulus, trim
from sylrx.measure import prbs7
from sylrx.ngspice import SimulationError, check_batch_log

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sensitivity_eye", ROOT / "benches" / "sensitivity_eye.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8


def pin_sources(text):
    return dict(re.findall(r"(?m)^v(sign|m\d|half) drive_\1 0 \{(\d) \* vdd\}$", text))


def write_dout(path, delay_ns=0.9, flips=(), jitter_ns=0.0):
    """wrdata file of a dout that follows the bench's burst with a fixed delay."""
    bits = np.array(prbs7())
    bits[list(flips)] ^= 1
    time, volts, level = [0.0], [0.0], 0
    for index, bit in enumerate(bits):
        if bit != level:
            edge = bench.DATA_START_NS + delay_ns + index * stimulus.BIT_NS + (jitter_ns if index % 2 else 0.0)
            time += [edge - 0.05, edge + 0.05]
            volts += [VDD * level, VDD * bit]
            level = bit
    time.append(bench.stop_ns())
    volts.append(VDD * level)
    path.write_text("".join(f" {t * 1e-9:.12e}  {v:.6e}\n" for t, v in zip(time, volts)))
    return path


# DAC PINS
@pytest.mark.parametrize("held, expected", [
    (5, {"sign": "0", "m5": "0", "m4": "0", "m3": "0", "m2": "1", "m1": "0", "m0": "1"}),
    (-28, {"sign": "1", "m5": "0", "m4": "1", "m3": "1", "m2": "1", "m1": "0", "m0": "0"}),
    (63, {"sign": "0", "m5": "1", "m4": "1", "m3": "1", "m2": "1", "m1": "1", "m0": "1"}),
])
def test_held_code_on_the_pins(held, expected):
    text = bench.deck_text("header.spice", "cells.spice", held)
    assert pin_sources(text) == {**expected, "half": "0"}
    assert all(f"r{name} drive_{name} {name} 500" in text for name in expected)


def test_code_out_of_range_is_refused():
    with pytest.raises(ValueError):
        bench.deck_text("header.spice", "cells.spice", 64)


# LIGHT
def test_one_period_at_12_uapp():
    points = bench.light_points()
    levels = {value for _, value in points}
    assert levels == {0.0, 12.0}
    rises = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == 12.0 and before == 0.0]
    assert rises[0] == pytest.approx(bench.DATA_START_NS + 6 * stimulus.BIT_NS + stimulus.EDGE_NS)
    runs = sum(1 for before, bit in zip([0] + prbs7(), prbs7()) if bit and not before)
    assert len(rises) == runs
    assert points[-1] == (pytest.approx(bench.DATA_START_NS + 127 * stimulus.BIT_NS + stimulus.EDGE_NS), 0.0)
    assert bench.stop_ns() > points[-1][0] + 6.0


# THRESHOLD
@pytest.mark.parametrize("threshold_ua", [6.3, 0.4, 11.7, -3.1, 20.5])
def test_held_threshold(threshold_ua):
    found = trim.bisect_near(lambda light: light > threshold_ua, bench.BRACKET_UA, bench.RESOLUTION_UA)
    assert found == pytest.approx(threshold_ua, abs=0.01)


def test_no_threshold_in_range_fails():
    with pytest.raises(ValueError):
        trim.bisect_near(lambda light: light > 100.0, bench.BRACKET_UA, bench.RESOLUTION_UA)


# LOG
def test_clean_log_passes():
    check_batch_log("Note: Starting dynamic gmin stepping\nInitial Transient Solution\nngspice-45 done\n")


@pytest.mark.parametrize("line", ["Transient op started", "Error: Transient op failed, timestep too small",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-07", "Error: no such vector v(dout)",
                                  "Warning from checkvalid: vector read_3 is not available or has zero length."])
def test_broken_transient_fails(line):
    with pytest.raises(SimulationError):
        check_batch_log(f"Circuit: sylrx\n{line}\nngspice-45 done\n")


# FIGURES
def run_main(monkeypatch, tmp_path, capsys, trace):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(bench, "trimmed", lambda environment, log: (-7, 5, 6.2))
    monkeypatch.setattr(bench, "run_transient", lambda environment, held: trace)
    status = bench.main()
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_figures_of_a_clean_run(monkeypatch, tmp_path, capsys):
    status, figures = run_main(monkeypatch, tmp_path, capsys, write_dout(tmp_path / "dout.txt"))
    assert status == 0
    assert figures["code_27c"] == "-7" and figures["dac_code"] == "5" and figures["threshold_ua"] == "6.200"
    assert figures["bit_errors"] == "0" and figures["compared_bits"] == "127"
    assert float(figures["eye_ui"]) == pytest.approx(1.0, abs=1e-3)


def test_figures_count_errors_and_jitter(monkeypatch, tmp_path, capsys):
    trace = write_dout(tmp_path / "dout.txt", flips=[40, 90], jitter_ns=0.3)
    status, figures = run_main(monkeypatch, tmp_path, capsys, trace)
    assert status == 0
    assert figures["bit_errors"] == "2"
    assert float(figures["eye_ui"]) == pytest.approx(1 - 0.3 / stimulus.BIT_NS, abs=1e-3)


def test_missing_trace_fails(monkeypatch, tmp_path, capsys):
    status, figures = run_main(monkeypatch, tmp_path, capsys, tmp_path / "none.txt")
    assert status == 1 and "bit_errors" not in figures


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SimulationError):
        bench.main()
