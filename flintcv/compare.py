"""The comparison report: the written models against the kit's tables and against direct runs.

For each corner we read signoff's reference table (our delay and slew entries beside the
kit's, at the kit's index points), signoff's arc items, our own pin capacitance and NLDM
results and the kit's tt Liberty. Every entry gives one error, ours over the reference less
one, and each source is drawn as a histogram. The kit median of a quantity is the median of
|error|, and the pin capacitance median is the gate of this stage.
"""

import csv
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import jobs, kit, liberty, nldm, pincap, project

SIGNOFF_NAME = "flint-cv"
# the specification compares the pin capacitance of every corner with the kit's tt Liberty
PINCAP_REFERENCE = "tt_025C_1v80"

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
QUANTITY = {"cell_rise": "delay", "cell_fall": "delay",
            "rise_transition": "slew", "fall_transition": "slew"}
ITEM_TABLE = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
              ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}

# Errors past this are drawn in the end bins, so that the few kit delays near zero or below
# it (slow input edges into light loads) do not squeeze the rest of the histogram.
DISPLAY_LIMIT = 1.0
BINS = 40


class CompareError(RuntimeError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where}: {value!r} is not a finite number")
    return float(value)


def median_error(errors, what):
    """The median of |error|; a quantity with no entries has none."""
    if not len(errors):
        raise CompareError(f"no {what} entries to take a median over")
    return float(np.median(np.abs(np.asarray(errors, float))))


def _short(cell):
    return cell.removeprefix(f"{kit.LIBRARY}__")


# signoff's reference table

@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own: float
    kit: float

    @property
    def quantity(self):
        return QUANTITY[self.table]

    @property
    def error(self):
        return self.own / self.kit - 1


def signoff_folder(build="build", name=SIGNOFF_NAME):
    return Path(build) / "signoff" / name


def reference_path(folder, corner):
    return Path(folder) / "models" / f"reference.{corner}.csv"


def read_reference(path, cells):
    """The entries of the cells in signoff's reference table, and the count of rows of other
    cells. A missing column, a short or long row, an unknown table or a value that is not a
    number fails, and so does a cell with no rows."""
    path = Path(path)
    if not path.exists():
        raise CompareError(f"signoff's reference table not found: {path}; it is written by "
                           "signoff's reference check")
    try:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
            if missing:
                raise CompareError(f"{path}: no column {', '.join(missing)} in the header "
                                   f"{reader.fieldnames}")
            entries, others = [], 0
            for row in reader:
                where = f"{path} line {reader.line_num}"
                if None in row or any(row[c] is None for c in COLUMNS):
                    raise CompareError(f"{where}: the row does not have the header's "
                                       f"{len(reader.fieldnames)} fields")
                if row["cell"] not in cells:
                    others += 1
                    continue
                if row["table"] not in QUANTITY:
                    raise CompareError(f"{where}: table '{row['table']}' is not one of "
                                       f"{', '.join(QUANTITY)}")
                try:
                    own, theirs = float(row["own_ps"]), float(row["kit_ps"])
                except ValueError:
                    raise CompareError(f"{where}: own_ps '{row['own_ps']}' or kit_ps "
                                       f"'{row['kit_ps']}' is not a number") from None
                if not (math.isfinite(own) and math.isfinite(theirs)):
                    raise CompareError(f"{where}: own_ps {own} or kit_ps {theirs} is not finite")
                if theirs == 0:
                    raise CompareError(f"{where}: kit_ps is zero, so the error is not defined")
                entries.append(Entry(row["cell"], row["arc"], row["timing_type"], row["table"],
                                     row["index"], own, theirs))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CompareError(f"{path}: not readable as CSV ({error})") from None
    empty = [c for c in cells if not any(e.cell == c for e in entries)]
    if empty:
        raise CompareError(f"{path}: no rows of {', '.join(empty)}")
    return entries, others


# signoff's report

@dataclass(frozen=True)
class Item:
    """One of signoff's arc items: a table value against its own ngspice runs."""

    cell: str
    pin: str
    output: str
    table: str
    between: bool
    table_ps: float
    ngspice_ps: tuple

    @property
    def direct(self):
        # The list holds the least and greatest of signoff's runs for the item, which differ
        # even on an arc with one side state (nor3_1 A to Y). We take the greatest, the slower
        # run, which is the conservative end for a late arrival.
        return max(self.ngspice_ps)

    @property
    def error(self):
        return self.table_ps / self.direct - 1

    @property
    def spread(self):
        return len(set(self.ngspice_ps)) > 1


def read_signoff_report(path):
    path = Path(path)
    if not path.exists():
        raise CompareError(f"signoff's report not found: {path}")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CompareError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(report, dict):
        raise CompareError(f"{path}: not a JSON object")
    return report


def arc_items(report, corner, cells, where="report.json"):
    """The items of the arcs check with table_ps and ngspice_ps, of the cells at the corner.

    Items without either (pin capacitance) are not timing figures. Each cell must have one."""
    arcs = report.get("checks", {}).get("arcs") if isinstance(report.get("checks"), dict) else None
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise CompareError(f"{where} has no arcs section with items (checks.arcs.items)")
    found = []
    for number, raw in enumerate(arcs["items"]):
        if not isinstance(raw, dict) or not isinstance(raw.get("name"), str):
            raise CompareError(f"{where}: arcs item {number} has no name")
        name = raw["name"]
        if "table_ps" not in raw and "ngspice_ps" not in raw:
            continue
        parts = name.split("/")
        between = parts[-1] == "between"
        body = parts[2:-1] if between else parts[2:]
        ends = body[1].split("-") if len(body) == 3 else []
        if len(ends) != 2 or (body[0], body[2]) not in ITEM_TABLE:
            raise CompareError(f"{where}: arcs item '{name}' is not CELL/CORNER/delay or slew/"
                               "PIN-OUTPUT/rise or fall, with /between or not")
        if parts[1] != corner or parts[0] not in cells:
            continue
        table_ps = _number(raw.get("table_ps"), f"{where}: table_ps of '{name}'")
        runs = raw.get("ngspice_ps")
        if not isinstance(runs, list) or not runs:
            raise CompareError(f"{where}: ngspice_ps of '{name}' is {runs!r}, not a list of figures")
        runs = tuple(_number(v, f"{where}: ngspice_ps of '{name}'") for v in runs)
        if max(runs) == 0:
            raise CompareError(f"{where}: ngspice_ps of '{name}' is zero, so the error is not defined")
        found.append(Item(parts[0], ends[0], ends[1], ITEM_TABLE[(body[0], body[2])], between,
                          table_ps, runs))
    empty = [c for c in cells if not any(i.cell == c for i in found)]
    if empty:
        raise CompareError(f"{where}: no arcs item with table_ps and ngspice_ps of "
                           f"{', '.join(empty)} at {corner}")
    return found


def signoff_figures(report, corner, where="report.json"):
    """signoff's own kit medians of the corner, {name: percent}; there may be none."""
    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise CompareError(f"{where}: figures is not an object")
    head = f"kit_median_error_{corner}_"
    return {name: _number(value, f"{where}: figure {name}") for name, value in sorted(figures.items())
            if name.startswith(head) and name.endswith("_pct")}


# our own results

@dataclass(frozen=True)
class Unseen:
    """The worst unseen-point record of one table of one arc and side state."""

    cell: str
    pin: str
    output: str
    when: str
    table: str
    slew: float
    load: float
    direct: float
    model: float
    kind: str = nldm.COMBINATIONAL

    @property
    def error(self):
        return self.model / self.direct - 1

    @property
    def arc(self):
        kind = "" if self.kind == nldm.COMBINATIONAL else f" {self.kind}"
        return (f"{self.pin} to {self.output}{kind} ({self.when or 'no side inputs'}) "
                f"{self.table}")


def _load_result(path, what, stage, cell, corner):
    path = Path(path)
    if not path.exists():
        raise CompareError(f"{what} not found: {path}; run `flint-cv {stage} {cell} --corner "
                           f"{corner}` first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CompareError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(data, dict):
        raise CompareError(f"{path}: not a JSON object")
    if "failed" in data:
        raise CompareError(f"{cell}: the {stage} run at {corner} failed, so it has no figures: "
                           f"{data['failed']}")
    return data


def unseen_records(cell, corner, build="build"):
    """The worst unseen-point record of every table of every arc in the cell's NLDM result
    that its Liberty holds: a group left out alone (nldm.left_out_groups) is not."""
    path = nldm.result_path(cell, corner, build)
    data = _load_result(path, "NLDM results", "nldm", cell, corner)
    arcs = data.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        raise CompareError(f"{path}: no NLDM arcs, so {cell} has no unseen-point figures")
    dropped = [id(arc) for arc, _ in nldm.left_out_groups(data)]
    found = []
    for number, arc in enumerate(arcs):
        if id(arc) in dropped:
            continue
        try:
            pin, output, when, unseen = arc["pin"], arc["output"], arc["when"], arc["unseen"]
            kind = arc.get("kind", nldm.COMBINATIONAL)
            # a three-state group holds only the tables its side state produces
            tables = arc.get("tables", list(nldm.TABLES))
            if (kind not in nldm.KINDS or not isinstance(tables, list) or not tables
                    or not set(tables) <= set(nldm.TABLES)
                    or (kind == nldm.COMBINATIONAL and sorted(tables) != sorted(nldm.TABLES))):
                raise CompareError(f"{path}: arc {number} is garbled, kind {kind!r} with tables "
                                   f"{tables!r}")
            for table in tables:
                record = unseen[table]
                where = f"{path}: arc {pin} to {output} ({when or 'no side inputs'}) {table}"
                values = [_number(record[k], f"{where} {k}") for k in ("slew", "load", "direct",
                                                                       "model")]
                if values[2] == 0:
                    raise CompareError(f"{where}: the direct value is zero, so the error is not "
                                       "defined")
                found.append(Unseen(cell, pin, output, when, table, *values, kind))
        except (KeyError, TypeError) as error:
            raise CompareError(f"{path}: arc {number} is garbled, no {error}") from None
    return found


def pincap_summary(cell, corner, build="build"):
    """The cell's pin capacitance result, with a positive Liberty value on every pin."""
    path = pincap.result_path(cell, corner, build)
    data = _load_result(path, "pin capacitance results", "pincap", cell, corner)
    pins = data.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise CompareError(f"{path}: no pins, so {cell} has no pin capacitance figures")
    for pin, values in pins.items():
        try:
            value = _number(values["capacitance"], f"{path}: pin {pin} capacitance")
            if not isinstance(values["states"], list) or not values["states"]:
                raise KeyError("states")
        except (KeyError, TypeError) as error:
            raise CompareError(f"{path}: pin {pin} is garbled, no {error}") from None
        if value <= 0:
            raise CompareError(f"{path}: pin {pin} capacitance {value!r} is not positive")
    return data


# kit Liberty

class KitLiberty:
    """Pin capacitances of the kit's shipped Liberty of one corner, read once."""

    def __init__(self, corner=PINCAP_REFERENCE, path=None):
        self.corner = corner
        self.path = Path(path or kit.liberty(corner))
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CompareError(f"{self.path}: not readable ({error})") from None
        unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)',
                                text)
        scale = {"ff": 1e-15, "pf": 1e-12}.get(unit.group(2).lower()) if unit else None
        if scale is None:
            raise CompareError(f"{self.path}: no capacitive_load_unit in pF or fF")
        self.text, self.scale = text, scale * float(unit.group(1))
        self.cells = {}

    def pin(self, cell, pin):
        """capacitance, rise_capacitance and fall_capacitance in farads; the last two are None
        where the kit gives none (a three-state output)."""
        if cell not in self.cells:
            body = liberty.block(self.text, rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)',
                                 error=CompareError)
            if body is None:
                raise CompareError(f"{self.path}: no cell {cell}")
            self.cells[cell] = body
        group = liberty.block(self.cells[cell], rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)',
                              error=CompareError)
        if group is None:
            raise CompareError(f"{self.path}: cell {cell} has no pin {pin}")
        values = {}
        for key in liberty.CAPACITANCES:
            found = re.search(rf"^\s*{key}\s*:\s*(\S+?)\s*;", group, re.M)
            if found is None:
                values[key] = None
                continue
            try:
                values[key] = float(found.group(1)) * self.scale
            except ValueError:
                raise CompareError(f"{self.path}: {cell} pin {pin} {key} '{found.group(1)}' is "
                                   "not a number") from None
        if values["capacitance"] is None:
            raise CompareError(f"{self.path}: {cell} pin {pin} has no capacitance")
        return values


@dataclass(frozen=True)
class PinRow:
    cell: str
    pin: str
    ours: float
    kit: dict

    @property
    def error(self):
        return self.ours / self.kit["capacitance"] - 1


def against_kit(summary, kit_liberty):
    """The summary with the kit column of every state read from the kit Liberty given."""
    pins = {}
    for pin, values in summary["pins"].items():
        reference = kit_liberty.pin(summary["cell"], pin)
        pins[pin] = {**values, "states": [{**row, "kit": reference} for row in values["states"]]}
    return {**summary, "pins": pins}


def pincap_gate(summaries):
    """The pin capacitance median of pincap.kit_median over the summaries, its pairs, and the
    problem line when it is past the bound."""
    try:
        median, pairs = pincap.kit_median(summaries)
    except pincap.PinCapError as error:
        raise CompareError(f"pin capacitance median: {error}") from None
    problems = []
    if median > pincap.KIT_MEDIAN_BOUND:
        share, bound = pincap.percents(median, pincap.KIT_MEDIAN_BOUND)
        problems.append(f"pin capacitance median {share} from the kit's {PINCAP_REFERENCE} "
                        f"Liberty over {len(pairs)} pins, bound {bound}")
    return median, pairs, problems


def worst_arc(records):
    """The record with the largest |error|; the first one on a tie."""
    if not records:
        raise CompareError("no unseen-point records to pick a worst arc from")
    best = records[0]
    for record in records[1:]:
        if abs(record.error) > abs(best.error):
            best = record
    return best


# one corner

@dataclass
class Comparison:
    corner: str
    cells: list
    entries: list
    others: int
    items: list
    figures: dict
    unseen: list
    pins: list
    # {quantity: (entries, median of |error|)}
    medians: dict
    problems: list
    reference: Path
    report: Path
    kit_liberty: Path
    left_out: list

    @property
    def median(self):
        return self.medians["pin capacitance"][1]


def written_cells(corner, build="build"):
    """The cells of the merged library of a corner, in their order there."""
    try:
        return liberty.cell_names(corner, build)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None


def gather(cells, corner, build="build", signoff=None, kit_liberty=None):
    """Every figure of one corner, read and checked before anything is written.

    A named cell that the written library left out is named as such and not compared; its
    row on the pending list holds its figure.
    """
    kit.corner(corner)
    cells = list(dict.fromkeys(cells))
    if not cells:
        raise CompareError("no cells given")
    written = written_cells(corner, build)
    left_out = [cell for cell in cells if cell not in written]
    cells = [cell for cell in cells if cell in written]
    if not cells:
        raise CompareError(f"none of the cells is in the written library at {corner}")
    folder = Path(signoff or signoff_folder(build))
    reference = reference_path(folder, corner)
    entries, others = read_reference(reference, cells)
    report_path = folder / "report.json"
    report = read_signoff_report(report_path)
    items = arc_items(report, corner, cells, str(report_path))
    figures = signoff_figures(report, corner, str(report_path))
    unseen = [record for cell in cells for record in unseen_records(cell, corner, build)]

    kit_liberty = kit_liberty or KitLiberty()
    summaries = [against_kit(pincap_summary(cell, corner, build), kit_liberty) for cell in cells]
    median, pairs, problems = pincap_gate(summaries)
    pins = [PinRow(summary["cell"], pin, values["capacitance"], values["states"][0]["kit"])
            for summary in summaries for pin, values in summary["pins"].items()]
    medians = {}
    for quantity in ("delay", "slew"):
        errors = [e.error for e in entries if e.quantity == quantity]
        medians[quantity] = (len(errors), median_error(errors, quantity))
    medians["delay and slew"] = (len(entries), median_error([e.error for e in entries],
                                                            "delay and slew"))
    medians["pin capacitance"] = (len(pairs), median)
    return Comparison(corner, cells, entries, others, items, figures, unseen, pins, medians,
                      problems, reference, report_path, kit_liberty.path, left_out)


# figures

def _histogram(panel, series, xlabel):
    """Stacked histograms of errors in percent, with the errors past DISPLAY_LIMIT in the end
    bins and counted in the legend."""
    inside = [e for _, errors in series for e in errors if abs(e) <= DISPLAY_LIMIT]
    every = [e for _, errors in series for e in errors]
    low = min(inside) if inside else -DISPLAY_LIMIT
    high = max(inside) if inside else DISPLAY_LIMIT
    if high - low < 1e-4:
        low, high = low - 5e-5, high + 5e-5
    values, labels = [], []
    for label, errors in series:
        if not errors:
            continue
        label += f" ({len(errors)})"
        outside = sum(abs(e) > DISPLAY_LIMIT for e in errors)
        if outside:
            label += f", {outside} past {DISPLAY_LIMIT:.0%} in the end bins"
        values.append(100 * np.clip(np.asarray(errors, float), low, high))
        labels.append(label)
    panel.hist(values, bins=BINS, range=(100 * low, 100 * high), stacked=True, label=labels)
    panel.axvline(0, color="black", linewidth=0.6)
    panel.set_xlabel(xlabel)
    panel.set_ylabel("entries")
    panel.yaxis.set_major_locator(MaxNLocator(integer=True))
    panel.grid(True, alpha=0.3)
    panel.legend(fontsize=7)
    return len(every)


def _figure(title, stamp, panels=1):
    figure = Figure(figsize=(6 * panels, 4.6), layout="constrained")
    # room at the foot for the stamp, which the layout does not place
    figure.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, panels)
    figure.suptitle(title)
    figure.text(0.01, 0.005, stamp, fontsize=7, ha="left", va="bottom")
    return figure, ([axes] if panels == 1 else list(axes))


def kit_tables_figure(comparison, stamp):
    figure, panels = _figure(f"Delay and slew against the kit's tables, {comparison.corner}", stamp, 2)
    medians = comparison.medians
    for panel, quantity in zip(panels, ("delay", "slew")):
        series = [(_short(cell), [e.error for e in comparison.entries
                                  if e.cell == cell and e.quantity == quantity])
                  for cell in comparison.cells]
        _histogram(panel, series, "own / kit - 1 (%)")
        count, median = medians[quantity]
        panel.set_title(f"{quantity}: {count} entries, median |error| {median:.2%}")
    return figure


def pincap_figure(comparison, stamp):
    figure, (panel,) = _figure(f"Pin capacitance at {comparison.corner} against the kit's "
                               f"{PINCAP_REFERENCE} Liberty", stamp)
    series = [(_short(cell), [p.error for p in comparison.pins if p.cell == cell])
              for cell in comparison.cells]
    _histogram(panel, series, "own / kit - 1 (%)")
    share, bound = pincap.percents(comparison.median, pincap.KIT_MEDIAN_BOUND)
    panel.set_title(f"{len(comparison.pins)} pins, median |error| {share} (bound {bound})")
    return figure


def unseen_figure(comparison, stamp):
    figure, (panel,) = _figure(f"Tables against direct runs, {comparison.corner}", stamp)
    series = [("signoff, between grid points", [i.error for i in comparison.items if i.between]),
              ("signoff, at a grid point", [i.error for i in comparison.items if not i.between]),
              ("own worst unseen-point records", [u.error for u in comparison.unseen])]
    count = _histogram(panel, series, "table / ngspice - 1 (%)")
    panel.set_title(f"{count} entries; signoff's against the greatest of its ngspice runs")
    return figure


FIGURES = (("kit_tables", kit_tables_figure), ("pincap", pincap_figure), ("unseen", unseen_figure))


def figure_paths(corner, folder):
    return {name: Path(folder) / f"compare_{corner}_{name}.png" for name, _ in FIGURES}


# report

def _percent(value):
    return f"{100 * value:+.2f}%"


def _ff(value):
    return "-" if value is None else f"{value * 1e15:.3f}"


def report_text(comparison, command, made_at, figures):
    c = comparison
    corner = kit.corner(c.corner)
    medians = c.medians
    share, bound = pincap.percents(c.median, pincap.KIT_MEDIAN_BOUND)
    lines = [f"# Comparison with the kit at {c.corner}", "",
             f"The cells {', '.join(_short(cell) for cell in c.cells)} at {corner.process}, "
             f"{corner.vdd:.2f} V and {corner.temp:g} C are compared with the kit and with direct "
             "runs. The error of an entry is ours over the reference less one, and the kit median "
             "of a quantity is the median of |error| over its entries. Delay and slew are taken "
             "from signoff's reference table, which holds our tables and the kit's at the kit's "
             "index points. The pin capacitance of every corner is compared with the kit's "
             f"shipped {PINCAP_REFERENCE} Liberty, as the specification states, and the value of "
             "a pin is its Liberty capacitance from our pin capacitance result.", ""]
    if c.left_out:
        lines += [f"Left out of the written library at {c.corner}, and so not compared here: "
                  f"{', '.join(_short(cell) for cell in c.left_out)}. The pending list holds "
                  "the figure each one misses.", ""]
    lines += ["## Kit median", "",
             "| quantity | entries | median of the absolute error | signoff's figure |",
             "|---|---|---|---|"]
    for quantity, (count, median) in medians.items():
        theirs = "-"
        if quantity == "delay and slew" and c.figures:
            theirs = ", ".join(f"{value:.2f}% ({name})" for name, value in c.figures.items())
        unit = "pins" if quantity == "pin capacitance" else ""
        lines.append(f"| {quantity} | {count}{' ' + unit if unit else ''} | {median:.2%} | {theirs} |")
    lines += ["", "Our medians and signoff's figure are computed by each on its own, ours from the "
              "rows of signoff's reference table, which rounds its values."]
    if c.others:
        lines.append(f"The table's {c.others} rows of other cells are left out here.")
    if not c.figures:
        lines.append(f"signoff's report gives no kit median at {c.corner}.")
    verdict = "missed" if c.problems else "met"
    lines += ["", f"The pin capacitance median is {share} over {len(c.pins)} pins, against a "
              f"bound of {bound}, so the gate is {verdict}.", "",
              f"## Pin capacitance against the {PINCAP_REFERENCE} Liberty", "",
              "Capacitances are in fF. The kit gives a three-state output no rise or fall value.",
              "", "| cell | pin | ours | kit | kit rise | kit fall | error |",
              "|---|---|---|---|---|---|---|"]
    for row in c.pins:
        lines.append(f"| {_short(row.cell)} | {row.pin} | {_ff(row.ours)} "
                     f"| {_ff(row.kit['capacitance'])} | {_ff(row.kit['rise_capacitance'])} "
                     f"| {_ff(row.kit['fall_capacitance'])} | {_percent(row.error)} |")

    lines += ["", "## Tables against direct runs", "",
              "Our own NLDM results keep, for every table of every arc and side state, the "
              "unseen point where interpolation misses its direct run by the most against the "
              "gate, and the worst arc of a cell is the record with the largest |error|. "
              "signoff's arc items give the table value and its own ngspice runs, at a grid point "
              "or between grid points, and name no side state. Their ngspice_ps holds the least "
              "and the greatest of those runs, which differ even on an arc with one side state "
              "(nor3_1 A to Y). The report does not say what tells the runs apart. We take the "
              "greatest, the slower run, which is the conservative end for a late arrival, for "
              "slews as for delays.", "",
              "| cell | worst arc | error | model (ps) | direct (ps) | slew (ps) | load (fF) "
              "| largest signoff item | error |",
              "|---|---|---|---|---|---|---|---|---|"]
    for cell in c.cells:
        record = worst_arc([u for u in c.unseen if u.cell == cell])
        item = max((i for i in c.items if i.cell == cell), key=lambda i: abs(i.error))
        lines.append(f"| {_short(cell)} | {record.arc} | {_percent(record.error)} "
                     f"| {record.model * 1e3:.2f} | {record.direct * 1e3:.2f} "
                     f"| {record.slew * 1e3:.4g} | {record.load * 1e3:.4g} "
                     f"| {_item_name(item)} | {_percent(item.error)} |")
    spread = [i for i in c.items if i.spread]
    if spread:
        lines += ["", "Items whose ngspice runs differ, with the error against each end:", "",
                  "| item | table (ps) | ngspice (ps) | error against the least | against the "
                  "greatest |", "|---|---|---|---|---|"]
        for i in spread:
            lines.append(f"| {_item_name(i)} | {i.table_ps:.2f} | {min(i.ngspice_ps):.2f} to "
                         f"{max(i.ngspice_ps):.2f} | {_percent(i.table_ps / min(i.ngspice_ps) - 1)} "
                         f"| {_percent(i.error)} |")

    lines += ["", "## Figures", ""]
    lines += [f"- {path.name}" for path in figures.values()]
    lines += ["", f"Read from {c.reference.name} and {c.report.name} of signoff, and from "
              f"{c.kit_liberty.name} of the kit.", "",
              f"Made by `{command}` at commit {made_at}.", ""]
    return "\n".join(lines)


def _item_name(item):
    kind = "delay" if QUANTITY[item.table] == "delay" else "slew"
    edge = "rise" if "rise" in item.table else "fall"
    place = ", between" if item.between else ""
    return f"{_short(item.cell)} {kind} {item.pin}-{item.output} {edge}{place}"


def run(cells, corners, build="build", reports=None, signoff=None, command=None,
        corner_cells=None):
    """The comparison report and figures of every corner; returns the gate's problems.

    `corner_cells` maps further corners to the cells written there. Every corner's inputs are
    read and checked first, so a missing or garbled input writes nothing. The report goes to
    build/reports unless another folder is named, and the figures always go to build/reports.
    """
    try:
        cells_at = jobs.libraries(cells, corners, corner_cells)
    except jobs.JobError as error:
        raise CompareError(str(error)) from None
    if not cells_at:
        raise CompareError("no corners given")
    kit_liberty = KitLiberty()
    comparisons = [gather(named, corner, build, signoff, kit_liberty)
                   for corner, named in cells_at.items()]
    command = command or shlex.join([Path(sys.argv[0]).name] + sys.argv[1:])
    made_at = project.commit(build)
    stamp = f"{command} at commit {made_at}"

    figures_folder = Path(build) / "reports"
    report_folder = Path(reports or figures_folder)
    figures_folder.mkdir(parents=True, exist_ok=True)
    report_folder.mkdir(parents=True, exist_ok=True)
    made = []
    for comparison in comparisons:
        paths = figure_paths(comparison.corner, figures_folder)
        drawn = {name: draw(comparison, stamp) for name, draw in FIGURES}
        made.append((comparison, paths, drawn, report_text(comparison, command, made_at, paths)))

    problems = []
    for comparison, paths, drawn, text in made:
        for name, figure in drawn.items():
            figure.savefig(paths[name], dpi=110)
            print(f"  {paths[name]}")
        path = report_folder / f"compare_{comparison.corner}.md"
        path.write_text(text)
        print(f"  {path}")
        for quantity, (count, median) in comparison.medians.items():
            print(f"  {comparison.corner} {quantity}: median |error| {median:.2%} over {count}")
        problems += [f"{comparison.corner}: {line}" for line in comparison.problems]
    for line in problems:
        print(f"  {line}")
    return problems
