import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import search
from sylrx.trim import NEAR_TRIMMED_UA, Receiver, signoff_environment

THRESHOLD_CODE = 30


def main():
    environment = signoff_environment()
    with open(Path(environment["dir"]) / "threshold.log", "w") as log:
        receiver = Receiver(environment["dir"], environment["header"], environment["netlist"], environment["vdd"], log)
        zero = receiver.threshold_ua(0, near_ua=NEAR_TRIMMED_UA)
        level = THRESHOLD_CODE * search.LSB_UA + zero
        threshold = receiver.threshold_ua(THRESHOLD_CODE, near_ua=(level - 1.0, level + 1.0))
        full_positive = receiver.full_scale_ua(search.CODE_MAX, -zero) + zero
        full_negative = receiver.full_scale_ua(search.CODE_MIN, -zero) + zero

    print(f"zero_code_ua = {zero:.4f}")
    print(f"threshold_30_ua = {threshold:.4f}")
    print(f"full_scale_positive_ua = {full_positive:.2f}")
    print(f"full_scale_negative_ua = {full_negative:.2f}")


if __name__ == "__main__":
    main()
