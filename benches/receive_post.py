import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import measure, stimulus

STIMULUS = Path(__file__).resolve().parents[1] / "build" / "receive_stimulus.inc"


def main(stimulus_file=STIMULUS):
    # The windows come from the module, so a deck run on a stimulus written before its phases changed
    # would be measured in the wrong place.
    try:
        current = Path(stimulus_file).read_text() == stimulus.include_text()
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not current:
        print(f"error: {stimulus_file} is not the stimulus of python/sylrx/stimulus.py; run make benches",
              file=sys.stderr)
        return 1

    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    arguments = [str(folder / "receive_dout.txt"), "--bit-ns", str(stimulus.BIT_NS), "--threshold", str(threshold)]
    for start, periods in stimulus.data_windows():
        arguments += ["--segment", f"{start}:{periods}"]
    return measure.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
