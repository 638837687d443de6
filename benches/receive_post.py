import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import measure, stimulus


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    arguments = [str(folder / "receive_dout.txt"), "--bit-ns", str(stimulus.BIT_NS), "--threshold", str(threshold)]
    for start, periods in stimulus.data_windows():
        arguments += ["--segment", f"{start}:{periods}"]
    return measure.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
