"""The project's accuracy gates over the built results, and the rules of the pending list.

A cell whose run failed or that misses a gate is left out of the written library and must
stand on the pending list by name, under signoff's key when the sign-off configuration
judges the cell and under our own `left-out:` key otherwise. An accuracy figure itself
never stands on the pending list: a row whose key names one fails the check.
"""

import json
import re
import tomllib
from pathlib import Path

from . import charge, liberty, limits, nldm, pincap, project, provenance

SIGNOFF_CONFIG = limits.ROOT / "signoff" / "flint-cv.toml"

# rows that would waive an accuracy figure: signoff's timing checks and our own gates
ACCURACY_KEY = re.compile(r"^[^:\s]+:(arcs|reference)(:|$)|^(gate|accuracy):", re.I)


class GateError(RuntimeError):
    pass


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY_KEY.search(key)]


def _load(path, what, stage=None, cell=None, corner=None):
    path = Path(path)
    if not path.exists():
        hint = f"; run `flint-cv {stage} {cell} --corner {corner}` first" if stage else ""
        raise GateError(f"{what} not found: {path}{hint}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GateError(f"{path}: not readable JSON ({error})") from None


def signoff_cells(config=None):
    """The cells that the sign-off configuration judges."""
    config = Path(config or SIGNOFF_CONFIG)
    if not config.exists():
        raise GateError(f"sign-off configuration not found: {config}")
    try:
        with open(config, "rb") as f:
            cells = tomllib.load(f)["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise GateError(f"{config}: no readable [library] cells ({error!r})") from None
    return set(cells)


def pending_key(cell, corner, config=None):
    """The pending row a left-out cell needs: signoff's key for a cell it judges, else our own."""
    if cell in signoff_cells(config):
        return f"flint-cv:liberty:{cell}/{corner}/present"
    return f"left-out:{cell}/{corner}"


def failed(cell, what, data):
    """A stage's failure record: the cell's run raised, so it has no results."""
    if isinstance(data, dict) and "failed" in data:
        return [f"{cell}: the {what} run failed: {data['failed']}"]
    return []


def stale(cell, what, data):
    """A result made from inputs that are gone or changed since."""
    lines = provenance.changed(data.get("inputs") if isinstance(data, dict) else None)
    return [f"{cell}: the {what} result is stale ({'; '.join(lines)})"] if lines else []


def pincap_misses(cell, corner, build="build"):
    """Pin and side-state rows outside the pin capacitance gate, read from the written results."""
    data = _load(Path(build) / "pincap" / corner / f"{cell}.json", "pin capacitance results",
                 "pincap", cell, corner)
    problems = failed(cell, "pin capacitance", data) or stale(cell, "pin capacitance", data)
    if problems:
        return problems
    try:
        rows = [dict(row, pin=pin) for pin, record in data["pins"].items() for row in record["states"]]
        found = pincap.misses(rows)
    except (KeyError, TypeError, ValueError, AttributeError, pincap.PinCapError) as error:
        raise GateError(f"{cell}: pin capacitance results are garbled ({error!r})") from None
    return [f"{cell} pin {m['pin']} at {m['state'] or 'no side inputs'}: predicted "
            f"{m['predicted'] * 1e15:.4f} fF against direct {m['direct'] * 1e15:.4f} fF" for m in found]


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
    result = _load(nldm.result_path(cell, corner, build), "NLDM results", "nldm", cell, corner)
    problems = failed(cell, "NLDM", result) or stale(cell, "NLDM", result)
    if problems:
        return problems
    return nldm.misses(result, groups=False) + nldm.max_capacitance_misses(result)


def group_key(cell, arc, corner):
    """The pending row of a timing group left out alone (nldm.left_out_groups)."""
    return (f"left-out:{cell}/{arc['pin']}/{arc['output']}/{arc['kind']}/{arc['when']}/"
            f"{corner}")


def left_out_groups(cell, corner, build="build"):
    """[(pending key, gate misses)] of the cell's timing groups left out alone, from its
    written NLDM result; a failed or stale result leaves out none here (nldm_misses fails
    the cell)."""
    result = _load(nldm.result_path(cell, corner, build), "NLDM results", "nldm", cell, corner)
    if failed(cell, "NLDM", result) or stale(cell, "NLDM", result):
        return []
    return [(group_key(cell, arc, corner), lines) for arc, lines in nldm.left_out_groups(result)]


def judge(cell, corner, build="build", charge_check=True):
    """Every gate a cell misses, or its failed run; empty when it may be written.

    The transient charge check reads the cell's written Liberty, so it is judged only once
    the pin capacitance and NLDM gates are met; without `charge_check` it is left out, which
    is how the liberty stage picks the cells whose Liberty it writes for the check.
    """
    problems = pincap_misses(cell, corner, build) + nldm_misses(cell, corner, build)
    if problems or not charge_check:
        return problems
    return charge.problems(cell, corner, build)


def sort(cells, corner, build="build", charge_check=True):
    """The cells that meet every gate, and the others with what they miss, in the given order."""
    good, left_out = [], {}
    for cell in cells:
        problems = judge(cell, corner, build, charge_check)
        if problems:
            left_out[cell] = problems
        else:
            good.append(cell)
    return good, left_out


def sample_libraries():
    """{(cell, corner)} of the Liberty that the CI sample writes, whose signoff runs in CI."""
    from . import jobs
    plan = jobs.plan("sample")
    return {(cell, corner) for corner, cells in
            jobs.libraries(plan.cells, plan.corners, plan.corner_cells).items() for cell in cells}


def check(cells, corner, build="build", pending=None, config=None, sample=None):
    """Every problem found: a missed gate on a written cell, a left-out cell with no row or a
    row with nothing under it, or an accuracy row on the list.

    The pending list holds CI's state, so a row of a cell that the CI sample does not write at
    the corner (`sample`, by default sample_libraries) stands for CI's library and is kept
    when a wider run writes the cell there.
    """
    problems = []
    sample = sample_libraries() if sample is None else set(sample)
    rows = project.read_pending(pending)
    for key, reason in accuracy_rows(rows):
        problems.append(f"pending row {key} waives an accuracy figure: {reason}")
    merged = liberty.merged_path(corner, build)
    if not merged.exists():
        raise GateError(f"library not written: {merged}")
    text = merged.read_text()
    keys = {key for key, _ in rows}
    written_cells = []
    for cell in cells:
        misses = judge(cell, corner, build)
        written = f'cell ("{cell}")' in text
        key = pending_key(cell, corner, config)
        listed = key in keys
        if misses and written:
            problems += misses
        elif misses and not listed:
            problems.append(f"{cell} is left out at {corner} ({'; '.join(misses)}), and the pending "
                            f"list has no row {key}; add it with the figure as its reason")
        if not misses and not written:
            problems.append(f"{cell} meets every gate but is missing from {merged}")
        if not misses and listed and (cell, corner) in sample:
            problems.append(f"{cell} meets every gate, so nothing stands under the pending row {key}; "
                            "remove the row")
        if written:
            written_cells.append(cell)
            problems += group_problems(cell, corner, build, text, keys, (cell, corner) in sample)
    problems += kit_median_misses(written_cells, corner, build)
    return problems


def group_problems(cell, corner, build, text, keys, in_sample):
    """A timing group left out alone that is still in the written library or has no pending
    row, or a group row of the cell with nothing under it."""
    problems = []
    left = dict(left_out_groups(cell, corner, build))
    body = liberty.block(text, r'cell\s*\(\s*"' + re.escape(cell) + r'"\s*\)') or ""
    for key, lines in left.items():
        _, pin, output, kind, when, _ = key.removeprefix("left-out:").split("/")
        if group_written(body, pin, output, kind, when):
            problems.append(f"{cell}: the {kind} group of {output} from {pin} when {when} misses "
                            f"its gate ({'; '.join(lines)}) but is written")
        if key not in keys:
            problems.append(f"{cell}: the {kind} group of {output} from {pin} when {when} is left "
                            f"out at {corner} ({'; '.join(lines)}), and the pending list has no "
                            f"row {key}; add it with the figure as its reason")
    prefix = f"left-out:{cell}/"
    for key in sorted(keys):
        if (key.startswith(prefix) and key.endswith(f"/{corner}") and key.count("/") == 5
                and key not in left and in_sample):
            problems.append(f"{cell}: nothing is left out under the pending row {key}; remove "
                            "the row")
    return problems


def group_written(body, pin, output, kind, when):
    """Whether a cell's Liberty text holds the timing group of `output` from `pin` of `kind`
    at `when`."""
    found = liberty.block(body, r'pin\s*\(\s*"' + re.escape(output) + r'"\s*\)')
    position = 0
    while found:
        group = liberty.block(found, r"timing\s*\(\s*\)", position)
        if group is None:
            return False
        position = found.index(group, position) + len(group)
        fields = dict(re.findall(r'(\w+)\s*:\s*"([^"]*)"\s*;', group))
        if (fields.get("related_pin"), fields.get("timing_type"), fields.get("when")) == (
                pin, kind, when):
            return True
    return False
