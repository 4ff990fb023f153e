"""The transient charge check of the written pin capacitance.

Every pin that a cell's written Liberty gives a capacitance is ramped from 0 to VDD and back
in a transient run, with the other pins held at the side state whose direct swing capacitance
is the largest. The charge into the pin over each edge, divided by VDD, must agree with the
pin's rise_capacitance (rising edge) or fall_capacitance (falling edge) read back from that
Liberty file. Each cell's result is a record of its own, with the hashes of the files it was
made from, so no verdict depends on which cells were run together or in which order.
"""

import json
import shlex
import sys
import time
from pathlib import Path

import numpy as np

from . import jobs, kit, liberty, logic, netlist, pincap, project, provenance, spice

BOUND = 0.02
RAMP = 1e-6
HOLD = 0.2e-6
RAMP_STEPS = 2000
EDGES = {"rising": "rise_capacitance", "falling": "fall_capacitance"}


class ChargeError(RuntimeError):
    pass


# waveform and charge

def waveform_times():
    """Breakpoints of the ramp: hold, up, hold, down, hold (s)."""
    return [0.0, HOLD, HOLD + RAMP, 2 * HOLD + RAMP, 2 * HOLD + 2 * RAMP, 3 * HOLD + 2 * RAMP]


def waveform(low, high):
    """A PWL source text that sits at `low`, ramps to `high` and back; low and high may be
    parameter names in braces."""
    levels = [low, low, high, high, low, low]
    return "pwl(" + " ".join(f"{t:g} {v}" for t, v in zip(waveform_times(), levels)) + ")"


def charge(time_points, current, start, end):
    """The integral of a current between two breakpoints of the simulator's time axis."""
    time_points = np.asarray(time_points, float)
    indices = []
    for t in (start, end):
        near = np.flatnonzero(np.isclose(time_points, t, rtol=0, atol=1e-15))
        if len(near) == 0:
            raise ChargeError(f"time axis has no point at {t:g} s")
        indices.append(int(near[0]))
    first, last = indices
    return float(np.trapezoid(current[first:last + 1], time_points[first:last + 1]))


# state choice

def largest_state(rows):
    """The side-state row with the largest direct swing capacitance; the first one on a tie."""
    if not rows:
        raise ChargeError("no side-state rows to pick a state from")
    best = None
    for row in rows:
        value = row.get("direct") if isinstance(row, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ChargeError(f"side state {row.get('state') if isinstance(row, dict) else row!r}: "
                              f"direct is {value!r}, not a number")
        if best is None or value > best["direct"]:
            best = row
    return best


# bench

def level_names(pin):
    return f"lo_{pin.lower()}", f"hi_{pin.lower()}"


def bench(cell, corner_name, netlist_file, driven):
    """Rails, and a PWL source on each driven pin whose low and high levels are parameters.

    `driven` names the cell's inputs and, for a three-state output, that output as well. The
    output pins that are not driven are left unloaded.
    """
    unknown = [p for p in driven if p not in cell.inputs + cell.outputs]
    if unknown:
        raise ChargeError(f"{cell.name} has no pin {', '.join(unknown)}")
    params = {name: 0 for pin in driven for name in level_names(pin)}
    sources = {pin: waveform("{" + level_names(pin)[0] + "}", "{" + level_names(pin)[1] + "}")
               for pin in driven}
    return pincap.bench(cell, corner_name, netlist_file, sources, params,
                        title="transient charge bench")


def driven_pins(cell, pin):
    """The pins a bench drives: the inputs, and the pin itself when it is an output."""
    if pin in cell.inputs:
        return list(cell.inputs)
    if pin in cell.outputs:
        return list(cell.inputs) + [pin]
    raise ChargeError(f"{cell.name} has no pin {pin}")


def refuse_driven_output(cell_logic, pin, side_state):
    """An output pin is measured only where the cell leaves it floating (driver off)."""
    levels = {p: int(v) for p, v in side_state.items()}
    try:
        level = cell_logic.table[logic.vector_key(cell_logic.inputs, levels)][pin]
    except KeyError:
        raise ChargeError(f"{cell_logic.cell}: the truth table has no row for {side_state} and "
                          f"output {pin}") from None
    if level != "Z":
        raise ChargeError(f"{cell_logic.cell}: output {pin} is driven to {level} at "
                          f"{logic.when(side_state)}, so its driver is not off and a source on it "
                          "would fight the cell")


def measure(circuit, cell, pin, side_state, vdd):
    """Charge / VDD into `pin` over the rising and the falling ramp, the other driven pins held."""
    others = [p for p in cell.inputs if p != pin]
    if sorted(side_state) != sorted(others):
        raise ChargeError(f"{cell.name}: the transient charge of {pin} needs a level for each of "
                          f"{', '.join(others) or 'no other inputs'}, not {side_state}")
    params = {}
    for p in driven_pins(cell, pin):
        low, high = level_names(p)
        if p == pin:
            params.update({low: 0.0, high: vdd})
        else:
            held = vdd * int(side_state[p])
            params.update({low: held, high: held})
    circuit.set(params=params)
    times = waveform_times()
    step = RAMP / RAMP_STEPS
    branch = f"{pincap.source(pin)}#branch"
    result = circuit.run(f"tran {step:g} {times[-1]:g} 0 {step:g}", ["time", branch])
    into_pin = -result[branch].real
    time_points = result["time"].real
    return {"rising": charge(time_points, into_pin, times[1], times[3]) / vdd,
            "falling": -charge(time_points, into_pin, times[3], times[5]) / vdd,
            "points": int(len(time_points))}


def misses(pin, measured, written):
    """Edges whose charge differs from the written rise or fall capacitance by more than BOUND."""
    found = []
    for edge, key in EDGES.items():
        value, target = measured.get(edge), written.get(key)
        for name, number in ((edge, value), (key, target)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not np.isfinite(number):
                raise ChargeError(f"pin {pin}: {name} is {number!r}, not a number")
        if target <= 0:
            raise ChargeError(f"pin {pin}: {key} {target!r} is not positive")
        error = value / target - 1
        if abs(error) > BOUND:
            found.append({"pin": pin, "edge": edge, "transient": value, "liberty": target,
                          "attribute": key, "error": error})
    return found


def miss_line(cell_name, miss, state):
    return (f"the transient charge check on {cell_name} {miss['pin']} missed: {miss['edge']} at "
            f"{state or 'no side inputs'} gives {miss['transient'] * 1e15:.4f} fF by charge against "
            f"{miss['attribute']} {miss['liberty'] * 1e15:.4f} fF in the written Liberty "
            f"({miss['error']:+.2%}, bound {BOUND:.0%})")


# jobs

def deck(cell_name, corner_name, pins, build="build"):
    """The jobs.Deck of the bench that (pin, side state) pairs share."""
    cell = netlist.load_cell(cell_name, build)
    driven = driven_pins(cell, pins[0][0])
    if any(driven_pins(cell, pin) != driven for pin, _ in pins):
        raise ChargeError(f"{cell_name}: pins {[p for p, _ in pins]} do not share one bench")
    suffix = "" if driven == cell.inputs else "_" + "_".join(p for p in driven if p not in cell.inputs)
    return jobs.Deck(f"charge_{cell_name}{suffix}",
                     bench(cell, corner_name, netlist.netlist_path(cell_name, build), driven))


def pins_job(session, cell_name, corner_name, pins, build="build"):
    """The transient charge of each (pin, side state) that share one bench deck."""
    started = time.monotonic()
    cell = netlist.load_cell(cell_name, build)
    c = kit.corner(corner_name)
    own = deck(cell_name, corner_name, pins, build)
    circuit = session.load(own.name, own.text)
    circuit.set(temp=c.temp)
    found = {}
    for pin, side_state in pins:
        found[pin] = measure(circuit, cell, pin, side_state, c.vdd)
    return {"pins": found, "runs": len(pins), "seconds": time.monotonic() - started}


def record_path(cell_name, corner_name, build="build"):
    return Path(build) / "charge" / corner_name / f"{cell_name}.json"


def input_files(cell_name, corner_name, build="build"):
    """SHA-256 of the model files, the netlist and the pin capacitance result the check rests on."""
    found = dict(spice.model_hashes(kit.corner(corner_name).process))
    found.update(provenance.hashes([netlist.netlist_path(cell_name, build),
                                    pincap.result_path(cell_name, corner_name, build)]))
    return found


def plan(cell_name, corner_name, build="build"):
    """(written pins, chosen rows, job pin groups, inputs, Liberty hash) of one cell.

    The written pins are those to which the cell's Liberty gives a capacitance, and every
    input must be among them. Each pin's state is the side state of the largest direct value
    in the cell's pin capacitance result. Inputs share one bench and each three-state output
    gets its own.
    """
    cell = netlist.load_cell(cell_name, build)
    path = liberty.cell_path(cell_name, corner_name, build)
    written = liberty.read_pin_capacitance(path, cell_name)
    absent = [p for p in cell.inputs if p not in written]
    if absent:
        raise ChargeError(f"{path}: input {', '.join(absent)} of {cell_name} has no capacitance")
    result = pincap.load_result(cell_name, corner_name, build)
    if "failed" in result:
        raise ChargeError(f"{cell_name}: the pin capacitance run failed: {result['failed']}")
    inputs = input_files(cell_name, corner_name, build)
    chosen, groups = {}, {}
    cell_logic = None
    for pin in written:
        try:
            rows = result["pins"][pin]["states"]
        except (KeyError, TypeError):
            raise ChargeError(f"{cell_name}: the pin capacitance result has no states of pin {pin}") from None
        row = largest_state(rows)
        side_state = row.get("side_state")
        if not isinstance(side_state, dict):
            raise ChargeError(f"{cell_name} pin {pin}: the chosen row has no side state")
        if pin not in cell.inputs:
            cell_logic = cell_logic or logic.load(cell_name, build)
            refuse_driven_output(cell_logic, pin, side_state)
        chosen[pin] = row
        groups.setdefault(tuple(driven_pins(cell, pin)), []).append((pin, dict(side_state)))
    return written, chosen, list(groups.values()), inputs, provenance.sha256(path)


def assemble(cell_name, corner_name, planned, results, build="build"):
    """The record of one cell from its plan and its jobs' results."""
    written, chosen, _, inputs, digest = planned
    measured, runs, seconds = {}, 0, 0.0
    for result in results:
        measured.update(result["pins"])
        runs += result["runs"]
        seconds += result["seconds"]
    pins, found = {}, []
    for pin, values in written.items():
        if pin not in measured:
            raise ChargeError(f"{cell_name}: pin {pin} was not measured")
        row = chosen[pin]
        edge_misses = misses(pin, measured[pin], values)
        pins[pin] = {"state": row.get("state", ""), "side_state": row["side_state"],
                     "direct": row["direct"], **{k: values[k] for k in EDGES.values()},
                     **{edge: measured[pin][edge] for edge in EDGES},
                     "points": measured[pin]["points"]}
        found += edge_misses
    return {"cell": cell_name, "corner": corner_name, "bound": BOUND, "ramp": RAMP, "hold": HOLD,
            "step": RAMP / RAMP_STEPS, "runs": runs, "seconds": seconds, "inputs": inputs,
            "liberty": {"path": str(liberty.cell_path(cell_name, corner_name, build)),
                        "sha256": digest},
            "pins": pins, "misses": found}


# errors of a cell's own inputs, which fail that cell and no other
CELL_ERRORS = (ChargeError, pincap.PinCapError, liberty.LibertyError, kit.KitError,
               netlist.NetlistError, logic.LogicError, provenance.StaleError, spice.SpiceError,
               KeyError, TypeError, ValueError)


def write_failure(cell_name, corner_name, error, build="build"):
    return provenance.write_record(record_path(cell_name, corner_name, build),
                                   provenance.failure(cell_name, corner_name, error))


def run(cells, corner_name, build="build", workers=None, reports=None, command=None):
    """The check on every written pin of the cells, a record each under build/charge/CORNER.

    A cell whose plan, jobs or record fail gets a failure record and the others go on. The
    report charge_CORNER.md goes to build/reports unless another folder is named.
    Returns {cell: record}.
    """
    started = time.monotonic()
    kit.corner(corner_name)
    cells = list(dict.fromkeys(cells))
    plans, records, work, owners = {}, {}, [], []
    for cell_name in cells:
        try:
            plans[cell_name] = plan(cell_name, corner_name, build)
            decks = [deck(cell_name, corner_name, group, build) for group in plans[cell_name][2]]
        except CELL_ERRORS as error:
            records[cell_name] = provenance.failure(cell_name, corner_name, error)
            continue
        for number, (group, own) in enumerate(zip(plans[cell_name][2], decks)):
            work.append(jobs.Job(f"charge-{corner_name}-{cell_name}-{number}", pins_job,
                                 (cell_name, corner_name, group), {"build": str(build)}, own))
            owners.append(cell_name)
    results = jobs.run(work, build=build, workers=workers, desc="transient charge", keep_going=True)

    by_cell = {}
    for owner, result in zip(owners, results):
        by_cell.setdefault(owner, []).append(result)
    for cell_name, found in by_cell.items():
        failures = [r for r in found if isinstance(r, jobs.Failed)]
        if failures:
            records[cell_name] = provenance.failure(cell_name, corner_name,
                                                    "; ".join(r.error for r in failures))
            continue
        try:
            record = assemble(cell_name, corner_name, plans[cell_name], found, build)
            if input_files(cell_name, corner_name, build) != record["inputs"]:
                raise ChargeError(f"{cell_name}: an input file changed while its pins were ramped")
            records[cell_name] = record
        except CELL_ERRORS as error:
            records[cell_name] = provenance.failure(cell_name, corner_name, error)

    for cell_name in cells:
        provenance.write_record(record_path(cell_name, corner_name, build), records[cell_name])
    runs = sum(r.get("runs", 0) for r in records.values())
    busy = sum(r.get("seconds", 0.0) for r in records.values())
    for cell_name in cells:
        record = records[cell_name]
        if "failed" in record:
            print(f"transient charge {corner_name}: {cell_name} failed: {record['failed']}")
        for miss in record.get("misses", []):
            state = record["pins"][miss["pin"]]["state"]
            print(f"transient charge {corner_name}: {miss_line(cell_name, miss, state)}")
    seconds = time.monotonic() - started
    command = command or shlex.join([Path(sys.argv[0]).name] + sys.argv[1:])
    path = Path(reports or Path(build) / "reports") / f"charge_{corner_name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(records, corner_name, command, runs, seconds, build))
    print(f"transient charge {corner_name}: {len(cells)} cells, {runs} runs in {seconds:.1f} s "
          f"({busy:.1f} s in the jobs)", flush=True)
    return {cell_name: records[cell_name] for cell_name in cells}


def report(records, corner_name, command, runs, seconds, build="build"):
    """The short Markdown report of the check: one row a pin and edge, then the failed cells."""
    c = kit.corner(corner_name)
    lines = [f"# Transient charge check at {corner_name}", "",
             f"Each pin that a cell's written Liberty gives a capacitance is ramped from 0 to "
             f"{c.vdd:.2f} V and back, {RAMP * 1e6:g} us each way with {HOLD * 1e6:g} us holds, at "
             f"{c.process} and {c.temp:g} C, with the other pins at the side state of the largest "
             f"direct swing capacitance. The charge of each edge divided by VDD is held to the "
             f"pin's rise_capacitance or fall_capacitance in that Liberty within {BOUND:.0%}. "
             "Capacitances are in fF.", "",
             "| cell | pin | side state | direct | rise_capacitance | rising | error "
             "| fall_capacitance | falling | error |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failed = []
    for cell_name, record in records.items():
        if "failed" in record:
            failed.append(f"- {cell_name}: {record['failed']}")
            continue
        short = cell_name.removeprefix(f"{kit.LIBRARY}__")
        for pin, row in record["pins"].items():
            rise, fall = row["rise_capacitance"], row["fall_capacitance"]
            lines.append(f"| {short} | {pin} | {row['state'] or '-'} | {row['direct'] * 1e15:.4f} "
                         f"| {rise * 1e15:.4f} | {row['rising'] * 1e15:.4f} "
                         f"| {row['rising'] / rise - 1:+.2%} | {fall * 1e15:.4f} "
                         f"| {row['falling'] * 1e15:.4f} | {row['falling'] / fall - 1:+.2%} |")
    missed = [miss_line(cell_name, m, record["pins"][m["pin"]]["state"])
              for cell_name, record in records.items() for m in record.get("misses", [])]
    lines.append("")
    lines += ([f"- {line}" for line in missed] if missed
              else ["Every edge of every checked pin is within the bound."])
    if failed:
        lines += ["", "The check failed on these cells, which are left out:", ""] + failed
    lines += ["", f"{runs} transient runs in {seconds:.1f} s.", "",
              f"Made by `{command}` at commit {project.commit(build)}.", ""]
    return "\n".join(lines)


# gate

def problems(cell_name, corner_name, build="build"):
    """What stands between a cell and its written library in its transient charge record:
    a record that is missing, failed, garbled or stale, a written pin without a result, a
    Liberty file that differs from the one the check read, or a missed edge."""
    path = record_path(cell_name, corner_name, build)
    if not path.exists():
        return [f"{cell_name}: the transient charge check has not run ({path} not found)"]
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        return [f"{cell_name}: the transient charge record {path} is not readable JSON ({error})"]
    if not isinstance(data, dict):
        return [f"{cell_name}: the transient charge record {path} is garbled (not a record)"]
    if "failed" in data:
        return [f"{cell_name}: the transient charge check failed: {data['failed']}"]
    found = []
    try:
        pins = data["pins"]
        for pin, row in pins.items():
            found += [miss_line(cell_name, m, row["state"])
                      for m in misses(pin, row, row)]
        recorded = data["liberty"]["sha256"]
        inputs = data["inputs"]
    except (KeyError, TypeError, AttributeError, ChargeError) as error:
        return [f"{cell_name}: the transient charge record {path} is garbled ({error!r})"]
    stale = provenance.changed(inputs)
    if stale:
        found.append(f"{cell_name}: the transient charge result is stale ({'; '.join(stale)})")
    # the check stands behind a cell only as long as the file it read is there unchanged
    lib = liberty.cell_path(cell_name, corner_name, build)
    if not lib.exists():
        return found + [f"{cell_name}: {lib}, the Liberty that the transient charge check read, "
                        "is gone"]
    try:
        written = liberty.read_pin_capacitance(lib, cell_name)
    except liberty.LibertyError as error:
        return found + [f"{cell_name}: {error}"]
    if provenance.sha256(lib) != recorded:
        found.append(f"{cell_name}: {lib} differs from the Liberty that the transient charge "
                     "check read")
    unchecked = [p for p in written if p not in pins]
    if unchecked:
        found.append(f"{cell_name}: written pin {', '.join(unchecked)} has no transient charge "
                     "result")
    return found
