import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_148_ net:trial_bit\\[1\\]
\tbbox = (30.5200, 58.5700) - (30.7350, 58.7100) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_201_ net:code\\[3\\]
\tbbox = (41.1150, 20.3300) - (41.2550, 20.4700) on Layer met2
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 136.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


# VIOLATIONS
def test_violations_add_route_drc_and_last_antenna_check():
    assert flow.route_violations(DRC_REPORT, ROUTE_LOG) == 3


def test_clean_route_has_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.route_violations("", log) == 0


def test_report_and_log_that_disagree_fail():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    with pytest.raises(flow.FlowError):
        flow.route_violations(DRC_REPORT, log)


def test_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(DRC_REPORT, "[INFO DRT-0199]   Number of violations = 2.\n")


# SLACK
@pytest.mark.parametrize("lines", [
    ["slow setup 2.5681", "slow hold 0.1726", "fast setup -0.3120", "fast hold 0.1677"],
    ["fast setup -0.3120", "fast hold 0.1677", "slow setup 2.5681", "slow hold 0.1726"],
])
def test_worst_slack_over_both_corners(lines):
    slacks = flow.corner_slacks("\n".join(lines) + "\n")
    assert flow.worst_slack(slacks, "setup") == pytest.approx(-0.312)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.1677)


def test_missing_corner_fails():
    slacks = flow.corner_slacks("slow setup 2.5681\nslow hold 0.1726\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slacks, "setup")


@pytest.mark.parametrize("text", [
    "slow setup 2.5681\nslow hold\n",
    "slow setup 2.5681\nworst slack max 2.57\n",
    "slow setup nan\n",
    "slow setup 1000000000000000019884624838656.0000\n",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "6_corner_slack.rpt")


def test_figures_without_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
