import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx.trim import COARSE_RESOLUTION_UA, FOLLOW_UA, NEAR_TRIMMED_UA, Receiver, signoff_environment

TRIM_TEMPERATURE = 27
TEMPERATURES = [-40, -15, 10, 27, 50, 75, 100, 125]


def main():
    environment = signoff_environment()
    with open(Path(environment["dir"]) / "trim_drift.log", "w") as log:
        receiver = Receiver(environment["dir"], environment["header"], environment["netlist"], environment["vdd"], log)
        code, offsets = receiver.trimmed_offsets(TEMPERATURES, TRIM_TEMPERATURE, NEAR_TRIMMED_UA, COARSE_RESOLUTION_UA,
                                                 FOLLOW_UA)

    print(f"code = {code}")
    for celsius, offset in offsets.items():
        print(f"offset_{'m' if celsius < 0 else ''}{abs(celsius)}c_ua = {offset:.4f}")
    print(f"drift_ua = {max(abs(offset) for offset in offsets.values()):.4f}")


if __name__ == "__main__":
    main()
