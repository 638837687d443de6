import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import search
from sylrx.trim import NEAR_TRIMMED_UA, Receiver, signoff_environment


def main():
    environment = signoff_environment()
    with open(Path(environment["dir"]) / "trim_dc.log", "w") as log:
        receiver = Receiver(environment["dir"], environment["header"], environment["netlist"], environment["vdd"], log)
        code = receiver.trim()
        offset = receiver.untrimmed_offset_ua(code)
        residual = receiver.offset_ua(code, NEAR_TRIMMED_UA)

    print(f"offset_ua = {offset:.4f}")
    print(f"code = {code}")
    print(f"ideal_code = {search.ideal_code(offset)}")
    print(f"residual_signed_ua = {residual:.4f}")
    print(f"residual_ua = {abs(residual):.4f}")


if __name__ == "__main__":
    main()
