"""The project's accuracy gates over the built results, and the rules of the pending list.

A gate that is missed fails the check unless the cell is left out of the written library
and stands on the pending list by name. An accuracy figure itself never stands on the
pending list: a row whose key names one fails the check.
"""

import json
import re
from pathlib import Path

from . import liberty, nldm, pincap, provenance

PENDING = Path("signoff/pending")

# rows that would waive an accuracy figure: signoff's timing checks and our own gates
ACCURACY_KEY = re.compile(r"^[^:\s]+:(arcs|reference)(:|$)|^(gate|accuracy):", re.I)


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


def _load(path, what):
    path = Path(path)
    if not path.exists():
        raise GateError(f"{what} not found: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GateError(f"{path}: not readable JSON ({error})") from None


def stale(cell, what, data):
    """A result made from inputs that are gone or changed since."""
    lines = provenance.changed(data.get("inputs") if isinstance(data, dict) else None)
    return [f"{cell}: the {what} result is stale ({'; '.join(lines)})"] if lines else []


def pincap_misses(cell, corner, build="build"):
    """Pin and side-state rows outside the pin capacitance gate, read from the written results."""
    data = _load(Path(build) / "pincap" / corner / f"{cell}.json", "pin capacitance results")
    problems = stale(cell, "pin capacitance", data)
    if problems:
        return problems
    try:
        rows = [dict(row, pin=pin) for pin, record in data["pins"].items() for row in record["states"]]
        found = pincap.misses(rows)
    except (KeyError, TypeError, ValueError, AttributeError, pincap.PinCapError) as error:
        raise GateError(f"{cell}: pin capacitance results are garbled ({error!r})") from None
    return [f"{cell} pin {m['pin']} at {m['state'] or 'no side inputs'}: predicted "
            f"{m['predicted'] * 1e15:.4f} fF against direct {m['direct'] * 1e15:.4f} fF" for m in found]


def transient_misses(cells, corner, build="build"):
    """Edges of the transient charge check outside its bound, read from the written results.

    The check must have run on a cell of this run, so a missing result is a problem too.
    """
    path = pincap.transient_path(corner, build)
    if not path.exists():
        return [f"not run: the transient charge check of swing capacitance at {corner} "
                f"({path} not found)"]
    data = _load(path, "transient charge results")
    try:
        cell, pin = data["cell"], data["pin"]
        found = pincap.transient_misses(float(data["direct"]), data)
    except (KeyError, TypeError, ValueError, pincap.PinCapError) as error:
        raise GateError(f"transient charge results are garbled ({error!r})") from None
    if cell not in cells:
        return [f"not run: the transient charge check at {corner} ran on {cell}, which is not "
                f"among the cells {', '.join(cells)}"]
    return [f"{cell} {pin} {m['edge']}: transient charge gives {m['transient'] * 1e15:.4f} fF "
            f"against {m['direct'] * 1e15:.4f} fF" for m in found]


def kit_median_misses(cells, corner, build="build"):
    """The pin capacitance median against the shipped Liberty, over the written cells."""
    summaries = [_load(Path(build) / "pincap" / corner / f"{cell}.json", "pin capacitance results")
                 for cell in cells]
    if not summaries:
        return [f"nothing to judge: no cell was written at {corner}, so the pin capacitance "
                "median against the kit has no pins"]
    try:
        median, pairs = pincap.kit_median(summaries)
    except (KeyError, TypeError, IndexError, AttributeError, pincap.PinCapError) as error:
        raise GateError(f"pin capacitance results are garbled ({error!r})") from None
    if median > pincap.KIT_MEDIAN_BOUND:
        return [f"pin capacitance median {median:.1%} from the kit over {len(pairs)} pins, "
                f"bound {pincap.KIT_MEDIAN_BOUND:.0%}"]
    return []


def nldm_misses(cell, corner, build="build"):
    """Arcs outside the unseen-point gate or off their max_capacitance, from the written results."""
    result = _load(nldm.result_path(cell, corner, build), "NLDM results")
    problems = stale(cell, "NLDM", result)
    if problems:
        return problems
    return nldm.misses(result) + nldm.max_capacitance_misses(result)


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
    written_cells = []
    for cell in cells:
        misses = pincap_misses(cell, corner, build) + nldm_misses(cell, corner, build)
        written = f'cell ("{cell}")' in text
        listed = f"flint-cv:liberty:{cell}/{corner}/present" in keys
        if misses and (written or not listed):
            problems += misses
        if not misses and not written:
            problems.append(f"{cell} meets every gate but is missing from {merged}")
        if written:
            written_cells.append(cell)
    problems += kit_median_misses(written_cells, corner, build)
    problems += transient_misses(cells, corner, build)
    return problems
