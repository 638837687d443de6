import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def parse_device(line):
    """Name, nets, model and parameters of a kit device line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        return None
    at = models[0]
    parameters = {}
    for word in words[at + 1:]:
        key, equal, value = word.partition("=")
        if not equal or not value:
            raise NetlistError(f"unreadable parameter '{word}' in: {line.strip()}")
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"already multiplied: {line.strip()}")
    return words[0], words[1:at], words[at], parameters


def group_key(nets, model, parameters):
    """Devices with equal keys are in parallel. A transistor's drain and source, and a resistor's
    ends, may be swapped; a capacitor keeps its plates in order."""
    size = (parameters.get("w"), parameters.get("l"))
    if "fet" in model:
        drain, gate, source, body = nets
        return model, tuple(sorted((drain, source))), gate, body, size
    if "res_" in model:
        return model, tuple(sorted(nets[:2])), tuple(nets[2:]), size
    return model, tuple(nets), size


def merge_group(devices):
    name, nets, model, parameters = devices[0]
    count = len(devices)
    merged = dict(parameters)
    for key in SIDES:
        if key in parameters:
            total = 0.0
            for _, other_nets, _, other in devices:
                same = other_nets[0] == nets[0]
                total += number(other[key if same else SIDES[key]])
            merged[key] = f"{total / count:.6g}"
    text = " ".join(f"{key}={value}" for key, value in merged.items())
    tail = f" m={count} mult={count}" if count > 1 else ""
    return f"{name} {' '.join(nets)} {model} {text}{tail}"


# Magic extracts every finger and unit as a device of its own, and ngspice evaluates each at every
# step. Parallel devices of one model and size become one instance with m and mult set to their
# count; the kit's models divide the mismatch draw by sqrt(w l mult), so the merged instance keeps
# the spread of its fingers together. Every net and capacitor stays.
def merge(text):
    """The netlist with its parallel devices merged, subcircuit by subcircuit."""
    lines, groups, inside = [], {}, False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError("a .subckt inside another")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            lines += [merge_group(devices) for devices in groups.values()]
            groups, inside = {}, False
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        device = parse_device(line)
        if device is None:
            lines.append(line)
            continue
        if not inside:
            raise NetlistError(f"device outside a subcircuit: {line.strip()}")
        groups.setdefault(group_key(*device[1:]), []).append(device)
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sylrx.merge", description="Merge the parallel devices of an extracted netlist.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = arguments.source.read_text()
        if ".subckt" not in text.lower():
            raise NetlistError("no subcircuit")
        arguments.target.write_text(merge(text))
    except (OSError, NetlistError) as error:
        print(f"{arguments.source}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
