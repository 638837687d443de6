import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RTL = ROOT / "rtl" / "trim_ctrl.sv"
FIGURES = ("unknown_outputs", "edges_checked", "search_done")
LINE = re.compile(r"^(\w+) = (.*)$")


class ResetTestError(RuntimeError):
    pass


def parse(text):
    """Integer figures of the testbench's output; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise ResetTestError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise ResetTestError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ResetTestError(f"testbench printed no {', '.join(missing)}")
    return found


def run(folder, rtl=RTL):
    """Compile and run the reset testbench around one copy of trim_ctrl, then read its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image),
                               str(TESTBENCH), str(rtl)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                               timeout=1800)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")
    return parse(simulated.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    try:
        figures = run(folder)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")

    # A search that never finished leaves most of the window unchecked
    if figures["search_done"] != 1 or figures["edges_checked"] == 0:
        print("reset test: the search did not finish inside the window", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
