import argparse
import math
import sys
from pathlib import Path

RUNS = 9
NODES = ["aa", "ar", "ba", "br", "outa", "outr"]
RATIOS = ["tia_step", "chain_step", "chain_current"]

# A constant-gm cell that did not start leaves the chain current far below its operating point.
# Below 40 % of it, the chain current alone pulls step_ratio under its 0.8 limit.
CURRENT_SCALE = 0.5


def read_runs(text, runs=RUNS):
    """Each run's TIA node voltages and ratios, from the 'startup run N ...' lines of the deck."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("startup run "):
            continue
        words = line.split()
        try:
            number = int(words[2])
            pairs = dict(zip(words[3::2], words[4::2], strict=True))
            values = {name: float(pairs[name]) for name in NODES + RATIOS}
        except (IndexError, KeyError, ValueError) as error:
            raise ValueError(f"garbled start-up line: {line!r} ({error})") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"start-up line with a value that is not finite: {line!r}")
        if number in found:
            raise ValueError(f"start-up run {number} is printed twice")
        found[number] = values
    if sorted(found) != list(range(1, runs + 1)):
        raise ValueError(f"start-up runs {sorted(found)} printed, not 1 to {runs}")
    return [found[number] for number in range(1, runs + 1)]


def figures(runs):
    """memory_mv: the largest distance of a TIA node from the unkicked slow ramp (run 1).
    step_ratio: the worst step ratio, or the chain current scaled so that a dead cell fails."""
    reference = runs[0]
    memory = max(abs(run[node] - reference[node]) for run in runs for node in NODES) * 1e3
    steps = min(min(run["tia_step"], run["chain_step"]) for run in runs)
    current = min(run["chain_current"] for run in runs)
    return {
        "memory_mv": memory,
        "worst_tia_step": min(run["tia_step"] for run in runs),
        "worst_chain_step": min(run["chain_step"] for run in runs),
        "chain_current_ratio": current,
        "step_ratio": min(steps, current / CURRENT_SCALE),
        "b_active_op_v": reference["ba"],
        "b_replica_op_v": reference["br"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sylrx.startup", description="Start-up figures from the startup deck's log.")
    parser.add_argument("log", type=Path)
    arguments = parser.parse_args(argv)
    try:
        result = figures(read_runs(arguments.log.read_text()))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
