import math
import os
import re
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "trim_ctrl.sv"
TEST_MODULE = "test_trim_ctrl"

sys.path.insert(0, str(ROOT / "python"))

from sylrx import records, search

# BUILDS
# VOTES is a parameter, and Icarus sets it at compile time, so each count is its own build. The
# production build takes the RTL's default.
BUILDS = {
    "votes3": (3, ("noiseless_sweep", "threshold_saturation", "reset_mid_search", "start_held_through_reset",
                   "noisy_budget_three_votes")),
    "votes1": (1, ("noisy_single_read", "noisy_budget_single_read")),
    "production": (search.production_votes(RTL), ("production_noiseless", "noisy_production")),
}

# NOISY FIGURES
# test: suffix of its printed names
NOISY = {
    "noisy_production": "",
    "noisy_single_read": "_single_read",
    "noisy_budget_single_read": "_budget_single_read",
    "noisy_budget_three_votes": "_budget_three_votes",
}
COUNT_KEYS = ("checks", "failed_checks", "searches")
NOISY_KEYS = ("votes", "noise_ua", "count", "misses", "model_misses", "share", "model_share", "tolerance")


class ResultsError(RuntimeError):
    pass


# RESULTS
def read_results(path, expected):
    """Outcome of each expected test in a cocotb results file: True for passed."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"results file {path} is not XML: {error}") from None

    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"a test in {path} has no name")
        if name in outcomes:
            raise ResultsError(f"test {name} appears twice in {path}")
        # a skipped test checked nothing, so it counts as failed
        outcomes[name] = not any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))

    if not outcomes:
        raise ResultsError(f"no test ran ({path})")
    missing = sorted(set(expected) - set(outcomes))
    extra = sorted(set(outcomes) - set(expected))
    if missing or extra:
        raise ResultsError(f"tests in {path} differ from those expected: missing {missing}, unexpected {extra}")
    return outcomes


def read_figures(path, keys):
    """Numbers that a test wrote to its own record."""
    record = records.read_json(path, ResultsError)
    if not isinstance(record, dict):
        raise ResultsError(f"record {path} is not a table")
    figures = {}
    for key in keys:
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ResultsError(f"record {path} has no number {key!r}")
        figures[key] = value
    return figures


# RUNS
def run_build(name, votes, tests, folder):
    from cocotb_tools.runner import get_runner

    build_dir = folder / name
    build_dir.mkdir(parents=True, exist_ok=True)
    for stale in [*build_dir.glob("*.json"), build_dir / "results.xml"]:
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="trim_ctrl", parameters={"VOTES": votes},
                     build_args=["-Wall"], build_dir=build_dir, always=True, log_file=build_dir / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise ResultsError(f"build {name} failed ({error}), see {build_dir / 'build.log'}") from None

    results = build_dir / "results.xml"
    crashed = None
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel="trim_ctrl", build_dir=build_dir,
                    test_filter=rf"^{TEST_MODULE}\.({'|'.join(map(re.escape, tests))})$",
                    results_xml=str(results), extra_env={"LOGIC_RESULTS": str(build_dir)},
                    log_file=build_dir / "test.log")
    except (RuntimeError, SystemExit) as error:
        crashed = error

    try:
        outcomes = read_results(results, tests)
    except ResultsError as error:
        if crashed is not None:
            raise ResultsError(f"simulation {name} failed ({crashed}), see {build_dir / 'test.log'}") from None
        raise
    if crashed is not None and all(outcomes.values()):
        raise ResultsError(f"simulation {name} failed after passing every test ({crashed})")
    return outcomes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sys.path[:0] = [str(ROOT / "python"), str(BENCH)]
    started = time.process_time(), time.perf_counter()

    outcomes = {}
    records = {}
    try:
        for name, (votes, tests) in BUILDS.items():
            outcomes.update(run_build(name, votes, tests, folder))
            for test in tests:
                # A test stopped by an exception writes no record, and it already counts as failed
                record = folder / name / f"{test}.json"
                if test in NOISY or outcomes[test] or record.exists():
                    records[test] = read_figures(record, COUNT_KEYS + (NOISY_KEYS if test in NOISY else ()))
    except ResultsError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    children = os.times()
    cpu = time.process_time() - started[0] + children.children_user + children.children_system

    for test, passed in outcomes.items():
        print(f"{test}: {'passed' if passed else 'FAILED'}", file=sys.stderr)
    print(f"failures = {sum(not passed for passed in outcomes.values())}")
    print(f"tests = {len(outcomes)}")
    for key in COUNT_KEYS:
        print(f"{key} = {sum(record[key] for record in records.values())}")
    for test, suffix in NOISY.items():
        figures = records[test]
        print(f"noisy_miss_share{suffix} = {figures['share']:.4f}")
        print(f"noisy_miss_share_model{suffix} = {figures['model_share']:.4f}")
        print(f"noisy_tolerance{suffix} = {figures['tolerance']:.4f}")
        print(f"noisy_searches{suffix} = {figures['count']}")
        print(f"noisy_misses{suffix} = {figures['misses']}")
        print(f"noisy_misses_model{suffix} = {figures['model_misses']}")
        print(f"noisy_votes{suffix} = {figures['votes']}")
        print(f"noisy_sigma_ua{suffix} = {figures['noise_ua']:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.perf_counter() - started[1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
