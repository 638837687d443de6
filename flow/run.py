#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
RUN = Path("sky130hd") / "trim_ctrl" / "base"

DRC_LOGGED = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LOGGED = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"(\w+) (setup|hold) (\S+)")


class FlowError(Exception):
    pass


# REPORT PARSING
def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def drc_entries(report):
    return sum(1 for line in report.splitlines() if line.startswith("violation type:"))


def last_count(text, pattern, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"no {what} count in the log")
    return int(counts[-1])


def route_violations(drc_report, route_log):
    entries = drc_entries(drc_report)
    logged = last_count(route_log, DRC_LOGGED, "routing violation")
    if entries != logged:
        raise FlowError(f"the DRC report lists {entries} violations and the route log {logged}")
    return entries + last_count(route_log, ANTENNA_LOGGED, "antenna violation")


def corner_slacks(report):
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
        # OpenSTA reports an unconstrained corner as an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no timed path behind {line!r}")
        slacks[corner, check] = value
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack for corner {', '.join(missing)}")
    return min(slacks[corner, check] for corner in corners)


# FLOW
def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow" / "work"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")

    # ORFS decides what to redo from file dates alone, so every run starts from an empty folder.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    log = work / "make.log"
    with open(log, "w") as output:
        result = subprocess.run(
            ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
            stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError("the flow failed (make exit {}), end of {}:\n{}".format(
            result.returncode, log, "\n".join(tail)))


def figures(work):
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    violations = route_violations(read_report(reports / "5_route_drc.rpt"),
                                  read_report(logs / "5_2_route.log"))
    slacks = corner_slacks(read_report(reports / "6_corner_slack.rpt"))
    return {
        "violations": violations,
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }


def main():
    work = work_folder()
    try:
        run_flow(work)
        results = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {results['violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
