import math
import re

K_BOLTZMANN = 1.380649e-23

# ROLES OF THE DRAWN CORE
# The extracted core names its devices X0, X1 and so on, so each is known by its model and nets.
ACTIVE = {"ina", "aa", "ba", "ga", "outa"}
REPLICA = {"inr", "ar", "br", "gr", "outr"}


def _side(nets):
    if nets & ACTIVE and not nets & REPLICA:
        return "active"
    if nets & REPLICA and not nets & ACTIVE:
        return "replica"
    return "pair"


def core_role(model, nets):
    """Schematic name of an extracted rx_core device, from its model and its nets (d g s b, or r1 r2 b)."""
    if "res_" in model:
        ends = set(nets[:2])
        for name, node in (("R_D1", {"outa", "outr"}), ("R_D3", {"aa", "ar"}), ("R_D5", {"ba", "br"})):
            if "vdd" in ends and ends & node:
                return f"{name} {_side(ends)}"
        if ends == {"s5", "vss"}:
            return "R_S5 common"
        return "DAC"
    if "cap_" in model:
        return "MIM"
    drain, gate, source = nets[0], nets[1], nets[2]
    channel = {drain, source}
    if "nfet" in model:
        if gate == "vg3":
            return f"M3 {_side(channel)}"
        if gate in ("ga", "gr") and channel & {"outa", "outr"}:
            return f"M1 {_side(channel | {gate})}"
        if gate == "nb" and channel & {"ina", "inr"}:
            return f"MS sink {_side(channel)}"
        if gate == "nb":
            return "MT pair tail"
        if gate in ("aa", "ar") and channel & {"ba", "br"}:
            return f"M5 {_side(channel | {gate})}"
        if gate in ("ba", "br") and channel & {"aa", "ar"}:
            return "M_F pair"
    return "DAC"


def core_devices(netlist_text, cell="rx_core"):
    """{instance: (model, nets)} of one subcircuit of a flat extracted netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist_text)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    devices = {}
    lines = match.group(0).replace("\n+", " ").splitlines()
    for line in lines[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model_at = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            raise ValueError(f"no kit model on the line '{line}'")
        devices[words[0].lower()] = (words[model_at], [net.lower() for net in words[1:model_at]])
    if not devices:
        raise ValueError(f"{cell} holds no device")
    return devices


# NGSPICE CONTRIBUTIONS
# 'print all' of a noise summary gives onoise_total.<kind>.<path> per device, and parts of it
# (.id, .1overf, rbody_thermal ...) that are left out here so that nothing counts twice.
_LINE = re.compile(r"^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")


def parse_contributions(text):
    """Total output noise and {device path: V rms}, from ngspice's noise summary."""
    total, devices = None, {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total = value
            continue
        parts = name.split(".")
        kind = parts[0]
        if kind == "m":
            model_at = [index for index, part in enumerate(parts) if part.startswith("msky130")]
            if not model_at or model_at[0] != len(parts) - 1:
                continue
            path = ".".join(parts[1:model_at[0]])
        elif kind == "r" and parts[-1] in ("rbody", "rhead", "rend"):
            path = ".".join(parts[1:-1])
        elif kind == "r" or "_thermal" in name or "_1overf" in name:
            continue
        else:
            path = name
        devices[path] = math.hypot(devices.get(path, 0.0), value)
    if total is None:
        raise ValueError("the noise summary has no onoise_total")
    if not devices:
        raise ValueError("the noise summary names no device")
    return total, devices


def source_of(path, core, core_path="xdut.xcore"):
    """Group name of one noisy device: a role inside the drawn core, or the block and device outside it."""
    prefix = core_path + "."
    if path.startswith(prefix):
        instance = path[len(prefix):].split(".")[0]
        if instance not in core:
            raise ValueError(f"{path} is not a device of the core")
        return core_role(*core[instance])
    words = path.split(".")
    if words[0] == "xdut" and len(words) > 2:
        return " ".join(words[1:])
    return path


def group(devices, core, scale):
    """{source: input-referred A^2} from {device path: output V rms}, scale being V per A."""
    sources = {}
    for path, volts in devices.items():
        name = source_of(path, core)
        sources[name] = sources.get(name, 0.0) + (volts / scale) ** 2
    return dict(sorted(sources.items(), key=lambda item: -item[1]))


def table(sources, total, spot=None, limit=16):
    """Markdown rows: source, uA rms over the band, share of the total power, and pA/rtHz at the spot."""
    rows = ["| Source | uA rms | Share | pA/rtHz at 50 MHz |", "|---|---|---|---|"]
    shown = list(sources.items())[:limit]
    for name, power in shown:
        density = f"{math.sqrt(spot[name]) * 1e12:.1f}" if spot and name in spot else ""
        rows.append(f"| {name} | {math.sqrt(power) * 1e6:.3f} | {100 * power / total ** 2:.1f} % | {density} |")
    rest = sum(power for _, power in list(sources.items())[limit:])
    if rest:
        rows.append(f"| the rest | {math.sqrt(rest) * 1e6:.3f} | {100 * rest / total ** 2:.1f} % | |")
    rows.append(f"| total | {total * 1e6:.3f} | 100 % | |")
    return "\n".join(rows)


def thermal_density(gm=None, resistance=None, gamma=2 / 3, celsius=27):
    """White current density in A/rtHz: 4kT gamma gm of a device, or 4kT/R of a resistor."""
    kt4 = 4 * K_BOLTZMANN * (celsius + 273.15)
    if (gm is None) == (resistance is None):
        raise ValueError("give a transconductance or a resistance")
    return math.sqrt(kt4 * gamma * gm) if gm is not None else math.sqrt(kt4 / resistance)


def single_value(log, name):
    """The one 'name = number' line of a log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise ValueError(f"expected one {name} in the log, found {len(found)}")
    return float(found[0])
