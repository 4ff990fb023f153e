"""Liberty files from the logic, pin capacitance and NLDM results of one corner.

One file is written per cell, each with its own header, and a merged library per corner.
Cells keep the kit's names and pg_pins, take `area` from the LEF outline, their input
capacitances (and a three-state output's, with its driver off) from the predicted swing
capacitance and their timing from the direct transient tables. The kit's Liberty is read
only for its header thresholds and default_max_transition, which also limits every pin. A
result whose input files are missing or have changed since it was made is refused.
"""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, logic, nldm, provenance

LIBRARY_PREFIX = "flint_cv"
TEMPLATE = "flint_delay"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
COMBINATIONAL = "combinational"
TIMING_TYPES = (COMBINATIONAL,) + logic.THREE_STATE_KINDS
PG_TYPES = {
    "VPWR": ("primary_power", "VPB"),
    "VGND": ("primary_ground", "VNB"),
    "VPB": ("nwell", None),
    "VNB": ("pwell", None),
}


class LibertyError(RuntimeError):
    pass


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


@dataclass
class Timing:
    related_pin: str
    sense: str
    when: str
    tables: dict
    kind: str = COMBINATIONAL


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    function: str = None
    three_state: str = None
    max_capacitance: float = None
    timing: list = field(default_factory=list)


@dataclass
class CellModel:
    name: str
    area: float
    pg_pins: list
    pins: list
    comments: list = field(default_factory=list)


def library_name(corner):
    return f"{LIBRARY_PREFIX}__{corner}"


def _number(x):
    return f"{x:.10f}".rstrip("0").rstrip(".") if abs(x) >= 1e-3 or x == 0 else f"{x:.6e}"


def _row(values):
    return ", ".join(_number(v) for v in values)


def max_transition(thresholds):
    try:
        return float(thresholds["default_max_transition"])
    except (KeyError, TypeError, ValueError):
        raise LibertyError("thresholds lack default_max_transition") from None


def table_size(table):
    """The (index_1, index_2) counts of a two-index table."""
    if table.index_1 is None or table.index_2 is None:
        raise LibertyError("a table with one index is not written")
    return len(table.index_1), len(table.index_2)


def template_name(table):
    """The lu_table_template that a table of this size names: one per pair of index counts,
    because ABC's Liberty reader asserts that a table has as many index points as its template."""
    return "{}_{}x{}".format(TEMPLATE, *table_size(table))


def template_sizes(cells):
    """The sorted (index_1, index_2) counts of every table of the cells that is not a scalar."""
    return sorted({table_size(t) for cell in cells for pin in cell.pins for timing in pin.timing
                   for t in timing.tables.values()
                   if t.index_1 is not None or t.index_2 is not None})


def _templates(sizes):
    out = []
    for n1, n2 in sizes:
        out += [f'  lu_table_template ("{TEMPLATE}_{n1}x{n2}") {{',
                '    variable_1 : "input_net_transition";',
                '    variable_2 : "total_output_net_capacitance";',
                # the tables give their own index values; the template's only set the counts
                f'    index_1 ("{_row(range(1, n1 + 1))}");',
                f'    index_2 ("{_row(range(1, n2 + 1))}");',
                "  }"]
    return out


def header(corner, thresholds, sizes=()):
    """The library header, with one lu_table_template for each (index_1, index_2) count."""
    c = kit.corner(corner)
    name = library_name(corner)
    out = [
        f'library ("{name}") {{',
        "  /* Written by flint-cv (flintcv/liberty.py) from its own ngspice runs; do not edit. */",
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1, "pf");',
        "  nom_process : 1;",
        f"  nom_voltage : {_number(c.vdd)};",
        f"  nom_temperature : {_number(c.temp)};",
        f'  operating_conditions ("{corner}") {{',
        "    process : 1;",
        f"    voltage : {_number(c.vdd)};",
        f"    temperature : {_number(c.temp)};",
        '    tree_type : "balanced_tree";',
        "  }",
        f'  default_operating_conditions : "{corner}";',
        '  voltage_map ("VPWR", %s);' % _number(c.vdd),
        '  voltage_map ("VGND", 0);',
        '  voltage_map ("VPB", %s);' % _number(c.vdd),
        '  voltage_map ("VNB", 0);',
    ]
    for key in sorted(thresholds):
        out.append(f"  {key} : {_number(thresholds[key])};")
    return out + _templates(sizes)


def _table(kind, table):
    if table.index_1 is None and table.index_2 is None:
        return [f'      {kind} ("scalar") {{', f'        values ("{_row(table.values[0])}");',
                "      }"]
    rows = [f'"{_row(r)}"' for r in table.values]
    out = [f'      {kind} ("{template_name(table)}") {{',
           f'        index_1 ("{_row(table.index_1)}");',
           f'        index_2 ("{_row(table.index_2)}");',
           "        values (" + ", \\\n                ".join(rows) + ");",
           "      }"]
    return out


def _capacitances(pin):
    return [f"      capacitance : {_number(pin.capacitance)};",
            f"      rise_capacitance : {_number(pin.rise_capacitance)};",
            f"      fall_capacitance : {_number(pin.fall_capacitance)};"]


def cell_text(cell, limit):
    out = [f'  cell ("{cell.name}") {{', f"    area : {_number(cell.area)};"]
    out += [f"    /* {line} */" for line in cell.comments]
    for pg in cell.pg_pins:
        pg_type, bias = PG_TYPES[pg]
        out += [f'    pg_pin ("{pg}") {{', f'      pg_type : "{pg_type}";', f'      voltage_name : "{pg}";']
        if bias:
            out.append(f'      related_bias_pin : "{bias}";')
        else:
            out.append('      physical_connection : "device_layer";')
        out.append("    }")
    for pin in cell.pins:
        out += [f'    pin ("{pin.name}") {{', f'      direction : "{pin.direction}";',
                '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        if pin.direction == "input":
            out += _capacitances(pin) + [f"      max_transition : {_number(limit)};"]
        else:
            if pin.capacitance is not None:
                out += _capacitances(pin)
            out.append(f'      function : "{pin.function}";')
            if pin.three_state:
                out.append(f'      three_state : "{pin.three_state}";')
            if pin.max_capacitance is not None:
                out.append(f"      max_capacitance : {_number(pin.max_capacitance)};")
            out.append(f"      max_transition : {_number(limit)};")
            out.append('      power_down_function : "(!VPWR + VGND)";')
        for timing in pin.timing:
            if timing.kind not in TIMING_TYPES:
                raise LibertyError(f"{cell.name} pin {pin.name}: timing_type '{timing.kind}' is "
                                   "not written")
            out += ["      timing () {", f'        related_pin : "{timing.related_pin}";',
                    f'        timing_sense : "{timing.sense}";',
                    f'        timing_type : "{timing.kind}";']
            if timing.when:
                out += [f'        when : "{timing.when}";', f'        sdf_cond : "{timing.when}";']
            for kind in TABLES:
                if kind in timing.tables:
                    out += ["  " + line for line in _table(kind, timing.tables[kind])]
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


def library_text(corner, thresholds, cells):
    limit = max_transition(thresholds)
    out = header(corner, thresholds, template_sizes(cells))
    for cell in cells:
        out += cell_text(cell, limit)
    out.append("}")
    return "\n".join(out) + "\n"


# inputs

def _read_json(path, what):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{what} not found: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not readable JSON ({error})") from None


def _fresh(result, path, cell_name):
    """Refuse a result whose recorded input files are missing or have changed."""
    recorded = result.get("inputs") if isinstance(result, dict) else None
    try:
        provenance.check(recorded, f"{cell_name}: {path}")
    except provenance.StaleError as error:
        raise LibertyError(str(error)) from None


def cell_model(cell_name, corner, build="build"):
    """Gather one cell's views into a CellModel; a missing, garbled or stale input raises."""
    from . import netlist

    caps_path = Path(build) / "pincap" / corner / f"{cell_name}.json"
    timing_path = Path(build) / "nldm" / corner / f"{cell_name}.json"
    caps = _read_json(caps_path, "pin capacitance")
    timing = _read_json(timing_path, "NLDM tables")
    _fresh(caps, caps_path, cell_name)
    _fresh(timing, timing_path, cell_name)

    cell = netlist.load_cell(cell_name, build)
    logic_result = logic.load(cell_name, build)
    pins = []
    for name in cell.inputs:
        picofarads = _pin_capacitance(caps, cell_name, name)
        pins.append(Pin(name, "input", picofarads, picofarads, picofarads))
    comments = []
    left_out = nldm.left_out_groups(timing)
    dropped = [id(arc) for arc, _ in left_out]
    for name in cell.outputs:
        arcs = [a for a in timing["arcs"] if a["output"] == name and id(a) not in dropped]
        if not arcs:
            raise LibertyError(f"{cell_name}: no NLDM arcs for output {name}")
        pin = Pin(name, "output", function=logic_result.function[name],
                  max_capacitance=timing["max_capacitance"][name])
        unknown = sorted({a.get("kind", COMBINATIONAL) for a in arcs} - set(TIMING_TYPES))
        if unknown:
            raise LibertyError(f"{cell_name}: output {name} has arcs of kind {', '.join(unknown)}, "
                               "which are not written")
        condition = logic_result.three_state.get(name)
        if condition:
            kinds = {a.get("kind", COMBINATIONAL) for a in arcs}
            absent = [kind for kind in logic.THREE_STATE_KINDS if kind not in kinds]
            if absent:
                raise LibertyError(f"{cell_name}: three-state output {name} has no "
                                   f"{' or '.join(absent)} arc in its NLDM result")
            pin.three_state = condition
            comments.append(_disable_comment(cell_name, name, arcs))
            comments.append(_off_capacitance_comment(name, _pin_capacitance(caps, cell_name,
                                                                            name)))
            comments += [_left_out_comment(arc, lines) for arc, lines in left_out
                         if arc["output"] == name]
        for related in cell.inputs:
            for kind in TIMING_TYPES:
                group = [a for a in arcs if a["pin"] == related and a.get("kind", COMBINATIONAL) == kind]
                for arc in group:
                    tables = {k: Table(arc["index_1"], arc["index_2"], arc[k])
                              for k in _arc_tables(cell_name, arc)}
                    if kind == logic.DISABLE:
                        tables.update(_disable_transitions(cell_name, arc, tables))
                    # the side state it was measured at, an arc's only state as well
                    pin.timing.append(Timing(related, arc["sense"], arc["when"], tables, kind))
        pins.append(pin)
    pg_pins = [p for p in cell.ports if p in PG_TYPES]
    return CellModel(cell_name, kit.lef_area(cell_name), pg_pins, pins, comments)


def _pin_capacitance(caps, cell_name, name):
    """A pin's Liberty capacitance in pF from the pin capacitance result."""
    try:
        farads = caps["pins"][name]["liberty"]
    except (KeyError, TypeError):
        raise LibertyError(f"{cell_name}: no pin capacitance for {name}") from None
    if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not farads > 0:
        raise LibertyError(f"{cell_name}: pin capacitance of {name} is {farads!r}, not a positive "
                           "number")
    return farads * 1e12


def _arc_tables(cell_name, arc):
    names = arc.get("tables", list(TABLES))
    if (not isinstance(names, list) or not names or any(n not in TABLES for n in names)
            or len(set(names)) != len(names)):
        raise LibertyError(f"{cell_name}: arc {arc.get('pin')} to {arc.get('output')} names "
                           f"tables {names!r}")
    return names


# The cell drives no edge once it is disabled, so a disable group's transition is a scalar
# zero and not a measurement: the output then moves at the rate of the bench's pull, and
# OpenSTA takes the largest transition over all the arcs into a pin as its slew.
DISABLE_TRANSITION = Table(None, None, [[0.0]])


def _disable_transitions(cell_name, arc, tables):
    """The scalar transition of each delay edge of a disable group."""
    found = {}
    for name in tables:
        if not name.startswith("cell_"):
            raise LibertyError(f"{cell_name}: disable arc {arc.get('pin')} to {arc.get('output')} "
                               f"holds {name}; a disable arc holds only its delay")
        found[f"{name.removeprefix('cell_')}_transition"] = DISABLE_TRANSITION
    return found


def _disable_comment(cell_name, output, arcs):
    """The comment that states how the disable delays of an output were measured."""
    settings = {(a.get("pull_ohms"), a.get("departure_share")) for a in arcs
                if a.get("kind") == logic.DISABLE}
    if len(settings) != 1:
        raise LibertyError(f"{cell_name}: the disable arcs of {output} do not state one pull and "
                           f"one departure share ({sorted(settings, key=repr)})")
    ohms, share = settings.pop()
    for name, value in (("pull_ohms", ohms), ("departure_share", share)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LibertyError(f"{cell_name}: the disable arcs of {output} give {name} {value!r}")
    return (f"three_state_disable of {output}: delay from the related pin's input threshold to "
            f"{output} leaving its driven rail by {100 * share:g}% of VDD, with {output} pulled "
            f"through {ohms / 1e3:g} kohm to the opposite rail; its rise_transition and "
            "fall_transition are a scalar zero, Liberty's convention for an output that goes to "
            "high impedance and drives no edge, as in the kit's library, and not a measurement")


def _off_capacitance_comment(output, picofarads):
    """The comment that gives a three-state output's capacitance with its driver off, which
    is measured but not written as the pin's capacitance.

    OpenSTA adds the capacitance of every pin on a net to its load, the three-state driver's
    own pin included, while the tables of that driver already hold its drain capacitance. With
    the value written, the chain's TE_B paths came out 25% slower than ngspice.
    """
    return (f"{output} with its driver off holds {picofarads * 1e3:.4g} fF (pin capacitance "
            "stage). It is not written as the pin's capacitance, because OpenSTA adds a "
            f"three-state pin's capacitance to the load of its own net, and the tables of "
            f"{output} already hold it")


def _left_out_comment(arc, lines):
    """The comment that names a timing group left out of the cell, with its worst miss."""
    return (f"{arc['kind']} of {arc['output']} from {arc['pin']} when {arc['when']} is left out: "
            f"no single table holds within the gate against both the enable run after a short "
            f"disable and the run from the settled disabled state ({lines[0]})")


def cell_path(cell_name, corner, build="build"):
    return Path(build) / "lib" / corner / f"{cell_name}.lib"


def merged_path(corner, build="build"):
    return Path(build) / "lib" / f"{library_name(corner)}.lib"


def cell_names(corner, build="build"):
    """The cells of the merged library of a corner, in their order there."""
    path = merged_path(corner, build)
    if not path.exists():
        raise LibertyError(f"no written library at {corner}: {path}")
    found = re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', path.read_text(), re.M)
    if not found:
        raise LibertyError(f"{path}: holds no cell")
    return found


def write_cells(cells, corner, build="build"):
    """Write build/lib/CORNER/CELL.lib for each cell and return {cell: path or LibertyError}.

    A cell whose views are missing, garbled or stale gets its error in place of a path, and
    the others are written.
    """
    thresholds = kit.thresholds(corner)
    written = {}
    for cell in cells:
        try:
            model = cell_model(cell, corner, build)
        except LibertyError as error:
            written[cell] = error
            continue
        path = cell_path(cell, corner, build)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library_text(corner, thresholds, [model]))
        written[cell] = path
    return written


def write_merged(cells, corner, build="build"):
    """Write the merged library of exactly these cells, in the order of their names, so that
    the file does not depend on the order in which the cells were named."""
    if not cells:
        raise LibertyError(f"no cell to write at {corner}")
    thresholds = kit.thresholds(corner)
    models = [cell_model(c, corner, build) for c in sorted(set(cells))]
    merged = merged_path(corner, build)
    merged.parent.mkdir(parents=True, exist_ok=True)
    merged.write_text(library_text(corner, thresholds, models))
    return merged


def write(cells, corner, build="build"):
    """Write each cell's file and the merged library of exactly these cells; any error raises.

    Per-cell files of other cells, built before, stay in the folder but are not merged;
    `not_merged` names them so the caller can say so.
    """
    if not cells:
        raise LibertyError(f"no cell to write at {corner}")
    written = write_cells(cells, corner, build)
    for result in written.values():
        if isinstance(result, LibertyError):
            raise result
    return list(written.values()) + [write_merged(cells, corner, build)]


def not_merged(cells, corner, build="build"):
    """Cells with a per-cell file at the corner that are not among `cells`."""
    folder = Path(build) / "lib" / corner
    return sorted(p.stem for p in folder.glob("*.lib") if p.stem not in set(cells))


def remove(cell, corner, build="build"):
    """Delete a left-out cell's per-cell file, so no older copy of it stays beside the others."""
    path = cell_path(cell, corner, build)
    path.unlink(missing_ok=True)
    return path


# reading back

def block(text, head, start=0, error=None):
    """The text between the braces of the first group `head {` at or after start, or None."""
    m = re.compile(head + r"\s*\{").search(text, start)
    if not m:
        return None
    depth = 0
    for i in range(m.end() - 1, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[m.end():i]
    raise (error or LibertyError)(f"group '{head}' has no closing brace")


CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


def pin_capacitance(path, cell_name, pins=None, error=None):
    """capacitance, rise_capacitance and fall_capacitance in farads, by pin.

    With `pins`, each named pin must be there with all three. Without, every pin that has a
    `capacitance` is read, and each must have all three. A missing group, attribute or unit,
    or a value that is not a number, raises `error` (LibertyError unless given).
    """
    error = error or LibertyError
    path = Path(path)
    if not path.exists():
        raise error(f"Liberty file not found: {path}")
    text = path.read_text()
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if not unit:
        raise error(f"{path}: no capacitive_load_unit")
    scale = {"ff": 1e-15, "pf": 1e-12}.get(unit.group(2).lower())
    if scale is None:
        raise error(f"{path}: unknown capacitance unit '{unit.group(2)}'")
    scale *= float(unit.group(1))
    body = block(text, rf'cell\s*\(\s*"?{re.escape(cell_name)}"?\s*\)', error=error)
    if body is None:
        raise error(f"{path}: no cell {cell_name}")
    if pins is None:
        pins = [m.group(1) for m in re.finditer(r'\bpin\s*\(\s*"?([^")\s]+)"?\s*\)', body)]
        pins = [p for p in pins
                if re.search(r"^\s*capacitance\s*:", block(body, rf'\bpin\s*\(\s*"?{re.escape(p)}"?\s*\)',
                                                          error=error) or "", re.M)]
    found = {}
    for pin in pins:
        group = block(body, rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)', error=error)
        if group is None:
            raise error(f"{path}: cell {cell_name} has no pin {pin}")
        values = {}
        for key in CAPACITANCES:
            m = re.search(rf"^\s*{key}\s*:\s*(\S+?)\s*;", group, re.M)
            if not m:
                raise error(f"{path}: {cell_name} pin {pin} has no {key}")
            try:
                values[key] = float(m.group(1)) * scale
            except ValueError:
                raise error(f"{path}: {cell_name} pin {pin} {key} '{m.group(1)}' "
                            "is not a number") from None
        found[pin] = values
    return found


def read_pin_capacitance(path, cell_name):
    """Every pin of one cell in a written Liberty file that has a capacitance, in farads."""
    found = pin_capacitance(path, cell_name)
    if not found:
        raise LibertyError(f"{path}: cell {cell_name} gives no pin a capacitance")
    return found
