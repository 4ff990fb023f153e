"""File hashes of the inputs a result was made from, and the refusal of a stale result.

A pin capacitance or NLDM result records the SHA-256 of every file it read (model files,
the cell netlist, device tables). A later stage recomputes them and refuses the result when
any file is missing or has changed since. Results, and the failure records that stand in
their place, are written here by rename.
"""

import hashlib
import json
from pathlib import Path


class StaleError(RuntimeError):
    pass


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def hashes(paths):
    """{path: SHA-256} of each file; a missing file raises."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.exists():
            raise StaleError(f"input not found: {path}")
        found[str(path)] = sha256(path)
    return found


def changed(recorded):
    """The recorded inputs that are now missing or differ, as readable lines."""
    if not isinstance(recorded, dict) or not recorded:
        return ["no input hashes recorded"]
    found = []
    for path, digest in sorted(recorded.items()):
        if not Path(path).exists():
            found.append(f"{path} is gone")
        elif sha256(path) != digest:
            found.append(f"{path} changed")
    return found


def check(recorded, what):
    """Refuse a result whose inputs are missing or changed since it was made."""
    lines = changed(recorded)
    if lines:
        raise StaleError(f"{what} is stale: {'; '.join(lines)}; rerun its stage")


def write_record(path, data):
    """Write a JSON result by rename, so a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)
    return path


def failure(cell_name, corner, error):
    """The record that stands in place of a cell's result when its run raised, the error
    (an exception or its text) on one line."""
    text = " ".join(str(error).split())
    if isinstance(error, BaseException):
        text = f"{type(error).__name__}: {text}" if text else type(error).__name__
    return {"cell": cell_name, "corner": corner, "failed": text}
