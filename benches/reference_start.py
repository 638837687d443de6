import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import reference_start, trim
from sylrx.ngspice import SimulationError, run_batch


def run_deck(folder, name, text):
    deck = reference_start.deck_name(name)
    (folder / deck).write_text(text)
    return run_batch(folder, deck, f"reference_{name}.log")


def main():
    environment = trim.signoff_environment()
    folder = Path(environment["dir"])
    header, netlist, vdd = environment["header"], environment["netlist"], float(environment["vdd"])
    trim.check_netlist(netlist)

    logs = {"op": run_deck(folder, "op", reference_start.op_deck_text(header, netlist))}
    for name in reference_start.STARTS:
        trace = reference_start.trace_name(name)
        (folder / trace).unlink(missing_ok=True)
        logs[name] = run_deck(folder, name, reference_start.deck_text(name, header, netlist, vdd, trace))

    for name, value in reference_start.measured(folder, vdd, logs).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reference_start failed: {error}", file=sys.stderr)
        sys.exit(1)
