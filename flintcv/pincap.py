"""Pin capacitance: the direct swing capacitance from ngspice and its prediction from device tables.

A pin is swept in DC from 0 to VDD with the other inputs at one side state and the output
unloaded. At every step an operating point gives every node voltage of the cell and an AC
analysis gives C(V) at the pin. The predicted C(V) solves the cell's small-signal network,
built from the device tables at the same node voltages, and the swing capacitance of both is
the mean of C(V) over the swing. A three-state output is swept the same way by a source of
its own, at every input state in which the logic leaves it floating.
"""

import itertools
import json
import re
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import jobs, kit, liberty, limits, logic, netlist, project, provenance, spice, tables

STEP = 0.025
CHANGE_LIMIT = 0.05
BISECTIONS = 5
FREQUENCIES = (0.9e6, 1.0e6, 1.1e6)
FREQUENCY_AGREEMENT = 0.01
SOLVE_FREQUENCY = 1.0e6
# Where the three frequencies of a point disagree, the point is taken again a decade lower,
# down to 1 kHz: a node whose pole lies near 1 MHz makes C at 1 MHz differ from the settled
# figure (ebufn_2 Z at 1.175 V with its driver off at tt: 3.938 fF at 1 MHz, spread 1.11%,
# and 4.055 fF at 100 kHz, spread 0.012%, in `python tests/cases/pincap_band_probe.py
# FOLDER`). Each point keeps the band it was taken at, and its prediction is solved at that
# band's middle frequency.
BANDS = (1.0, 0.1, 0.01, 0.001)

# accuracy gate, predicted against direct
BOUND_SHARE = 0.05
BOUND_FLOOR = 0.1e-15


class PinCapError(RuntimeError):
    pass


@dataclass
class Sweep:
    pin: str
    side_state: dict
    volts: np.ndarray
    capacitance: np.ndarray
    nodes: dict
    predicted: np.ndarray = None
    # the middle frequency each point was taken at, SOLVE_FREQUENCY where left out
    frequencies: np.ndarray = None

    @property
    def solve_frequencies(self):
        if self.frequencies is None:
            return np.full(len(self.volts), SOLVE_FREQUENCY)
        return np.asarray(self.frequencies, dtype=float)

    @property
    def label(self):
        return f"pin {self.pin} ({logic.when(self.side_state) or 'no side inputs'})"

    @property
    def direct_swing(self):
        return swing(self.volts, self.capacitance[:, FREQUENCIES.index(SOLVE_FREQUENCY)],
                     f"{self.label} direct")

    @property
    def predicted_swing(self):
        if self.predicted is None:
            raise PinCapError(f"{self.label} has no predicted curve")
        return swing(self.volts, self.predicted, f"{self.label} predicted")


# sweep points

def refine(measure, vdd, step=STEP, limit=CHANGE_LIMIT, bisections=BISECTIONS):
    """Measure on a uniform grid, then bisect each interval whose C changes by more than limit.

    `measure(v)` returns C at v; each base interval is split at most `bisections` times deep.
    Returns the voltages in ascending order and the measured values.
    """
    count = int(np.ceil(vdd / step - 1e-9))
    values = {}
    for v in np.linspace(0.0, vdd, count + 1):
        values[float(v)] = float(measure(float(v)))
    base = sorted(values)
    pending = [(a, b, 0) for a, b in zip(base[:-1], base[1:])]
    while pending:
        a, b, depth = pending.pop(0)
        if depth >= bisections or not changed(values[a], values[b], limit):
            continue
        middle = 0.5 * (a + b)
        values[middle] = float(measure(middle))
        pending += [(a, middle, depth + 1), (middle, b, depth + 1)]
    volts = np.array(sorted(values))
    return volts, np.array([values[v] for v in volts])


def changed(first, second, limit=CHANGE_LIMIT):
    """True when C moves by more than limit of the smaller magnitude, which a change of sign
    always does."""
    small = min(abs(first), abs(second))
    return abs(second - first) > limit * small


def swing(volts, capacitance, where="swing"):
    """Mean of C over the swing, by the trapezoid rule on the measured points.

    C may go negative at some points (Miller current through a device whose drain follows the
    pin), but the mean is the pin's Liberty figure, so a mean that is not positive is refused.
    """
    volts = np.asarray(volts, float)
    capacitance = np.asarray(capacitance, float)
    if volts.ndim != 1 or volts.shape != capacitance.shape or len(volts) < 2:
        raise PinCapError(f"a swing needs matching voltage and capacitance arrays of two or more "
                          f"points, got {volts.shape} and {capacitance.shape}")
    if np.any(np.diff(volts) <= 0):
        raise PinCapError("swing voltages are not strictly ascending")
    if not np.all(np.isfinite(capacitance)):
        raise PinCapError("swing capacitance holds a value that is not finite")
    mean = float(np.trapezoid(capacitance, volts) / (volts[-1] - volts[0]))
    if not mean > 0:
        raise PinCapError(f"{where}: the swing capacitance {mean * 1e15:.4f} fF over "
                          f"{volts[0]:g} to {volts[-1]:g} V is not positive")
    return mean


def percents(share, limit):
    """A share and its limit as percentage texts, the share with the fewest decimals (two at
    least) at which it does not read as the limit: ("1.003%", "1%") for 0.01003 against 0.01."""
    if not (np.isfinite(share) and np.isfinite(limit)):
        raise PinCapError(f"share {share} or limit {limit} is not a number")
    percent, bound = 100 * float(share), round(100 * float(limit), 12)
    decimals = 2
    # a share exactly at its limit reads as the limit at any precision
    while float(f"{percent:.{decimals}f}") == bound and percent != bound and decimals < 15:
        decimals += 1
    return f"{percent:.{decimals}f}%", f"{bound:g}%"


def frequency_text(f):
    return f"{f / 1e6:g} MHz" if f >= 1e6 else f"{f / 1e3:g} kHz"


def check_frequencies(values, where, band=1.0):
    """C at the three frequencies of a band must agree within FREQUENCY_AGREEMENT of |C| at
    the band's middle frequency (1 MHz times `band`).

    A finite negative C is a value like any other."""
    values = np.asarray(values, float)
    frequencies = [f * band for f in FREQUENCIES]
    solve = SOLVE_FREQUENCY * band
    if values.shape != (len(FREQUENCIES),) or not np.all(np.isfinite(values)):
        raise PinCapError(f"{where}: capacitance {values} is not a finite number at each of "
                          f"{len(FREQUENCIES)} frequencies")
    middle = abs(values[FREQUENCIES.index(SOLVE_FREQUENCY)])
    spread = values.max() - values.min()
    if middle == 0 and spread > 0:
        raise PinCapError(f"{where}: C at {frequency_text(solve)} is zero and the other "
                          f"frequencies give {values}")
    if spread > FREQUENCY_AGREEMENT * middle:
        spread /= middle
        spread_text, limit_text = percents(spread, FREQUENCY_AGREEMENT)
        table = ", ".join(f"{frequency_text(f)} {c * 1e15:.5f} fF"
                          for f, c in zip(frequencies, values))
        raise PinCapError(f"{where}: the three frequencies disagree by {spread_text} of C at "
                          f"{frequency_text(solve)} (limit {limit_text}): {table}")


# direct measurement

def side_states(cell, pin):
    """Every combination of the other inputs, in input order."""
    others = [p for p in cell.inputs if p != pin]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def floating_states(cell, cell_logic, output):
    """The input states, in input order, at which the logic's three-state condition leaves
    `output` floating; the truth table must give Z at each of them."""
    if list(cell_logic.inputs) != list(cell.inputs) or output not in cell.outputs:
        raise PinCapError(f"{cell.name}: the logic record (inputs {cell_logic.inputs}, "
                          f"outputs {cell_logic.outputs}) does not match the netlist (inputs "
                          f"{cell.inputs}, outputs {cell.outputs})")
    condition = cell_logic.three_state.get(output)
    if not condition:
        raise PinCapError(f"{cell.name}: output {output} has no three-state condition in its logic")
    states = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, bits))
        if not logic.evaluate(condition, state):
            continue
        level = cell_logic.table.get(logic.vector_key(cell.inputs, state), {}).get(output)
        if level != "Z":
            raise PinCapError(f"{cell.name}: the three-state condition {condition} of {output} "
                              f"holds at {logic.when(state)}, where the truth table gives {level}")
        states.append(state)
    if not states:
        raise PinCapError(f"{cell.name}: the three-state condition {condition} of {output} holds "
                          "at no input state")
    return states


def source(pin):
    return f"v{pin.lower()}"


def node_name(cell, net):
    """The vector name of a cell net in the bench (ports at top level, the rest inside xdut)."""
    return net.lower() if net in cell.ports else f"xdut.{net.lower()}"


def bench(cell, corner_name, netlist_file, sources=None, params=None, title="pin capacitance bench"):
    """Rails, one source on each input and the outputs unloaded.

    An input's source is DC with an AC magnitude unless `sources` gives its text, and an
    output named in `sources` is driven by a source of its own. `params` become a `.param`
    line.
    """
    c = kit.corner(corner_name)
    sources = sources or {}
    lines = [f"* {title} for {cell.name} at {corner_name}",
             f".lib {kit.models_lib()} {c.process}",
             f".include {Path(netlist_file).resolve()}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    for rail in netlist.SUPPLIES:
        if rail in cell.ports:
            level = c.vdd if rail in ("VPWR", "VPB") else 0.0
            lines.append(f"{source(rail)} {rail.lower()} 0 {level:g}")
    for pin in cell.inputs + [p for p in cell.outputs if p in sources]:
        lines.append(f"{source(pin)} {pin.lower()} 0 {sources.get(pin, 'dc 0 ac 0')}")
    lines.append(f"xdut {' '.join(p.lower() for p in cell.ports)} {cell.name}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ac_command(band=1.0):
    low, middle, high = (f * band for f in FREQUENCIES)
    if not np.isclose(middle - low, high - middle, rtol=1e-12):
        raise PinCapError(f"frequencies {FREQUENCIES} are not evenly spaced")
    return f"ac lin {len(FREQUENCIES)} {low:g} {high:g}"


class PointMeasure:
    """C at one pin, one point at a time, at one side state, keeping every point it took.

    Calling it with a pin voltage runs the operating point and the AC analysis there, in the
    highest band whose three frequencies agree, and returns C at that band's middle frequency.
    `result(volts)` gives the Sweep of the points asked for. The pin is an input, or a
    three-state output that the bench drives by a source of its own.
    """

    def __init__(self, circuit, cell, pin, side_state, vdd):
        self.circuit, self.cell, self.pin, self.vdd = circuit, cell, pin, vdd
        self.side_state = dict(side_state)
        self.label = f"{cell.name} pin {pin} ({logic.when(side_state) or 'no side inputs'})"
        self.driven = cell.inputs + ([] if pin in cell.inputs else [pin])
        circuit.set(sources={source(p): vdd * v for p, v in side_state.items()},
                    ac={source(p): 1.0 if p == pin else 0.0 for p in self.driven})
        self.nets = cell.nets
        self.op_names = [node_name(cell, n) for n in self.nets]
        self.ac_names = ["frequency", f"{source(pin)}#branch"] + [p.lower() for p in self.driven]
        self.records = {}

    def __call__(self, v):
        v = float(v)
        circuit, pin = self.circuit, self.pin
        where = f"{circuit.deck_path}: {self.label} at {pin} = {v:.6f} V"
        circuit.set(sources={source(pin): v})
        op = circuit.run("op", self.op_names)
        failures = []
        for band in BANDS:
            command = ac_command(band)
            ac = circuit.run(command, self.ac_names)
            frequency = ac["frequency"].real
            if len(frequency) != len(FREQUENCIES) or not np.allclose(
                    frequency, [f * band for f in FREQUENCIES], rtol=1e-9):
                raise PinCapError(f"{where}: '{command}' ran at {frequency} Hz")
            for p in self.driven:
                wanted = 1.0 if p == pin else 0.0
                if not np.allclose(ac[p.lower()], wanted, atol=1e-12):
                    raise PinCapError(f"{where}: AC voltage of {p} is {ac[p.lower()]}, not "
                                      f"{wanted:g}")
            values = -spice.capacitance(ac[f"{source(pin)}#branch"].imag, frequency)
            try:
                check_frequencies(values, where, band)
            except PinCapError as error:
                failures.append(str(error))
                continue
            self.records[v] = (values, {n: float(op[name][0])
                                        for n, name in zip(self.nets, self.op_names)},
                               SOLVE_FREQUENCY * band)
            return values[FREQUENCIES.index(SOLVE_FREQUENCY)]
        raise PinCapError(failures[0] + "; " + "; ".join(
            f.split(": the three frequencies ", 1)[-1] for f in failures[1:]))

    def result(self, volts):
        volts = np.array(sorted(float(v) for v in volts))
        missing = [v for v in volts if v not in self.records]
        if missing:
            raise PinCapError(f"{self.label}: no point was taken at {missing[0]:g} V")
        capacitance = np.array([self.records[v][0] for v in volts])
        nodes = {n: np.array([self.records[v][1][n] for v in volts]) for n in self.nets}
        frequencies = np.array([self.records[v][2] for v in volts])
        return Sweep(self.pin, dict(self.side_state), volts, capacitance, nodes,
                     frequencies=frequencies)


def sweep(circuit, cell, pin, side_state, vdd):
    """The direct C(V) of one pin at one side state, with the node voltages of every point.

    The pin is an input, or a three-state output that the bench drives by a source of its own.
    """
    measure = PointMeasure(circuit, cell, pin, side_state, vdd)
    volts, _ = refine(measure, vdd)
    return measure.result(volts)


def deck(cell_name, corner_name, build="build", output=None):
    """The jobs.Deck of a cell's direct sweeps: its inputs, or with `output` that three-state
    output driven by a source of its own."""
    cell = netlist.load_cell(cell_name, build)
    path = netlist.netlist_path(cell_name, build)
    if output is None:
        return jobs.Deck(f"pincap_{cell_name}", bench(cell, corner_name, path))
    return jobs.Deck(f"pincap_{cell_name}_{output}",
                     bench(cell, corner_name, path, sources={output: "dc 0 ac 0"}))


def direct(session, cell_name, corner_name, build="build", output=None):
    """Direct sweeps on one loaded deck: every input pin at every side state, or with `output`
    that three-state output at every state of the logic that leaves it floating."""
    cell = netlist.load_cell(cell_name, build)
    c = kit.corner(corner_name)
    if output is None:
        work = [(pin, side) for pin in cell.inputs for side in side_states(cell, pin)]
    else:
        states = floating_states(cell, logic.load(cell_name, build), output)
        work = [(output, state) for state in states]
    own = deck(cell_name, corner_name, build, output)
    circuit = session.load(own.name, own.text)
    circuit.set(temp=c.temp)
    return cell, [sweep(circuit, cell, pin, side, c.vdd) for pin, side in work]


# small-signal network

def network_capacitance(cell, voltages, pin, grounded, model, frequency=SOLVE_FREQUENCY):
    """C seen at a driven pin, from the nodal equations of the cell's small-signal network.

    `voltages` gives every net's DC voltage, `grounded` the nets held by sources (AC ground),
    and `model(device, vd, vg, vs, vb)` returns (C, G) of one device with m = 1, as 4 x 4
    arrays in terminal order (d, g, s, b). The pin is driven by 1 V and every other net is free.
    """
    nets = cell.nets
    if pin not in nets:
        raise PinCapError(f"{cell.name}: pin {pin} connects to no device")
    missing = [n for n in nets if n not in voltages]
    if missing:
        raise PinCapError(f"{cell.name}: no node voltage for {', '.join(missing)}")
    index = {n: i for i, n in enumerate(nets)}
    omega = 2 * np.pi * frequency
    admittance = np.zeros((len(nets), len(nets)), complex)
    for device in cell.devices:
        terminals = [device.drain, device.gate, device.source, device.body]
        result = model(device, *(voltages[t] for t in terminals))
        if not (isinstance(result, tuple) and len(result) == 2):
            raise PinCapError(f"{cell.name} {device.name}: model returned {type(result).__name__}, "
                              "not a (C, G) pair")
        matrices = [np.asarray(m, float) for m in result]
        for name, matrix in zip(("C", "G"), matrices):
            if matrix.shape != (4, 4):
                raise PinCapError(f"{cell.name} {device.name}: {name} has shape {matrix.shape}, not (4, 4)")
            if not np.all(np.isfinite(matrix)):
                raise PinCapError(f"{cell.name} {device.name}: {name} holds a value that is not finite")
        stamp = device.m * (matrices[1] + 1j * omega * matrices[0])
        rows = [index[t] for t in terminals]
        for i, r in enumerate(rows):
            for j, k in enumerate(rows):
                admittance[r, k] += stamp[i, j]

    p = index[pin]
    free = [index[n] for n in nets if n != pin and n not in grounded]
    current = admittance[p, p]
    if free:
        block = admittance[np.ix_(free, free)]
        if np.linalg.cond(block) > 1e15:
            names = [nets[i] for i in free]
            raise PinCapError(f"{cell.name}: the free nodes {names} form a singular network")
        floating = np.linalg.solve(block, -admittance[free, p])
        current += admittance[p, free] @ floating
    return float(current.imag / omega)


def predict(cell, sweep_, model, frequency=None):
    """Predicted C(V) at the sweep's points, from its node voltages, each solved at the
    frequency its direct point was taken at (or at `frequency` where given)."""
    grounded = {n for n in cell.nets if n in netlist.SUPPLIES
                or (n in cell.inputs and n != sweep_.pin)}
    values = []
    solve = sweep_.solve_frequencies
    for i in range(len(sweep_.volts)):
        voltages = {n: float(v[i]) for n, v in sweep_.nodes.items()}
        values.append(network_capacitance(cell, voltages, sweep_.pin, grounded, model,
                                          solve[i] if frequency is None else frequency))
    return np.array(values)


def table_model(cell, corner_name, build="build"):
    """A device-model callback that looks devices up in their table sets at the corner temperature.

    Every device's instance line must match the line its tables were swept with, in size,
    junction geometry and stress parameters. The callback's `extrapolated` is True when the
    corner temperature lies outside the table temperatures of any device, and `files` lists
    the table files it read.
    """
    c = kit.corner(corner_name)
    sets = {}
    for device in cell.devices:
        key = (device.flavour, device.w, device.l)
        if key not in sets:
            sets[key] = tables.TableSet.load(device.flavour, device.w, device.l, c.process,
                                             tables.corner_temps(device.flavour, corner_name),
                                             build=build)
        for table in sets[key].tables.values():
            tables.check_instance(table.instance, device.line(),
                                  f"{cell.name} {device.name} against {table.label}")

    def model(device, vd, vg, vs, vb):
        return tuple(sets[(device.flavour, device.w, device.l)].small_signal(c.temp, vd, vg, vs, vb))

    model.extrapolated = any(s.extrapolates(c.temp) for s in sets.values())
    model.files = [path for flavour, w, l in sets
                   for temp in tables.corner_temps(flavour, corner_name) for grid in tables.GRIDS
                   for table in [tables.table_path(flavour, w, l, c.process, temp, grid, build)]
                   for path in (table, table.with_suffix(".json"))]
    return model


def least_vgs(cell, nodes):
    """The least Vgs any device sees over a sweep, in its own frame (Vsg for a PMOS).

    The source is the lower of drain and source for an NMOS and the higher for a PMOS, as
    in the table lookup. Returns (volts, device name, point index).
    """
    best = None
    for device in cell.devices:
        try:
            drain, gate, src = (np.asarray(nodes[n], float) for n in
                                (device.drain, device.gate, device.source))
        except KeyError as error:
            raise PinCapError(f"{cell.name} {device.name}: no node voltage for {error.args[0]}") from None
        if kit.flavour(device.flavour).polarity == "n":
            vgs = gate - np.minimum(drain, src)
        else:
            vgs = np.maximum(drain, src) - gate
        i = int(np.argmin(vgs))
        if best is None or vgs[i] < best[0]:
            best = (float(vgs[i]), device.name, i)
    return best


# accuracy gate and Liberty values

def allowed(direct_value):
    return max(BOUND_SHARE * abs(direct_value), BOUND_FLOOR)


def misses(rows):
    """Rows whose predicted swing capacitance misses the direct one by more than the bound."""
    found = []
    for row in rows:
        for key in ("direct", "predicted"):
            value = row.get(key)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise PinCapError(f"pin {row.get('pin')} ({row.get('state')}): {key} is {value!r}, "
                                  "not a number")
        error = row["predicted"] - row["direct"]
        if abs(error) > allowed(row["direct"]):
            found.append({**row, "miss": error, "allowed": allowed(row["direct"])})
    return found


def liberty_values(rows):
    """The largest predicted swing capacitance over the side states, in farads."""
    if not rows:
        raise PinCapError("no side-state rows to take a Liberty value from")
    largest = max(row["predicted"] for row in rows)
    return {"liberty": largest, "capacitance": largest, "rise_capacitance": largest,
            "fall_capacitance": largest}


# kit Liberty, comparison only

def kit_pin_capacitance(corner_name, cell_name, pins, path=None):
    """capacitance, rise_capacitance and fall_capacitance of pins in the kit Liberty, in farads."""
    return liberty.pin_capacitance(path or kit.liberty(corner_name), cell_name, pins, PinCapError)


def kit_output_capacitance(corner_name, cell_name, pin, path=None):
    """The capacitance of an output pin in the kit Liberty, in farads; the kit gives an output
    no rise_capacitance or fall_capacitance."""
    path = Path(path or kit.liberty(corner_name))
    if not path.exists():
        raise PinCapError(f"Liberty file not found: {path}")
    text = path.read_text()
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if not unit:
        raise PinCapError(f"{path}: no capacitive_load_unit")
    scale = {"ff": 1e-15, "pf": 1e-12}.get(unit.group(2).lower())
    if scale is None:
        raise PinCapError(f"{path}: unknown capacitance unit '{unit.group(2)}'")
    body = liberty.block(text, rf'cell\s*\(\s*"?{re.escape(cell_name)}"?\s*\)', error=PinCapError)
    if body is None:
        raise PinCapError(f"{path}: no cell {cell_name}")
    group = liberty.block(body, rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)', error=PinCapError)
    if group is None:
        raise PinCapError(f"{path}: cell {cell_name} has no pin {pin}")
    found = re.search(r"^\s*capacitance\s*:\s*(\S+?)\s*;", group, re.M)
    if not found:
        raise PinCapError(f"{path}: {cell_name} pin {pin} has no capacitance")
    try:
        return {"capacitance": float(found.group(1)) * scale * float(unit.group(1))}
    except ValueError:
        raise PinCapError(f"{path}: {cell_name} pin {pin} capacitance '{found.group(1)}' is not a "
                          "number") from None


# median against the kit

# the shipped Liberty comes from extracted layout, so only its median is held to a bound,
# the plain reference bound of the limits file
KIT_MEDIAN_BOUND = limits.reference_plain_share()


def kit_median(summaries):
    """The median of |ours / kit - 1| over the Liberty capacitance of every pin, with its pairs."""
    pairs = []
    for summary in summaries:
        for pin, values in summary["pins"].items():
            ours, theirs = values["capacitance"], values["states"][0]["kit"]["capacitance"]
            for value in (ours, theirs):
                if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
                    raise PinCapError(f"{summary['cell']} pin {pin}: capacitance {value!r} is not a "
                                      "positive number")
            pairs.append((summary["cell"], pin, ours, theirs))
    if not pairs:
        raise PinCapError("no pins to take a median over")
    return float(np.median([abs(ours / theirs - 1) for _, _, ours, theirs in pairs])), pairs


# jobs

def _sweep_row(cell, sweep_, kit_values):
    vgs, device, index = least_vgs(cell, sweep_.nodes)
    direct_value = sweep_.direct_swing
    row = {"pin": sweep_.pin, "state": logic.when(sweep_.side_state), "side_state": sweep_.side_state,
           "direct": direct_value, "points": int(len(sweep_.volts)),
           "least_vgs": {"volts": vgs, "device": device, "pin_volts": float(sweep_.volts[index])},
           "kit": kit_values[sweep_.pin],
           "curve": {"volts": sweep_.volts.tolist(),
                     "direct": sweep_.capacitance[:, FREQUENCIES.index(SOLVE_FREQUENCY)].tolist(),
                     "frequency": sweep_.solve_frequencies.tolist()}}
    if sweep_.predicted is not None:
        predicted = sweep_.predicted_swing
        row.update(predicted=predicted, error=predicted / direct_value - 1)
        row["curve"]["predicted"] = sweep_.predicted.tolist()
    return row


def input_files(cell_name, corner_name, model=None, build="build"):
    """SHA-256 of every file a cell's result is made from: model files, netlist, logic, tables."""
    found = dict(spice.model_hashes(kit.corner(corner_name).process))
    found.update(provenance.hashes([netlist.netlist_path(cell_name, build),
                                    logic.logic_path(cell_name, build)]
                                   + list(model.files if model else [])))
    return found


def three_state_outputs(cell_name, build="build"):
    """The outputs to which the cell's logic gives a three-state condition, in output order."""
    cell_logic = logic.load(cell_name, build)
    return [o for o in cell_logic.outputs if cell_logic.three_state.get(o)]


def cell_job(session, cell_name, corner_name, build="build", predicted=True, output=None):
    """One cell's pin sweeps at one corner: direct in ngspice, then predicted from the tables.

    Without `output` the job sweeps the inputs, and with it that three-state output, because
    the output's source needs a deck of its own and each job loads one deck.
    """
    model = None
    if predicted:
        model = table_model(netlist.load_cell(cell_name, build), corner_name, build)
    inputs = input_files(cell_name, corner_name, model, build)
    cell, sweeps = direct(session, cell_name, corner_name, build, output)
    if model:
        for s in sweeps:
            s.predicted = predict(cell, s, model)
    if output is None:
        kit_values = kit_pin_capacitance(corner_name, cell_name, cell.inputs)
    else:
        kit_values = {output: kit_output_capacitance(corner_name, cell_name, output)}
    rows = [_sweep_row(cell, s, kit_values) for s in sweeps]
    if input_files(cell_name, corner_name, model, build) != inputs:
        raise PinCapError(f"{cell_name}: an input file changed while its pins were measured")
    return {"cell": cell_name, "corner": corner_name, "rows": rows,
            "extrapolated": bool(model and model.extrapolated), "inputs": inputs}


def merge_results(results):
    """One cell's result from the results of its jobs, which must agree on their inputs."""
    first = results[0]
    for other in results[1:]:
        if other["inputs"] != first["inputs"]:
            raise PinCapError(f"{first['cell']}: its jobs read different input files")
    return {**first, "rows": [row for r in results for row in r["rows"]],
            "extrapolated": any(r["extrapolated"] for r in results)}


def result_path(cell_name, corner_name, build="build"):
    return Path(build) / "pincap" / corner_name / f"{cell_name}.json"


def summarise(result):
    """Liberty values per pin and the accuracy misses of one cell's job result."""
    pins = {}
    for row in result["rows"]:
        pins.setdefault(row["pin"], []).append(row)
    return {"cell": result["cell"], "corner": result["corner"],
            "extrapolated": result.get("extrapolated", False), "inputs": result.get("inputs"),
            "pins": {pin: {**liberty_values(rows), "states": rows} for pin, rows in pins.items()},
            "misses": [{k: m[k] for k in ("pin", "state", "direct", "predicted", "miss", "allowed")}
                       for m in misses(result["rows"])]}


def write_result(summary, build="build"):
    return provenance.write_record(result_path(summary["cell"], summary["corner"], build), summary)


def write_failure(cell_name, corner_name, error, build="build"):
    """The failure record of a cell whose run raised; it replaces any older result of the cell."""
    return provenance.write_record(result_path(cell_name, corner_name, build),
                                   provenance.failure(cell_name, corner_name, error))


def load_result(cell_name, corner_name, build="build"):
    path = result_path(cell_name, corner_name, build)
    if not path.exists():
        raise PinCapError(f"pin capacitance not measured yet: {path}")
    return json.loads(path.read_text())


# report

def _ff(value):
    return "-" if value is None else f"{value * 1e15:.3f}"


def report(summaries, corner_name, command, failed=None, build="build"):
    """The short Markdown report of predicted against direct pin capacitance.

    Only the measured cells stand in the tables. The cells whose run failed are listed with
    their error at the end.
    """
    c = kit.corner(corner_name)
    lines = [f"# Pin capacitance at {corner_name}", "",
             f"Swing capacitance of every input pin at every side state, at {c.process}, "
             f"{c.vdd:.2f} V and {c.temp:g} C, output unloaded, and of every three-state output "
             "at every input state that turns its driver off, swept by a source of its own. The "
             "direct value is the mean of the AC input capacitance over a DC sweep of the pin in "
             "ngspice. The predicted value solves "
             f"the cell's small-signal network from the device tables, interpolated between "
             f"{' and '.join(f'{t:g}' for t in c.table_temps)} C and the temperatures that "
             "refinement added between them for a flavour (flintcv/refined.toml). The gate is "
             f"{BOUND_SHARE:.0%} or "
             f"{BOUND_FLOOR * 1e15:g} fF, whichever is larger. The kit columns are the shipped "
             "Liberty's capacitance, rise_capacitance and fall_capacitance, for comparison only "
             "(the kit gives an output no rise or fall value). Capacitances are in fF. The least "
             "Vgs is the lowest Vgs (Vsg for a PMOS) that any device sees over the sweep, with its "
             "device.", "",
             "| cell | pin | side state | direct | predicted | error | kit | kit rise | kit fall "
             "| least Vgs (mV) | points |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        short = summary["cell"].removeprefix(f"{kit.LIBRARY}__")
        if summary.get("extrapolated"):
            short += " (extrapolated)"
        for pin, values in summary["pins"].items():
            for row in values["states"]:
                k = row["kit"]
                vgs = row["least_vgs"]
                lines.append(
                    f"| {short} | {pin} | {row['state'] or '-'} | {_ff(row['direct'])} "
                    f"| {_ff(row['predicted'])} | {row['error']:+.2%} | {_ff(k['capacitance'])} "
                    f"| {_ff(k.get('rise_capacitance'))} | {_ff(k.get('fall_capacitance'))} "
                    f"| {round(vgs['volts'] * 1e3, 1) + 0.0:.1f} ({vgs['device']}) | {row['points']} |")
    lines += ["", "| cell | pin | Liberty capacitance | kit capacitance |", "|---|---|---|---|"]
    for summary in summaries:
        short = summary["cell"].removeprefix(f"{kit.LIBRARY}__")
        for pin, values in summary["pins"].items():
            kit_value = values["states"][0]["kit"]["capacitance"]
            lines.append(f"| {short} | {pin} | {_ff(values['capacitance'])} | {_ff(kit_value)} |")
    if summaries:
        median, pairs = kit_median(summaries)
        lines += ["", f"The median difference from the kit over these {len(pairs)} pins is "
                  f"{median:.1%} (bound {KIT_MEDIAN_BOUND:.0%})."]
    else:
        lines += ["", "No cell was measured, so there is no median against the kit."]
    missed = [(s["cell"], m) for s in summaries for m in s["misses"]]
    lines.append("")
    if missed:
        lines.append("Misses of the accuracy gate:")
        lines.append("")
        for cell_name, m in missed:
            lines.append(f"- {cell_name} {m['pin']} ({m['state'] or 'no side inputs'}): predicted "
                         f"{_ff(m['predicted'])} fF against {_ff(m['direct'])} fF, allowed "
                         f"{_ff(m['allowed'])} fF")
    elif summaries:
        lines.append("Every pin and side state is within the gate.")
    lines += ["", "The Liberty value of each pin is the largest predicted value over its side states. "
              "The transient charge check of the written Liberty runs in the liberty stage."]
    if failed:
        lines += ["", "Left out, because their run failed:", ""]
        lines += [f"- {cell_name}: {error}" for cell_name, error in failed.items()]
    lines += ["", f"Made by `{command}` at commit {project.commit(build)}.", ""]
    return "\n".join(lines)


def run(cells, corner_name, build="build", workers=None, reports=None, command=None):
    """Pin capacitance of cells at a corner: JSON per cell under build/pincap and the report.

    Each cell's logic must be derived first, because it names the three-state outputs. A
    cell whose logic cannot be read or one of whose jobs fails gets a failure record in place
    of its result, and the others go on. Returns the summaries of the measured cells and
    {cell: error line} of the failed ones. The report goes to build/reports unless another
    folder is named; the committed copy in reports/ is written only when asked for, so a CI
    run leaves the tree as it found it.
    """
    started = time.monotonic()
    kit.corner(corner_name)
    cells = list(dict.fromkeys(cells))
    if not cells:
        raise PinCapError("no cells given")

    # one job for the inputs of a cell and one for each three-state output
    work, owners, weights, failed = [], [], [], {}
    for name in cells:
        try:
            outputs = three_state_outputs(name, build)
            count = len(logic.load(name, build).inputs)
            decks = [deck(name, corner_name, build)] + [deck(name, corner_name, build, output)
                                                         for output in outputs]
        except (logic.LogicError, netlist.NetlistError, kit.KitError) as error:
            failed[name] = jobs.one_line(error)
            continue
        work.append(jobs.Job(f"pincap-{corner_name}-{name}", cell_job, (name, corner_name, build),
                             deck=decks[0]))
        owners.append(name)
        weights.append(count * 2 ** (count - 1))
        for output, own in zip(outputs, decks[1:]):
            work.append(jobs.Job(f"pincap-{corner_name}-{name}-{output}", cell_job,
                                 (name, corner_name, build), {"output": output}, own))
            owners.append(name)
            weights.append(2 ** count)

    # the jobs with the most sweeps go first, so that none starts last
    order = sorted(range(len(work)), key=lambda i: -weights[i])
    ran = jobs.run([work[i] for i in order], build=build, workers=workers, desc="pin capacitance",
                   keep_going=True)
    results = [None] * len(work)
    for i, result in zip(order, ran):
        results[i] = result
    by_cell = {}
    for name, result in zip(owners, results):
        by_cell.setdefault(name, []).append(result)

    summaries = []
    for name in cells:
        if name in failed:
            write_failure(name, corner_name, failed[name], build)
            continue
        found = by_cell[name]
        errors = [r.error for r in found if isinstance(r, jobs.Failed)]
        if not errors:
            try:
                summary = summarise(merge_results(found))
            except (KeyError, TypeError, PinCapError) as error:
                errors = [jobs.one_line(error)]
        if errors:
            failed[name] = "; ".join(errors)
            write_failure(name, corner_name, failed[name], build)
            continue
        write_result(summary, build)
        summaries.append(summary)
    failed = {name: failed[name] for name in cells if name in failed}

    command = command or shlex.join([Path(sys.argv[0]).name] + sys.argv[1:])
    text = report(summaries, corner_name, command, failed, build)
    path = Path(reports or Path(build) / "reports") / f"pincap_{corner_name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)

    for name, error in failed.items():
        print(f"pin capacitance {corner_name}: {name} failed: {error}")
    missed = sum(len(s["misses"]) for s in summaries)
    print(f"pin capacitance {corner_name}: {len(summaries)} of {len(cells)} cells measured, "
          f"{len(failed)} failed, {missed} misses, {time.monotonic() - started:.1f} s")
    return summaries, failed


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m flintcv.pincap")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "flintcv.pincap"] + (sys.argv[1:] if argv is None else argv))
    summaries, failed = run(args.cells, args.corner, args.build, args.workers, command=command)
    return 1 if failed or any(s["misses"] for s in summaries) else 0


if __name__ == "__main__":
    sys.exit(main())
