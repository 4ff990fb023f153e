"""The project's accuracy gates over the built results, and the rules of the pending list.

A gate that is missed fails the check unless the cell is left out of the written library
and stands on the pending list by name. An accuracy figure itself never stands on the
pending list: a row whose key names one fails the check.
"""

import json
import re
from pathlib import Path

from . import liberty

PENDING = Path("signoff/pending")

# rows that would waive an accuracy figure: signoff's timing checks and our own gates
ACCURACY_KEY = re.compile(r"^[^:\s]+:(arcs|reference)(:|$)|^(gate|accuracy):", re.I)
PINCAP_PERCENT = 5.0
PINCAP_FLOOR_FF = 0.1
NLDM_PERCENT = 5.0
NLDM_FLOOR_PS = 2.0


class GateError(RuntimeError):
    pass


def read_pending(path=PENDING):
    """Rows of the pending list as (key, reason); a row without a reason is refused."""
    path = Path(path)
    if not path.exists():
        raise GateError(f"pending list not found: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise GateError(f"{path} line {number}: a row needs a key and a reason: {text}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY_KEY.search(key)]


def pincap_error_ok(direct, predicted):
    """Within 5% or 0.1 fF of the direct value, whichever is larger (values in farads)."""
    bound = max(PINCAP_PERCENT / 100 * abs(direct), PINCAP_FLOOR_FF * 1e-15)
    return abs(predicted - direct) <= bound


def nldm_error_ok(direct_ns, model_ns):
    """Within 5% or 2 ps of the direct run, whichever is larger (values in ns)."""
    bound = max(NLDM_PERCENT / 100 * abs(direct_ns), NLDM_FLOOR_PS * 1e-3)
    return abs(model_ns - direct_ns) <= bound


def _load(path, what):
    path = Path(path)
    if not path.exists():
        raise GateError(f"{what} not found: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GateError(f"{path}: not readable JSON ({error})") from None


def pincap_misses(cell, corner, build="build"):
    data = _load(Path(build) / "pincap" / corner / f"{cell}.json", "pin capacitance results")
    misses = []
    try:
        for pin, record in data["pins"].items():
            for row in record["states"]:
                direct, predicted = float(row["direct"]), float(row["predicted"])
                if not pincap_error_ok(direct, predicted):
                    misses.append(f"{cell} pin {pin} at {row['state']}: predicted "
                                  f"{predicted * 1e15:.4f} fF against direct {direct * 1e15:.4f} fF")
    except (KeyError, TypeError, ValueError) as error:
        raise GateError(f"{cell}: pin capacitance results are garbled ({error!r})") from None
    return misses


def nldm_misses(cell, corner, build="build"):
    data = _load(Path(build) / "nldm" / corner / f"{cell}.json", "NLDM results")
    misses = []
    try:
        for arc in data["arcs"]:
            for table, worst in arc["unseen"].items():
                if not nldm_error_ok(float(worst["direct"]), float(worst["model"])):
                    misses.append(f"{cell} {arc['pin']}->{arc['output']} {table} at "
                                  f"slew {worst['slew']} ns, load {worst['load']} pF: model "
                                  f"{worst['model']} ns against direct {worst['direct']} ns")
    except (KeyError, TypeError, ValueError) as error:
        raise GateError(f"{cell}: NLDM results are garbled ({error!r})") from None
    return misses


def check(cells, corner, build="build", pending=PENDING):
    """Every problem found: a missed gate on a written cell, or an accuracy row on the list."""
    problems = []
    rows = read_pending(pending)
    for key, reason in accuracy_rows(rows):
        problems.append(f"pending row {key} waives an accuracy figure: {reason}")
    merged = Path(build) / "lib" / f"{liberty.library_name(corner)}.lib"
    if not merged.exists():
        raise GateError(f"library not written: {merged}")
    text = merged.read_text()
    keys = {key for key, _ in rows}
    for cell in cells:
        misses = pincap_misses(cell, corner, build) + nldm_misses(cell, corner, build)
        written = f'cell ("{cell}")' in text
        listed = f"flint-cv:liberty:{cell}/{corner}/present" in keys
        if misses and (written or not listed):
            problems += misses
        if not misses and not written:
            problems.append(f"{cell} meets every gate but is missing from {merged}")
    return problems
