import json
from pathlib import Path


def read_json(path, error, missing=None):
    """A JSON file that obcell wrote. A missing one raises error with the message missing, or with one that
    names the path; an unreadable or garbled one raises error naming the path and the problem."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise error(missing or f"cannot read {path}: No such file or directory") from None
    except OSError as problem:
        raise error(f"cannot read {path}: {problem.strerror}") from problem
    except ValueError as problem:
        raise error(f"{path} is garbled: {problem}") from problem
