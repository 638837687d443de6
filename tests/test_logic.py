import importlib
import importlib.util
import json
import sys
from pathlib import Path

import pytest

from sylrx import search

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_trim_ctrl" errors="0" failures="1" skipped="0" tests="3">
<testcase classname="test_trim_ctrl" name="noiseless_sweep" time="3.9"><properties /></testcase>
<testcase classname="test_trim_ctrl" name="reset_mid_search" time="0.1"><failure message="2 of 196 checks failed" /></testcase>
<testcase classname="test_trim_ctrl" name="threshold_saturation" time="0.2"><error message="crashed" /></testcase>
</testsuite></testsuites>
"""
EXPECTED = ("noiseless_sweep", "reset_mid_search", "threshold_saturation")


def write(path, text):
    path.write_text(text)
    return path


# RESULTS FILE
def test_results_known_answer(tmp_path):
    outcomes = logic.read_results(write(tmp_path / "results.xml", RESULTS), EXPECTED)
    assert outcomes == {"noiseless_sweep": True, "reset_mid_search": False, "threshold_saturation": False}


def test_skipped_test_counts_as_failed(tmp_path):
    text = RESULTS.replace('<properties /></testcase>', '<skipped message="not run" /></testcase>')
    outcomes = logic.read_results(write(tmp_path / "results.xml", text), EXPECTED)
    assert not any(outcomes.values())


@pytest.mark.parametrize("text", [
    "",
    "<testsuites><testsuite name='test_trim_ctrl'",
    "<testsuites><testsuite name='test_trim_ctrl' tests='0' /></testsuites>",
    RESULTS.replace('name="threshold_saturation"', 'name="other_test"'),
    RESULTS.replace('name="threshold_saturation"', 'name="noiseless_sweep"'),
    RESULTS.replace(' name="reset_mid_search"', ''),
])
def test_garbled_results_fail(tmp_path, text):
    with pytest.raises(logic.ResultsError):
        logic.read_results(write(tmp_path / "results.xml", text), EXPECTED)


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.ResultsError):
        logic.read_results(tmp_path / "results.xml", EXPECTED)


def test_missing_test_fails(tmp_path):
    with pytest.raises(logic.ResultsError):
        logic.read_results(write(tmp_path / "results.xml", RESULTS), EXPECTED + ("noisy_production",))


# TEST RECORDS
def test_record_known_answer(tmp_path):
    path = write(tmp_path / "noisy.json", json.dumps({"share": 0.335, "count": 400, "test": "noisy_budget"}))
    assert logic.read_figures(path, ("share", "count")) == {"share": 0.335, "count": 400}


@pytest.mark.parametrize("text", [
    "",
    "[0.3]",
    '{"share": 0.3}',
    '{"share": "0.3", "count": 400}',
    '{"share": NaN, "count": 400}',
    '{"share": true, "count": 400}',
])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(logic.ResultsError):
        logic.read_figures(write(tmp_path / "noisy.json", text), ("share", "count"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(logic.ResultsError):
        logic.read_figures(tmp_path / "noisy.json", ("share",))


# RUNNER EXIT
def test_runner_fails_without_results(tmp_path, monkeypatch, capsys):
    def no_results(name, votes, tests, folder):
        return logic.read_results(folder / name / "results.xml", tests)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_build", no_results)
    monkeypatch.setattr(sys, "path", list(sys.path))
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out


def test_runner_fails_without_noisy_record(tmp_path, monkeypatch, capsys):
    def all_passed(name, votes, tests, folder):
        (folder / name).mkdir(parents=True, exist_ok=True)
        for test in tests:
            if test not in logic.NOISY:
                record = {"checks": 10, "failed_checks": 0, "searches": 1}
                (folder / name / f"{test}.json").write_text(json.dumps(record))
        return {test: True for test in tests}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_build", all_passed)
    monkeypatch.setattr(sys, "path", list(sys.path))
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out


# MISS SHARE TOLERANCE
def test_miss_tolerance_known_answer(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "benches" / "logic"))
    bench = importlib.import_module("test_trim_ctrl")
    assert bench.miss_tolerance(0.325, 400) == pytest.approx(3 * (0.325 * 0.675 / 400) ** 0.5 + 0.5 / 400)
    assert bench.miss_tolerance(0.0, 30) == pytest.approx(0.5 / 30)


# PRODUCTION COUNT
def test_production_build_follows_the_rtl_default(monkeypatch):
    votes, tests = logic.BUILDS["production"]
    assert votes == search.production_votes()
    assert set(tests) == {"production_noiseless", "noisy_production"}
    monkeypatch.syspath_prepend(str(ROOT / "benches" / "logic"))
    bench = importlib.import_module("test_trim_ctrl")
    assert bench.NOISY_RUNS["noisy_production"][0] == votes
