import hashlib
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sylrx import datasheet
from sylrx.datasheet import (DatasheetError, crossing_offset_ns, fold_eye, main, read_figures, read_table,
                             read_values, receive_eye, worst_corner)
from sylrx.measure import crossings, prbs7

ROOT = Path(__file__).resolve().parents[1]
BIT_NS = 2.0
EDGE_NS = 0.1
START_NS = 50.0


def square(delay_ns, periods=1, invert=False, tail_bits=8):
    """A differential +/-0.2 V PRBS7 wave from START_NS, each edge centred on its delayed bit boundary."""
    bits = np.tile(prbs7(), periods) ^ int(invert)
    level = int(invert)
    time, volts = [0.0], [0.4 * level - 0.2]
    for index, bit in enumerate(bits):
        if bit != level:
            edge = START_NS + delay_ns + index * BIT_NS
            time += [edge - EDGE_NS / 2, edge + EDGE_NS / 2]
            volts += [0.4 * level - 0.2, 0.4 * bit - 0.2]
            level = bit
    time.append(START_NS + (len(bits) + tail_bits) * BIT_NS)
    volts.append(0.4 * level - 0.2)
    return np.array(time), np.array(volts)


def folded_crossings(phase, traces):
    return np.concatenate([crossings(phase, trace, 0.0) for trace in traces])


# EYE FOLDING
@pytest.mark.parametrize("delay_ns", [0.3, 0.6, 1.7, 2.9])
def test_fold_puts_the_crossings_at_half_and_three_halves_ui(delay_ns):
    time, volts = square(delay_ns)
    stop = START_NS + 127 * BIT_NS
    assert crossing_offset_ns(time, volts, START_NS, stop, BIT_NS, 0.0) == pytest.approx(delay_ns % BIT_NS, abs=1e-6)

    phase, traces = fold_eye(time, volts, START_NS, stop, BIT_NS, 0.0)
    assert phase[0] == 0.0 and phase[-1] == 2.0
    found = folded_crossings(phase, traces)
    assert np.all(np.minimum(abs(found - 0.5), abs(found - 1.5)) < 0.01)
    assert np.any(abs(found - 0.5) < 0.01) and np.any(abs(found - 1.5) < 0.01)

    # the eye centre and both ends are mid-bit, at a full level
    for column in (0, len(phase) // 2, -1):
        assert np.all(abs(abs(traces[:, column]) - 0.2) < 1e-9)


def test_fold_keeps_traces_inside_the_window():
    time, volts = square(0.6)
    start, stop = START_NS + 20.0, START_NS + 60.0
    phase, traces = fold_eye(time, volts, start, stop, BIT_NS, 0.0)
    assert len(traces) == 18                          # from the bit centres at 71.6 .. 105.6 ns


@pytest.mark.parametrize("invert", [False, True])
def test_receive_eye_finds_each_burst_in_either_sense(invert):
    time, volts = square(0.9, periods=2, invert=invert)
    phase, traces = receive_eye(time, volts, BIT_NS, windows=[(START_NS, 2)])
    assert len(traces) >= 250
    found = folded_crossings(phase, traces)
    assert np.all(np.minimum(abs(found - 0.5), abs(found - 1.5)) < 0.01)


def test_receive_eye_refuses_a_trace_without_the_data():
    time = np.linspace(0.0, 400.0, 4001)
    volts = 0.2 * np.sign(np.sin(2 * np.pi * time / 3.0) + 1e-9)
    with pytest.raises(DatasheetError, match="does not carry the data"):
        receive_eye(time, volts, BIT_NS, windows=[(START_NS, 1)])


# WORST CORNER
def test_worst_corner_in_both_orders():
    assert worst_corner({"tt": 0.967, "ss_cold": 0.923}) == "ss_cold"
    assert worst_corner({"ss_cold": 0.923, "tt": 0.967}) == "ss_cold"
    assert worst_corner({"tt": 0.901, "ss_cold": 0.923}) == "tt"
    assert worst_corner({"ss_cold": 0.923, "tt": 0.901}) == "tt"


def test_worst_corner_of_nothing_fails():
    with pytest.raises(DatasheetError):
        worst_corner({})


# BROKEN INPUTS
VALUES = "row,where,value,unit,netlist\neye,tt,0.9669,UI,schematic\n"


def test_missing_values_fail(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "values.csv: missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_model_table_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "rx_core.spice").write_text("* rx_core\n")
    assert main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "model/tt/response.csv: missing" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["eye,tt,0.9669,UI", "eye,tt,wide,UI,schematic", "eye,tt,nan,UI,schematic",
                                  "eye,tt,0.9669,UI,drawn"])
def test_garbled_values_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + line + "\n")
    with pytest.raises(DatasheetError, match=":3:"):
        read_values(path)


def test_garbled_values_fail_the_command(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES + "eye,ss_cold,0.92.3,UI,schematic\n")
    assert main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "values.csv:3" in capsys.readouterr().err


def test_garbled_table_line_fails(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("frequency_hz,chain_dbohm,model_dbohm\n1e5,84.6,84.7\n1.1e5,84.6\n")
    with pytest.raises(DatasheetError, match=":3: garbled"):
        read_table(path, ["frequency_hz", "chain_dbohm", "model_dbohm"])
    path.write_text("frequency_hz,chain_dbohm\n1e5,84.6\n")
    with pytest.raises(DatasheetError, match="no column model_dbohm"):
        read_table(path, ["frequency_hz", "chain_dbohm", "model_dbohm"])


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("offset_ua = -1.9506\ncode = -4\n")
    assert read_figures(path) == {"offset_ua": -1.9506, "code": -4.0}
    path.write_text("offset_ua = -1.9506\nresidual_signed_ua = -0.0004 uA\n")
    with pytest.raises(DatasheetError, match=":2:"):
        read_figures(path)


def test_command_line_fails_without_results(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), str(tmp_path / "absent")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "no results folder" in done.stderr


def test_layout_needs_the_gds(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "GDS", tmp_path / "rx_channel.gds")
    with pytest.raises(DatasheetError, match="rx_channel.gds: missing"):
        datasheet.check_layout(tmp_path)


def test_layout_is_the_one_the_channel_run_judged(tmp_path, monkeypatch):
    gds = datasheet.ROOT / "build" / "layout" / "rx_channel.gds"
    monkeypatch.setattr(datasheet, "GDS", gds)
    assert gds.is_file(), "no drawn channel; make layout builds it"
    key = str(gds.relative_to(datasheet.ROOT))
    channel = tmp_path / "rx_channel"
    channel.mkdir()
    results = tmp_path / "sylrx"
    (channel / "report.json").write_text(json.dumps({"inputs": {key: "0" * 64}}))
    with pytest.raises(DatasheetError, match="not the layout"):
        datasheet.check_layout(results)
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    (channel / "report.json").write_text(json.dumps({"inputs": {key: digest}}))
    datasheet.check_layout(results)


def test_comment_lines_are_skipped_and_the_previous_density_reads(tmp_path):
    table = tmp_path / "noise.csv"
    table.write_text("# generated by a test\nfrequency_hz,tia_pa_rthz\n1e6,20\n# between\n1e9,100\n")
    read = datasheet.read_table(table, ["frequency_hz", "tia_pa_rthz"])
    assert list(read["tia_pa_rthz"]) == [20.0, 100.0]
    previous = datasheet.read_table(datasheet.PREVIOUS_NOISE, ["frequency_hz", "tia_pa_rthz"])
    assert len(previous["frequency_hz"]) > 50
