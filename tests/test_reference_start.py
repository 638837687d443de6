import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from sylrx import reference_start, stimulus
from sylrx.measure import prbs7
from sylrx.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("reference_start_bench", ROOT / "benches" / "reference_start.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.62
OPERATING = {"nb": 1.03, "pb": 0.56, "pc": 0.58, "vg3": 1.23, "nbg": 0.75}


def pwl_points(line):
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time.rstrip("n")), value) for time, value in zip(words[::2], words[1::2])]


def deck(name):
    return reference_start.deck_text(name, "header.spice", "cells.spice", VDD, "dout.txt")


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def run_line(name, **changes):
    values = {"ibias": 0.62, "current": 20.1e-6, "supply": VDD, **OPERATING, **changes}
    return f"reference_start {name} " + " ".join(f"{label} {value}" for label, value in values.items())


def write_dout(path, start, delay_ns=1.1, flips=()):
    """wrdata file of a dout that follows the start's burst with a fixed delay."""
    bits = np.array(prbs7())
    bits[list(flips)] ^= 1
    time, volts, level = [0.0], [0.0], 0
    for index, bit in enumerate(bits):
        if bit != level:
            edge = start.burst_ns + delay_ns + index * stimulus.BIT_NS
            time += [edge - 0.05, edge + 0.05]
            volts += [VDD * level, VDD * bit]
            level = bit
    time.append(reference_start.stop_ns(start))
    volts.append(VDD * level)
    path.write_text("".join(f" {t * 1e-9:.12e}  {v:.6e}\n" for t, v in zip(time, volts)))
    return path


# DECKS
def test_supply_and_reference_ramp_together():
    text = deck("fast")
    supply = pwl_points(source_line(text, "vdd"))
    current = pwl_points(source_line(text, "iref"))
    assert [time for time, _ in supply] == [0, 200, 2000, 2200, 3200, 3400]
    assert [float(value) for _, value in supply] == pytest.approx([0, VDD, VDD, 0, 0, VDD])
    assert [time for time, _ in current] == [time for time, _ in supply]
    assert [value for _, value in current] == ["0u", "20u", "20u", "0u", "0u", "20u"]
    assert "xref ref_out ref_in vdd reference" in text and "vmeter ref_out ibias 0" in text


def test_fused_code_on_the_pins():
    levels = dict(re.findall(r"(?m)^b(sign|m\d|half) drive_\1 0 v = (\d) \* v\(vdd\)$", deck("slow")))
    assert levels == {"sign": "0", "m5": "0", "m4": "1", "m3": "1", "m2": "1", "m1": "1", "m0": "0", "half": "0"}
    assert "rm4 drive_m4 m4 1k" in deck("slow") and "cm4 m4 0 20f" in deck("slow")


@pytest.mark.parametrize("name", ["fast", "slow", "zero"])
def test_burst_follows_the_start(name):
    start = reference_start.STARTS[name]
    light = pwl_points(source_line(deck(name), "iph"))
    first_rise = next(time for (time, value), (_, before) in zip(light[1:], light[:-1]) if value != "0u" and before == "0u")
    assert first_rise == pytest.approx(start.burst_ns + 6 * stimulus.BIT_NS + stimulus.EDGE_NS)
    assert reference_start.read_ns(start) < start.burst_ns
    assert reference_start.read_ns(start) > max(time for time, _ in start.supply)
    assert f"at={reference_start.read_ns(start):.1f}n" in deck(name)


def test_only_the_zero_start_is_forced():
    assert ".ic v(ibias)=1.62 v(xdut.xbias.pgate)=1.62 v(xdut.nb)=0" in deck("zero")
    assert ".ic" not in deck("fast") and ".ic" not in deck("slow")
    assert source_line(deck("zero"), "vdd").endswith(f"pwl(0.0000n {VDD:g})")


def test_operating_point_forces_20_ua():
    text = reference_start.op_deck_text("header.spice", "cells.spice")
    assert "iforce vdd ibias dc 20u" in text and "xref" not in text


# READING
def test_lines_are_read_by_name():
    text = "\n".join(["noise", run_line("slow", nb=0.9), run_line("fast")])
    runs = reference_start.read_lines(text, ["fast", "slow"])
    assert runs["slow"]["nb"] == pytest.approx(0.9) and runs["fast"]["nb"] == pytest.approx(1.03)


@pytest.mark.parametrize("text", [
    run_line("fast"),
    run_line("fast") + "\n" + run_line("slow") + " nbg",
    run_line("fast") + "\n" + run_line("slow", nb="nan"),
    run_line("fast") + "\n" + run_line("slow", nb="1.0x"),
    run_line("fast") + "\n" + run_line("fast") + "\n" + run_line("slow"),
])
def test_missing_or_garbled_lines_fail(text):
    with pytest.raises(ValueError):
        reference_start.read_lines(text, ["fast", "slow"])


# FIGURES
def test_deviation_is_the_farthest_node_in_either_order():
    first = reference_start.bias_deviation_mv({**OPERATING, "nb": 1.03 - 0.012, "vg3": 1.23 + 0.004}, OPERATING)
    second = reference_start.bias_deviation_mv({**OPERATING, "nb": 1.03 - 0.004, "vg3": 1.23 + 0.012}, OPERATING)
    assert first == pytest.approx(12.0) and second == pytest.approx(12.0)


def test_missing_bias_node_fails():
    with pytest.raises(ValueError):
        reference_start.bias_deviation_mv({"nb": 1.0}, OPERATING)


def runs_of(fast, slow, zero):
    return {name: reference_start.read_lines(line, [name])[name]
            for name, line in [("fast", fast), ("slow", slow), ("zero", zero)]}


def test_figures_pick_the_worst_start_in_either_order():
    stuck = run_line("x", ibias=1.6, current=0.4e-6, nb=0.38)
    healthy = run_line("x", ibias=0.61, current=20.3e-6, nb=1.031)
    for runs in (runs_of(stuck.replace(" x ", " fast "), healthy.replace(" x ", " slow "), healthy.replace(" x ", " zero ")),
                 runs_of(healthy.replace(" x ", " fast "), healthy.replace(" x ", " slow "), stuck.replace(" x ", " zero "))):
        result = reference_start.figures(runs, OPERATING, {"fast": 0, "slow": 63, "zero": 2})
        assert result["bit_errors"] == 65
        assert result["bias_mv"] == pytest.approx(650.0)
        assert result["ibias_ua"] == pytest.approx(0.4)
        assert result["ibias_v"] == pytest.approx(1.6)
        assert result["headroom_v"] == pytest.approx(VDD - 1.6)


def test_healthy_starts_deliver_the_reference():
    line = run_line("x", ibias=0.62, current=20.1e-6)
    runs = runs_of(*(line.replace(" x ", f" {name} ") for name in ("fast", "slow", "zero")))
    result = reference_start.figures(runs, OPERATING, {"fast": 0, "slow": 0, "zero": 0})
    assert result["ibias_ua"] == pytest.approx(20.1)
    assert result["headroom_v"] == pytest.approx(1.0)
    assert result["bias_mv"] == pytest.approx(0.0) and result["bit_errors"] == 0


def test_errors_are_counted_in_the_burst(tmp_path):
    start = reference_start.STARTS["slow"]
    assert reference_start.errors_in(write_dout(tmp_path / "clean.txt", start), start, VDD) == 0
    assert reference_start.errors_in(write_dout(tmp_path / "flips.txt", start, flips=[20, 21, 99]), start, VDD) == 3


def test_a_stuck_output_counts_its_wrong_bits(tmp_path):
    start = reference_start.STARTS["fast"]
    path = tmp_path / "stuck.txt"
    path.write_text(f" 0.0  {VDD}\n {reference_start.stop_ns(start) * 1e-9:.12e}  {VDD}\n")
    assert reference_start.errors_in(path, start, VDD) == 127 - sum(prbs7())


def logs_of(lines):
    return {"op": "reference_start op " + " ".join(f"{node} {value}" for node, value in OPERATING.items()),
            **{name: run_line(name) for name in lines}}


def test_measured_from_logs_and_traces(tmp_path):
    for name, start in reference_start.STARTS.items():
        write_dout(tmp_path / reference_start.trace_name(name), start)
    result = reference_start.measured(tmp_path, VDD, logs_of(reference_start.STARTS))
    assert result["bit_errors"] == 0 and result["errors_zero"] == 0


def test_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        reference_start.measured(tmp_path, VDD, logs_of(reference_start.STARTS))


def test_a_broken_run_fails(tmp_path):
    text = "broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        bench.run_deck(tmp_path, "op", text)
    assert (tmp_path / "reference_op.log").is_file()


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        bench.main()
