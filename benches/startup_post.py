import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sylrx import startup

if __name__ == "__main__":
    sys.exit(startup.main([str(Path(os.environ["SIGNOFF_DIR"]) / "run.log")]))
