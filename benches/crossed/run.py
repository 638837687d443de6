import argparse
import concurrent.futures
import dataclasses
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/crossed/crossed.toml"
OUT = "build/crossed"
BLOCK_BENCHES = ["dac_dc", "la_stage", "la_chain", "cml_buf", "cml_cmos", "bias_op", "bias_startup"]
MACRO_BENCHES = ["ac", "loop", "startup"]
FIRST = ["startup", "bias_startup"]  # the longest runs start first
# bias_op reads branch currents by device name, which only the schematic keeps
SCHEMATIC_BENCHES = ["bias_op"]
WORKERS = 6
TIMEOUT_S = 45 * 60

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*(.*?)\s*")
MEASURE_TAIL = re.compile(r"(?:(?:at|from|to|targ|trig)\s*=\s*\S+\s*)*")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
SUMMARY = re.compile(r"\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?")


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    quantity: str
    min: float = None
    max: float = None
    unit: str = ""

    @classmethod
    def from_spec(cls, entry):
        bench, _, quantity = entry["figure"].partition(".")
        return cls(entry["name"], bench, quantity.lower(), entry.get("min"), entry.get("max"), entry.get("unit", ""))

    @property
    def bars(self):
        return [(word, bar) for word, bar in (("at least", self.min), ("at most", self.max)) if bar is not None]

    @property
    def limit(self):
        return " and ".join(f"{word} {bar:g}" for word, bar in self.bars) + f" {self.unit}" * bool(self.unit)

    def margin(self, value):
        return min(value - bar if word == "at least" else bar - value for word, bar in self.bars)


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    figures: dict = dataclasses.field(default_factory=dict)
    fault: str = ""
    missed: set = dataclasses.field(default_factory=set)  # rows that signoff itself called missed


# PARSING
def read_figures(text):
    """{name: [values]} of the lines 'name = number'; ValueError for a figure with no finite value."""
    found = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise ValueError(f"the measure {failed[1] or failed[2]} failed")
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value, tail = match.groups()
        # ngspice ends its log with its memory report in the same form
        if tail == "bytes.":
            continue
        if not NUMBER.fullmatch(value) or not MEASURE_TAIL.fullmatch(tail):
            raise ValueError(f"garbled figure line: {line.strip()!r}")
        found.setdefault(name.lower(), []).append(float(value))
    return found


def outcome(bench, corner, returncode, printed, logs):
    """A Run from signoff's printout and the logs of the run's deck and post script."""
    run = Run(bench, corner)
    head = f"{bench} {corner}: "
    summaries = [line[len(head):] for line in printed.splitlines() if line.startswith(head)]
    if not summaries:
        last = printed.strip().splitlines()[-1:] or ["nothing"]
        run.fault = f"signoff gave no result (exit {returncode}, last line: {last[0]})"
        return run
    if not SUMMARY.fullmatch(summaries[0]):
        run.fault = summaries[0]
        return run
    if empty := re.findall(r"(\w+)=none\b", summaries[0]):
        run.fault = f"no value for {', '.join(empty)}"
        return run
    try:
        for text in logs:
            for name, values in read_figures(text).items():
                run.figures.setdefault(name, []).extend(values)
    except ValueError as error:
        run.fault = str(error)
        return run
    if not run.figures:
        run.fault = "no figure was printed"
        return run
    for line in printed.splitlines():
        if match := re.match(r"row (\w+), not measured: (.*)", line):
            run.fault = f"row {match[1]} not measured: {match[2]}"
            return run
        if match := re.match(r"row (\w+), missed", line):
            run.missed.add(match[1])
    if returncode and not run.missed:
        run.fault = f"signoff exited {returncode} with no missed row"
    return run


# TABLE
def cell(values):
    low, high = f"{min(values):.5g}", f"{max(values):.5g}"
    return low if low == high else f"{low} to {high}"


def table(runs, rows, corners, benches):
    """The markdown table of every figure against its row, and the list of failures."""
    found = {(run.bench, run.corner): run for run in runs}
    lines = ["| Bench | Figure | Limit | " + " | ".join(corners) + " |", "|---" * (3 + len(corners)) + "|"]
    failures = []
    for bench in benches:
        here = [found.get((bench, corner)) or Run(bench, corner, fault="not run") for corner in corners]
        states = []
        for run in here:
            if run.fault:
                reason = re.sub(r"\s+", " ", run.fault)
                states.append("FAILED: " + reason[:200].replace("|", r"\|"))
                failures.append(f"{bench} at {run.corner}: run failed: {reason}")
            else:
                states.append("ok")
        lines.append(f"| {bench} | run | | " + " | ".join(states) + " |")

        bound = [row for row in rows if row.bench == bench]
        names = [row.quantity for row in bound]
        names += [name for run in here for name in run.figures if name not in names]
        names = list(dict.fromkeys(names))
        for name in names:
            row = next((row for row in bound if row.quantity == name), None)
            cells = []
            for run in here:
                values = run.figures.get(name)
                if run.fault:
                    cells.append("failed")
                elif not values:
                    cells.append("MISSING" if row else "not printed")
                    if row:
                        failures.append(f"{bench} at {run.corner}: {name} was not printed")
                elif row and (min(map(row.margin, values)) < 0 or row.name in run.missed):
                    worst = f"{min(values, key=row.margin):.5g} {row.unit}".strip()
                    cells.append(f"{cell(values)} MISSED")
                    failures.append(f"{bench} at {run.corner}: {row.name} missed, {worst} against {row.limit}")
                else:
                    cells.append(cell(values))
            label = f"{name} ({row.name})" if row else name
            lines.append(f"| {bench} | {label} | {row.limit if row else ''} | " + " | ".join(cells) + " |")
    return lines, failures


# RUNS
def simulate(bench, corner, schematic):
    out = f"{OUT}/{bench}.{corner}"
    schematic = schematic or bench in SCHEMATIC_BENCHES
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out] + ["--schematic"] * schematic
    # signoff runs ngspice below it, so a run that hangs is ended as a whole process group
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        printed, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        printed, _ = process.communicate()
        printed += f"\nno result within {TIMEOUT_S // 60} minutes\n"
    (ROOT / f"{out}.log").write_text(printed)
    logs = [path.read_text(errors="replace") for path in sorted((ROOT / out / "spec" / bench).glob("*/*.log"))]
    return outcome(bench, corner, process.returncode, printed, logs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/crossed/run.py", description="Block and macro benches at the crossed corners.")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics even where a layout is configured")
    arguments = parser.parse_args(argv)

    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = [corner["name"] for corner in config["corner"]]
    rows = [Row.from_spec(entry) for entry in config.get("spec", [])]
    benches = BLOCK_BENCHES + MACRO_BENCHES
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    order = FIRST + [bench for bench in benches if bench not in FIRST]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: simulate(*job, arguments.schematic), [(bench, corner) for bench in order for corner in corners]))
    minutes = (time.monotonic() - start) / 60

    lines, failures = table(runs, rows, corners, benches)
    netlists = "schematics" if arguments.schematic else "configured netlists"
    text = [f"Crossed corners on the {netlists}, {len(runs)} runs in {minutes:.1f} min.", "", *lines, ""]
    text += [f"{len(failures)} failures:", *(f"- {failure}" for failure in failures)] if failures else ["No failures."]
    (ROOT / OUT / "table.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
