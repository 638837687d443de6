import json
from pathlib import Path


def read_json(path, error, missing=None):
    """A JSON record written by a bench, or error(...) when it is missing or garbled."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise error(missing or f"no record {path}") from None
    except json.JSONDecodeError as failure:
        raise error(f"{path} is not JSON: {failure}") from None
