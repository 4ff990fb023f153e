"""Truth tables from operating points, and the Liberty function, senses and side states.

Each input vector gets two operating points, with the output pulled through 1 Mohm to
ground and then to VDD. A driven output stays within 10% of one rail in both; an output
that follows the pull is floating (both networks off). Nothing about a cell's function is
typed in: the function, three-state condition, timing senses and the side states that
sensitise each arc all come from the table.
"""

import itertools
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import kit, netlist, spice

PULL_OHMS = 1e6
RAIL_SHARE = 0.1
LEVELS = ("0", "1", "Z")
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
THREE_STATE_KINDS = (ENABLE, DISABLE)


class LogicError(RuntimeError):
    pass


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    side_states: list = field(default_factory=list)
    kind: str = "combinational"


@dataclass
class CellLogic:
    cell: str
    inputs: list
    outputs: list
    table: dict
    function: dict
    three_state: dict
    arcs: list

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        data["arcs"] = [Arc(**a) for a in data["arcs"]]
        return cls(**data)


def bench(cell, corner, netlist_file):
    """An operating-point bench: rails, one DC source a pin, and a pull on each output."""
    c = kit.corner(corner)
    lines = [f"* logic bench for {cell.name} at {corner}",
             f".lib {kit.models_lib()} {c.process}",
             f".include {Path(netlist_file).resolve()}",
             f"vvpwr vpwr 0 {c.vdd}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {c.vdd}", "vvnb vnb 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    for out in cell.outputs:
        lines.append(f"rpull{out.lower()} {out.lower()} pull{out.lower()} {PULL_OHMS:g}")
        lines.append(f"vpull{out.lower()} pull{out.lower()} 0 0")
    lines.append(f"xdut {' '.join(p.lower() for p in cell.ports)} {cell.name}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def vector_key(inputs, values):
    return "".join(str(values[p]) for p in inputs)


def classify(low, high, vdd):
    """The output level from the two pulled operating points: '0', '1' or 'Z'."""
    limit = RAIL_SHARE * vdd
    if low < limit and high < limit:
        return "0"
    if low > vdd - limit and high > vdd - limit:
        return "1"
    if low < limit and high > vdd - limit:
        return "Z"
    raise LogicError(f"output neither driven nor floating: {low:.3f} V pulled low, "
                     f"{high:.3f} V pulled high")


def truth_table(session, cell, corner, netlist_file):
    c = kit.corner(corner)
    circuit = session.load(*deck_of(cell, corner, netlist_file))
    circuit.set(temp=c.temp)
    table = {}
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, bits))
        sources = {f"v{p.lower()}": c.vdd * v for p, v in values.items()}
        levels = {}
        for pull in (0.0, c.vdd):
            sources.update({f"vpull{o.lower()}": pull for o in cell.outputs})
            circuit.set(sources=sources)
            result = circuit.run("op", [o.lower() for o in cell.outputs])
            for o in cell.outputs:
                levels.setdefault(o, []).append(float(result[o.lower()][0]))
        table[vector_key(cell.inputs, values)] = {
            o: classify(levels[o][0], levels[o][1], c.vdd) for o in cell.outputs}
    return table


# Boolean forms

def _minterms(inputs, table, output, value):
    return [key for key, outs in table.items() if outs[output] == value]


def _combine(a, b):
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
        return a[:diff[0]] + "-" + a[diff[0] + 1:]
    return None


def _covers(implicant, minterm):
    return all(i == "-" or i == m for i, m in zip(implicant, minterm))


def sum_of_products(inputs, ones, dont_care=()):
    """A minimal cover by Quine-McCluskey, written in Liberty syntax."""
    if not ones:
        return "0"
    terms = set(ones) | set(dont_care)
    primes = set()
    while terms:
        merged = set()
        used = set()
        for a, b in itertools.combinations(sorted(terms), 2):
            c = _combine(a, b)
            if c:
                merged.add(c)
                used.update((a, b))
        primes |= terms - used
        terms = merged
    primes = sorted(primes, key=lambda p: (-p.count("-"), p))
    remaining = set(ones)
    chosen = []
    for p in primes:
        if remaining & {m for m in ones if _covers(p, m)}:
            essential = [m for m in remaining if [q for q in primes if _covers(q, m)] == [p]]
            if essential:
                chosen.append(p)
                remaining -= {m for m in ones if _covers(p, m)}
    while remaining:
        best = max(primes, key=lambda p: (len({m for m in remaining if _covers(p, m)}), p.count("-")))
        chosen.append(best)
        remaining -= {m for m in ones if _covers(best, m)}
    if any(set(p) == {"-"} for p in chosen):
        return "1"
    products = []
    for p in sorted(chosen):
        literals = [name if bit == "1" else f"!{name}" for name, bit in zip(inputs, p) if bit != "-"]
        products.append("&".join(literals))
    if len(products) == 1:
        return f"({products[0]})"
    return " | ".join(f"({p})" for p in products)


def evaluate(expression, values):
    """Evaluate a Liberty expression of the form written here, for tests and checks."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(text, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()}))


def check_table(inputs, outputs, table):
    """Refuse a truth table that lacks a vector or an output, or holds a level other than 0, 1, Z."""
    if not isinstance(table, dict):
        raise LogicError(f"truth table is not a table of vectors: {table!r}")
    keys = [vector_key(inputs, dict(zip(inputs, bits)))
            for bits in itertools.product((0, 1), repeat=len(inputs))]
    for key in keys:
        row = table.get(key)
        if not isinstance(row, dict):
            raise LogicError(f"truth table has no row {key} (inputs {', '.join(inputs)})")
        for o in outputs:
            if row.get(o) not in LEVELS:
                raise LogicError(f"truth table row {key} gives output {o} {row.get(o)!r}, "
                                 f"not one of {', '.join(LEVELS)}")
    extra = sorted(set(table) - set(keys))
    if extra:
        raise LogicError(f"truth table has rows {', '.join(extra)} that are not input vectors")


def three_state_edge(inputs, table, pin, output, side_state):
    """(the input edge that enables the output, the level it is driven to) at one side state.

    The pin must move the output between a driven level and Z at this side state."""
    try:
        low, high = (table[vector_key(inputs, {**side_state, pin: level})][output]
                     for level in (0, 1))
    except KeyError as error:
        raise LogicError(f"truth table has no row {error} for {pin} with {side_state}") from None
    if low == "Z" and high in ("0", "1"):
        return "rise", high
    if high == "Z" and low in ("0", "1"):
        return "fall", low
    raise LogicError(f"{pin} at {side_state} does not move {output} between a driven level and Z "
                     f"({low} and {high})")


def three_state_sense(kind, enable_edge):
    """The timing sense of a three-state arc: the sense of the pin edge that makes the event."""
    if kind not in THREE_STATE_KINDS or enable_edge not in ("rise", "fall"):
        raise LogicError(f"no three-state arc of kind {kind!r} with enable edge {enable_edge!r}")
    rising = (enable_edge == "rise") == (kind == ENABLE)
    return "positive_unate" if rising else "negative_unate"


def _sense(senses):
    if len(set(senses)) == 1:
        return senses[0]
    return "non_unate"


def derive(cell, table):
    inputs = cell.inputs
    check_table(inputs, cell.outputs, table)
    function = {}
    three_state = {}
    for o in cell.outputs:
        floating = _minterms(inputs, table, o, "Z")
        function[o] = sum_of_products(inputs, _minterms(inputs, table, o, "1"), floating)
        if floating:
            three_state[o] = sum_of_products(inputs, floating)
    arcs = []
    for o in cell.outputs:
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            rising, falling, states = 0, 0, []
            switching = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = table[vector_key(inputs, {**side, pin: 0})][o]
                high = table[vector_key(inputs, {**side, pin: 1})][o]
                if "Z" in (low, high):
                    if low != high:
                        switching.append(side)
                    continue
                if low == high:
                    continue
                states.append(side)
                if high == "1":
                    rising += 1
                else:
                    falling += 1
            if states:
                sense = ("positive_unate" if not falling else
                         "negative_unate" if not rising else "non_unate")
                arcs.append(Arc(pin, o, sense, states))
            # an enable and a disable arc, each sensitised where the pin moves o to or from Z
            for kind in THREE_STATE_KINDS:
                if not switching:
                    break
                senses = [three_state_sense(kind, three_state_edge(inputs, table, pin, o, side)[0])
                          for side in switching]
                arcs.append(Arc(pin, o, _sense(senses), [dict(s) for s in switching], kind))
    return CellLogic(cell.name, inputs, cell.outputs, table, function, three_state, arcs)


def logic_path(cell_name, build="build"):
    return Path(build) / "logic" / f"{cell_name}.json"


def deck_of(cell, corner, netlist_file):
    """(name, text) of a cell's logic bench, as jobs.Deck takes them."""
    return f"logic_{cell.name}", bench(cell, corner, netlist_file)


def analyse(session, cell_name, corner, build="build"):
    """Truth table, function and arcs of one cell, written to build/logic/CELL.json."""
    cell = netlist.load_cell(cell_name, build)
    table = truth_table(session, cell, corner, netlist.netlist_path(cell_name, build))
    result = derive(cell, table)
    path = logic_path(cell_name, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(result.to_json())
    return result


def load(cell_name, build="build"):
    path = logic_path(cell_name, build)
    if not path.exists():
        raise LogicError(f"logic not derived yet: {path}")
    try:
        return CellLogic.from_json(path.read_text())
    except (ValueError, TypeError, KeyError) as error:
        raise LogicError(f"{path}: not a logic record ({error})") from None


def when(side_state):
    """A Liberty `when` string for one side state, in input order."""
    if not side_state:
        return ""
    return "&".join(name if value else f"!{name}" for name, value in side_state.items())
