import pytest

from sylrx.startup import figures, main, read_runs

BASE = dict(aa=0.99, ar=0.99, ba=1.09, br=1.09, outa=1.50, outr=1.50, tia_step=1.0, chain_step=0.96, chain_current=1.0)


def log(runs):
    lines = ["noise before", "tia_ac = 1187.6"]
    for number, values in enumerate(runs, 1):
        words = " ".join(f"{name} {value}" for name, value in values.items())
        lines.append(f"startup run {number} {words}")
    return "\n".join(lines) + "\n"


def runs_with(changes):
    runs = [dict(BASE) for _ in range(9)]
    for number, name, value in changes:
        runs[number - 1][name] = value
    return runs


def test_clean_start_reads_no_memory_and_unit_ratios():
    result = figures(read_runs(log(runs_with([]))))
    assert result["memory_mv"] == pytest.approx(0.0)
    assert result["step_ratio"] == pytest.approx(0.96)
    assert result["b_active_op_v"] == pytest.approx(1.09)


def test_memory_is_the_largest_node_distance_in_either_order():
    first = figures(read_runs(log(runs_with([(3, "ba", 1.09 + 0.004), (7, "outr", 1.50 - 0.0015)]))))
    second = figures(read_runs(log(runs_with([(3, "ba", 1.09 + 0.0015), (7, "outr", 1.50 - 0.004)]))))
    assert first["memory_mv"] == pytest.approx(4.0)
    assert second["memory_mv"] == pytest.approx(4.0)


def test_a_latched_half_is_seen_on_any_node():
    result = figures(read_runs(log(runs_with([(9, "ar", 0.05)]))))
    assert result["memory_mv"] == pytest.approx(940.0)


def test_step_ratio_is_the_worst_step_in_either_order():
    first = figures(read_runs(log(runs_with([(2, "tia_step", 0.5), (5, "chain_step", 0.7)]))))
    second = figures(read_runs(log(runs_with([(2, "tia_step", 0.7), (5, "chain_step", 0.5)]))))
    assert first["step_ratio"] == pytest.approx(0.5)
    assert second["step_ratio"] == pytest.approx(0.5)


def test_a_dead_bias_cell_fails_the_step_ratio():
    result = figures(read_runs(log(runs_with([(4, "chain_current", 0.01)]))))
    assert result["step_ratio"] == pytest.approx(0.02)
    low = figures(read_runs(log(runs_with([(4, "chain_current", 0.35)]))))
    assert low["step_ratio"] < 0.8
    normal = figures(read_runs(log(runs_with([(4, "chain_current", 0.8)]))))
    assert normal["step_ratio"] == pytest.approx(0.96)


def test_missing_run_fails():
    text = log(runs_with([])).replace("startup run 6 ", "startup walk 6 ")
    with pytest.raises(ValueError):
        read_runs(text)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        read_runs(log(runs_with([])).replace("tia_step 1.0", "tia_step nan?", 1))
    with pytest.raises(ValueError):
        read_runs(log(runs_with([])).replace(" chain_current 1.0", "", 1))
    with pytest.raises(ValueError):
        read_runs(log(runs_with([(5, "outa", float("nan"))])))


def test_repeated_run_fails():
    text = log(runs_with([]))
    line = [row for row in text.splitlines() if row.startswith("startup run 2 ")][0]
    with pytest.raises(ValueError):
        read_runs(text + line + "\n")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(runs_with([(3, "aa", 0.99 + 0.002)])))
    assert main([str(path)]) == 0
    assert "memory_mv = 2" in capsys.readouterr().out
    assert main([str(tmp_path / "absent.log")]) == 1
