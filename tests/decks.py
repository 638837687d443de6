import re
import subprocess


def figures(path):
    """Run an ngspice deck in batch and return its 'name = number' lines and the whole log."""
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=1800,
                            cwd=path.parent)
    log = result.stdout + result.stderr
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values, log
