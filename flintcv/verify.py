"""The off-grid check of the device tables: refinement of their axes, and the gate.

Both run the device directly in ngspice, on the same decks and sweeps that make the tables,
and compare the result with table lookups (`tables.Table`, `TableSet`, `WidthPair`).

Refinement (`flint-cv refine`) works on one table of each flavour: the narrow W of the
flavour's pair at tt and 27 C. On each grid it probes the centre of every interval of one
axis at a time, crossed with every point of the other two axes, and a centre where any
lookup misses by more than REFINE_SHARE of the gate becomes a point of that axis, with the
probe's own runs as its plane of the table. The next pass probes the two halves of each
interval that gained a point, up to PASSES passes. Over temperature it runs the same device
at the centre in 1/T of each interval of the pair's table temperatures, on the grid's own
voltages, and a centre that misses becomes a table temperature, up to TEMPERATURE_PASSES
passes. What it added is written to `flintcv/refined.toml`, which every sweep reads.

The gate (`flint-cv verify`) runs a separate fixed set that refinement never sees, and none
of its points is ever added to a grid. Per flavour and grid:
- voltage: the narrow W at tt and 27 C, at the product of one third of every final interval
  of each axis, the last included, with Vgs points within 0.1 V of Vt added;
- temperature: the narrow W at one third of every final interval of its table temperatures,
  those refinement added included, so never at a table temperature, on the base AC grid's
  voltages (points of both final grids, so only the temperature is interpolated);
- width: W one third of the way from the narrow to the wide point of the pair, at 27 C, on
  the base AC grid's voltages.
Current is gated at 3% of the larger of |Id| and 1 pA (CURRENT_FLOOR);
capacitance (Cgg, Cgs, Cgd, Cgb and Cdd at 1 MHz) at 5% or 0.05 fF, whichever is larger.
A flavour of the plan whose gate did not run, or ran without one of its rows, fails.
"""

import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import devices, invariants, jobs, kit, spice, tables
from .sweep import FREQUENCIES, MIDDLE, TableError, size_check

# the gate, as the architecture's table of project checks gives it
CURRENT_BOUND = 0.03
# below this current the bound is 3% of it, 0.03 pA: ngspice's gmin of 1e-12 S puts leakage
# of about 1 pA a volt on every junction of a cell, so no cell run can tell smaller currents
# apart. It is stricter than the bound of the review's held-out draws, 3% or 1 pA, whichever
# is larger.
CURRENT_FLOOR = 1e-12
CAPACITANCE_BOUND = 0.05
CAPACITANCE_FLOOR = 0.05e-15

# A refinement probe misses at four fifths of the gate, as the NLDM refinement does. A probe
# of the voltage axes is off the grid in one axis only, while a gate point is off in all three
# and the errors of the axes add, so a DC probe misses at a third of that: with four fifths,
# pfet_g5v0d10v5 met every probe and missed the current gate by 1.15 times its bound. The AC
# probes keep four fifths, at which every flavour's AC gate is met, because a third of it grew
# the 5 V AC grids about threefold (runs of `flint-cv refine` and `flint-cv verify` made while
# this module was written, before commit 2f41051, and not at a commit).
REFINE_SHARE = 0.8
VOLTAGE_REFINE_SHARE = {"ac": REFINE_SHARE, "dc": REFINE_SHARE / 3}
PASSES = 3
TEMPERATURE_PASSES = 2

PROCESS = jobs.PAIR_PROCESS
GATE_TEMPERATURE = 27.0
PLANNED_TEMPERATURES = jobs.PAIR_TEMPERATURES
# the gate's W lies this share of the way from the narrow to the wide point of the pair
WIDTH_SHARE = 1.0 / 3.0
# Vgs gate points around Vt, and how far from a grid line each must stay
VT_OFFSETS = (-0.09, -0.05, -0.01, 0.03, 0.07)
VT_CLEARANCE = 1e-3
# a refinement temperature is rounded to this many degrees
TEMPERATURE_ROUNDING = 0.1

# name: (row, column, sign) in the 4 x 4 C matrix, terminal order (d, g, s, b)
CAPACITANCES = {"cgg": (1, 1, 1), "cgs": (1, 2, -1), "cgd": (1, 0, -1), "cgb": (1, 3, -1),
                "cdd": (0, 0, 1)}
QUANTITIES = {"ac": tuple(CAPACITANCES), "dc": ("id",)}
KINDS = ("voltage", "temperature", "width")


class VerifyError(RuntimeError):
    pass


# point sets

def one_thirds(axis):
    """One third of the way along every interval of a rising axis, the last one included."""
    axis = np.asarray(axis, dtype=float)
    return np.round(axis[:-1] + np.diff(axis) / 3.0, 9)


def centres(axis):
    axis = np.asarray(axis, dtype=float)
    return np.round(axis[:-1] + np.diff(axis) / 2.0, 9)


def near_vt(vt, axis):
    """Vgs gate points within 0.1 V of Vt, each kept VT_CLEARANCE or more off the axis points.

    A point nearer a grid line than that is moved 2 x VT_CLEARANCE up; points outside the
    axis are dropped.
    """
    axis = np.asarray(axis, dtype=float)
    found = []
    for offset in VT_OFFSETS:
        x = round(float(vt) + offset, 9)
        if np.min(np.abs(axis - x)) < VT_CLEARANCE:
            x = round(x + 2 * VT_CLEARANCE, 9)
        if axis[0] < x < axis[-1]:
            found.append(x)
    return np.array(found)


def gate_axes(grid_axes, vt):
    """The voltage gate's (Vgs, Vds, Vsb): one third of every interval, Vgs with `near_vt`."""
    gs, ds, sb = grid_axes
    return (np.unique(np.concatenate([one_thirds(gs), near_vt(vt, gs)])), one_thirds(ds),
            one_thirds(sb))


def on_grid(point_axes, grid_axes):
    """The gate values that coincide with a grid point, per axis, to 1e-9 V."""
    return [sorted(float(x) for x in p if np.min(np.abs(np.asarray(g) - x)) < 1e-9)
            for p, g in zip(point_axes, grid_axes)]


def temperature_gates(temps):
    """One third of every interval of the table temperatures, in degrees Celsius."""
    temps = sorted(float(t) for t in temps)
    return [round(a + (b - a) / 3.0, 6) for a, b in zip(temps, temps[1:])]


def temperature_centre(low, high):
    """The centre in 1/T of an interval of temperatures, rounded to TEMPERATURE_ROUNDING."""
    x = (tables.inverse_kelvin(low) + tables.inverse_kelvin(high)) / 2.0
    return round(round((1.0 / x - tables.KELVIN) / TEMPERATURE_ROUNDING) * TEMPERATURE_ROUNDING, 6)


def width_gate(widths):
    """W one third of the way into the pair, to 10 nm, since ngspice keeps six digits of W."""
    low, high = sorted(float(w) for w in widths)
    return round(low + WIDTH_SHARE * (high - low), 2)


def mesh(point_axes):
    return np.stack(np.meshgrid(*point_axes, indexing="ij"), -1).reshape(-1, 3)


# errors

def current_share(direct, looked):
    """|error| over the current bound: 3% of the larger of |Id| and the floor."""
    direct, looked = np.asarray(direct, dtype=float), np.asarray(looked, dtype=float)
    return np.abs(looked - direct) / (CURRENT_BOUND * np.maximum(np.abs(direct), CURRENT_FLOOR))


def capacitance_share(direct, looked):
    """|error| over the capacitance bound: the larger of 5% of |C| and 0.05 fF."""
    direct, looked = np.asarray(direct, dtype=float), np.asarray(looked, dtype=float)
    return np.abs(looked - direct) / np.maximum(CAPACITANCE_BOUND * np.abs(direct),
                                                CAPACITANCE_FLOOR)


def shares(quantity, direct, looked):
    share = (current_share if quantity == "id" else capacitance_share)(direct, looked)
    if not np.isfinite(share).all():
        raise VerifyError(f"{quantity}: an error is not a number (direct or looked-up value "
                          "missing)")
    return share


def quantities(grid, data):
    """{quantity: values} of one grid's direct or looked-up arrays, flattened."""
    if grid == "dc":
        return {"id": np.asarray(data["id"], dtype=float).ravel()}
    c = np.asarray(data["c"], dtype=float)
    c = c.reshape(-1, 4, 4)
    return {name: sign * c[:, i, j] for name, (i, j, sign) in CAPACITANCES.items()}


def worst(quantity, points, direct, looked):
    """The row of the largest share of the bound; on equal shares the first point."""
    share = shares(quantity, direct, looked)
    if len(share) == 0:
        raise VerifyError(f"{quantity}: no points to compare")
    i = int(np.argmax(share))
    error = (looked[i] - direct[i]) / direct[i] if direct[i] != 0 else float("inf")
    return {"quantity": quantity, "share": float(share[i]), "error": float(error),
            "direct": float(direct[i]), "looked": float(looked[i]),
            "point": [float(x) for x in points[i]], "points": int(len(share)),
            "misses": int((share > 1).sum())}


def compare(grid, points, direct, looked):
    """One worst row per quantity of the grid."""
    d, t = quantities(grid, direct), quantities(grid, looked)
    return [worst(q, points, d[q], t[q]) for q in QUANTITIES[grid]]


# direct runs

def _capacitance(y):
    return spice.capacitance(np.asarray(y).imag, np.array(FREQUENCIES)[:, None, None])


def deck(flavour, w, l, process, grid):
    return (tables.ac_deck if grid == "ac" else tables.dc_deck)(flavour, w, l, process)


class Direct:
    """Direct sweeps of one device on one grid's deck, loaded once, each cached by its axes."""

    def __init__(self, session, flavour, w, l, process, grid, build="build"):
        self.session = session
        self.fl = kit.flavour(flavour)
        self.w, self.l, self.process, self.grid = float(w), float(l), process, grid
        self.deck = deck(self.fl.name, self.w, self.l, process, grid)
        self.cache = spice.Cache(Path(build) / "cache")
        self.circuit = None
        self.device = devices.device_path(tables.ac_device(0, "d") if grid == "ac" else "m",
                                          self.fl.name)
        self.runs = 0

    def sweep(self, temp, point_axes, purpose):
        """{"c": ...} (AC, at the three frequencies) or Id, gm, gds, gmb (DC) on the axes."""
        point_axes = tuple(np.asarray(a, dtype=float) for a in point_axes)
        description = {"what": f"verify direct run, {purpose}", "grid": self.grid,
                       "axes": [a.tolist() for a in point_axes],
                       "frequencies": list(FREQUENCIES) if self.grid == "ac" else None}
        if self.grid == "ac":
            description["admittance"] = tables.ADMITTANCE_FORMAT
            description["zero_vds_taken_at"] = tables.ZERO_VDS
        key = self.cache.key(self.deck, {"temp": float(temp)}, self.process, description)
        arrays = self.cache.load(key)
        if arrays is None:
            if self.circuit is None:
                self.circuit = self.session.load(f"verify_{self.fl.short}_{self.grid}", self.deck)
            self.circuit.set(temp=float(temp))
            size_check(self.circuit, self.fl.name, self.w, self.l, self.device)
            if self.grid == "ac":
                arrays = {"y": tables.sweep_ac(self.circuit, self.fl.name, point_axes)}
            else:
                arrays = tables.sweep_dc(self.circuit, self.fl.name, point_axes)
            self.cache.store(key, arrays)
            self.runs += 1
        if self.grid == "ac":
            c = _capacitance(arrays["y"])
            return {"c": c[..., MIDDLE, :, :], "failed": tables.frequency_failures(c)}
        return {name: arrays[name] for name, _ in tables.DC_QUANTITIES}


def _failed_points(grid, direct, where):
    if grid == "ac" and direct["failed"].any():
        count = int(direct["failed"].sum())
        raise VerifyError(f"{where}: {count} direct runs fail the three-frequency rule, so the "
                          "gate cannot be decided there")


def _looked(grid, lookup, points):
    """Lookups at own-frame points as the arrays `quantities` reads."""
    if grid == "ac":
        return {"c": lookup.capacitance_at(points)}
    return {"id": lookup.current_at(points)}


class _At:
    """A TableSet or WidthPair fixed at one temperature (and W), with Table's lookups."""

    def __init__(self, source, temp, w=None):
        self.source, self.temp, self.w = source, float(temp), w

    def capacitance_at(self, points):
        if self.w is None:
            return self.source.capacitance_at(self.temp, points)
        return self.source.capacitance_at(self.temp, self.w, points)

    def current_at(self, points):
        if self.w is None:
            return self.source.current_at(self.temp, points)
        return self.source.current_at(self.temp, self.w, points)


def gate_vt(table, build="build"):
    """Vt of a table by the invariants' constant-current method, from its DC grid."""
    _, dc_axes, arrays = tables.read_grid(table.flavour.name, table.w, table.l, table.process,
                                          table.temp, "dc", build)
    return invariants.threshold(dc_axes, arrays["id"], table.w, table.l, table.label)


def base_points(flavour, grid, grid_axes):
    """The base AC axes, where the temperature and width gates run on either grid, refused
    unless every point is on the grid's final axes. The base AC points lie on the DC grid too,
    so a lookup there interpolates in temperature or width alone."""
    base = tables.base_axes(flavour, "ac")
    missing = [sorted(set(np.round(b, 9)) - set(np.round(g, 9))) for b, g in zip(base, grid_axes)]
    if any(missing):
        raise VerifyError(f"{kit.flavour(flavour).short} {grid}: base AC axis points {missing} "
                          "are not on the grid's axes")
    return base


def _grid_axes(table, grid):
    return table.ac_axes if grid == "ac" else table.dc_axes


# the gate jobs

def gate_job(session, flavour, widths, l, grid, temps, build="build"):
    """The voltage and temperature rows of one flavour's gate on one grid (narrow W deck).

    `temps` are the narrow W's table temperatures, those refinement added included; the
    temperature gate runs at one third of each of their intervals.
    """
    fl = kit.flavour(flavour)
    narrow = min(float(w) for w in widths)
    temps = sorted(float(t) for t in temps)
    start = time.perf_counter()
    tset = tables.TableSet.load(fl.name, narrow, l, PROCESS, temps, build)
    table = tset.tables[GATE_TEMPERATURE]
    direct = Direct(session, fl.name, narrow, l, PROCESS, grid, build)
    grid_axes = _grid_axes(table, grid)
    rows = []

    vt = gate_vt(table, build)
    point_axes = gate_axes(grid_axes, vt)
    clash = on_grid(point_axes, grid_axes)
    if any(clash):
        raise VerifyError(f"{table.label} {grid}: gate points {clash} lie on the grid")
    points = mesh(point_axes)
    got = direct.sweep(GATE_TEMPERATURE, point_axes, "voltage gate")
    _failed_points(grid, got, f"{table.label} {grid} voltage gate")
    for row in compare(grid, points, got, _looked(grid, table, points)):
        rows.append({**row, "kind": "voltage", "temp": GATE_TEMPERATURE, "w": narrow, "vt": vt})

    # on the base AC grid's voltages, which are points of the final grids, so that only the
    # temperature is interpolated
    base = base_points(fl.name, grid, grid_axes)
    points = mesh(base)
    for temp in temperature_gates(temps):
        if any(abs(temp - t) < 1e-6 for t in temps):
            raise VerifyError(f"{table.label}: the temperature gate {temp:g} C is a table "
                              "temperature")
        got = direct.sweep(temp, base, "temperature gate")
        _failed_points(grid, got, f"{tset.label} {grid} temperature gate at {temp:g} C")
        for row in compare(grid, points, got, _looked(grid, _At(tset, temp), points)):
            rows.append({**row, "kind": "temperature", "temp": temp, "w": narrow})
    return {"flavour": fl.name, "grid": grid, "rows": rows, "runs": direct.runs,
            "seconds": time.perf_counter() - start}


def width_job(session, flavour, widths, l, grid, build="build"):
    """The width row of one flavour's gate on one grid: W one third into the pair, at 27 C."""
    fl = kit.flavour(flavour)
    start = time.perf_counter()
    pair = tables.WidthPair.load(fl.name, widths, l, PROCESS, [GATE_TEMPERATURE], build)
    w = width_gate(widths)
    pair.share(w)
    direct = Direct(session, fl.name, w, l, PROCESS, grid, build)
    base = base_points(fl.name, grid, _grid_axes(pair.narrow.tables[GATE_TEMPERATURE], grid))
    points = mesh(base)
    got = direct.sweep(GATE_TEMPERATURE, base, "width gate")
    _failed_points(grid, got, f"{pair.label} {grid} width gate")
    rows = [{**row, "kind": "width", "temp": GATE_TEMPERATURE, "w": w}
            for row in compare(grid, points, got, _looked(grid, _At(pair, GATE_TEMPERATURE, w),
                                                          points))]
    return {"flavour": fl.name, "grid": grid, "rows": rows, "runs": direct.runs,
            "seconds": time.perf_counter() - start}


def gate_jobs(pairs, build="build"):
    """Two jobs a flavour and grid, the 5 V flavours and those with the most table
    temperatures first, so that no long job starts last."""
    work = []
    pairs = sorted(pairs, key=lambda p: (-tables.scale_of(p.flavour),
                                         -len(jobs.pair_temps(p.flavour)),
                                         kit.flavour(p.flavour).name))
    for pair in pairs:
        fl = kit.flavour(pair.flavour)
        for grid in tables.GRIDS:
            work.append(jobs.Job(f"verify_{fl.short}_{grid}", gate_job,
                                 (fl.name, pair.widths, pair.l, grid, jobs.pair_temps(fl.name),
                                  str(build))))
            work.append(jobs.Job(f"verify_width_{fl.short}_{grid}", width_job,
                                 (fl.name, pair.widths, pair.l, grid, str(build))))
    return work


# refinement

class Held:
    """One grid held in memory during refinement, looked up by the tables' own rules."""

    def __init__(self, flavour, grid, grid_axes, data):
        self.fl = kit.flavour(flavour)
        self.grid = grid
        self.axes = [np.asarray(a, dtype=float) for a in grid_axes]
        self.data = {k: np.asarray(v) for k, v in data.items()}
        self.names = tables.FRAME[self.fl.polarity]
        self.label = f"{self.fl.short} refinement {grid} grid"

    def lookup(self, points):
        if self.grid == "ac":
            return {"c": tables.trilinear(self.axes, self.data["c"], self.data["failed"], points,
                                          self.names, self.label)}
        spline = tables.ln_ratio_spline(self.axes, self.data["id"], self.label)
        points = tables.snap_many(self.axes, points, self.names, self.label)
        return {"id": points[:, 1] * np.exp(spline(points))}

    def insert(self, dim, values, planes):
        """Add points to one axis, with their planes of data (the probe's arrays at them)."""
        order = np.argsort(np.concatenate([self.axes[dim], values]), kind="stable")
        self.axes[dim] = np.concatenate([self.axes[dim], values])[order]
        for key in self.data:
            joined = np.concatenate([self.data[key], planes[key]], axis=dim)
            self.data[key] = np.take(joined, order, axis=dim)


def plane_shares(grid, probe_axes, dim, got, looked):
    """The worst share of the bound in each plane of the probe along `dim`, over quantities,
    and whether a plane holds a direct run that failed the three-frequency rule."""
    shape = tuple(len(a) for a in probe_axes)
    d, t = quantities(grid, got), quantities(grid, looked)
    share = np.max([shares(q, d[q], t[q]).reshape(shape) for q in QUANTITIES[grid]], axis=0)
    failed = got["failed"] if grid == "ac" else np.zeros(shape, dtype=bool)
    share = np.where(failed, 0.0, share)
    other = tuple(x for x in range(3) if x != dim)
    return share.max(axis=other), failed.any(axis=other)


def refine_job(session, flavour, w, l, grid, build="build", share=None):
    """Refine one grid's axes on one device at tt and 27 C, from the base axes.

    Returns the points added to each axis, the probe count and the passes that probed.
    """
    fl = kit.flavour(flavour)
    limit = share
    start = time.perf_counter()
    direct = Direct(session, fl.name, w, l, PROCESS, grid, build)
    base = tables.base_axes(fl.name, grid)
    held = Held(fl.name, grid, base, _held_data(grid, direct.sweep(GATE_TEMPERATURE, base,
                                                                   "refinement base")))
    probed = [set(), set(), set()]
    probes, passes, refused = 0, 0, []
    for _ in range(PASSES):
        probed_this_pass = False
        for dim in range(3):
            axis = held.axes[dim]
            todo = [i for i in range(len(axis) - 1)
                    if (round(axis[i], 9), round(axis[i + 1], 9)) not in probed[dim]]
            if not todo:
                continue
            probed_this_pass = True
            centre = np.round((axis[todo] + axis[np.array(todo) + 1]) / 2.0, 9)
            probe_axes = list(held.axes)
            probe_axes[dim] = centre
            got = direct.sweep(GATE_TEMPERATURE, probe_axes, "refinement probe")
            points = mesh(probe_axes)
            share, failed = plane_shares(grid, probe_axes, dim, got, held.lookup(points))
            probes += len(points)
            for i in todo:
                probed[dim].add((round(axis[i], 9), round(axis[i + 1], 9)))
            miss = share > (VOLTAGE_REFINE_SHARE[grid] if limit is None else limit)
            refused += [f"{tables.AXIS_KEYS[dim]} {x:g}" for x in centre[miss & failed]]
            take = np.flatnonzero(miss & ~failed)
            if len(take):
                planes = {k: np.take(v, take, axis=dim)
                          for k, v in _held_data(grid, got).items()}
                held.insert(dim, centre[take], planes)
        if not probed_this_pass:
            break
        passes += 1
    added = {key: sorted(float(x) for x in np.setdiff1d(np.round(final, 9), np.round(b, 9)))
             for key, final, b in zip(tables.AXIS_KEYS, held.axes, base)}
    return {"flavour": fl.name, "grid": grid, "w": float(w), "l": float(l), "added": added,
            "probes": probes, "passes": passes, "refused": refused,
            "seconds": time.perf_counter() - start}


def _held_data(grid, got):
    if grid == "ac":
        return {"c": got["c"], "failed": got["failed"]}
    return {"id": got["id"]}


def temperature_probe_job(session, flavour, w, l, grid, temps, probe_temps, build="build"):
    """The worst share of the bound at each probe temperature, on the grid's own voltages."""
    fl = kit.flavour(flavour)
    tset = tables.TableSet.load(fl.name, w, l, PROCESS, temps, build)
    direct = Direct(session, fl.name, w, l, PROCESS, grid, build)
    grid_axes = _grid_axes(tset.tables[GATE_TEMPERATURE], grid)
    points = mesh(grid_axes)
    found = {}
    for temp in probe_temps:
        got = direct.sweep(temp, grid_axes, "temperature refinement probe")
        _failed_points(grid, got, f"{tset.label} {grid} temperature probe at {temp:g} C")
        rows = compare(grid, points, got, _looked(grid, _At(tset, temp), points))
        found[float(temp)] = max(r["share"] for r in rows)
    return {"flavour": fl.name, "grid": grid, "shares": found}


def write_refined(records, path=None, command="flint-cv refine", made_at=None):
    """Write the refinement file that `tables.axes` reads, one table a flavour."""
    path = Path(path or tables.REFINED)
    lines = ["# Points and temperatures that `flint-cv refine` added to the device grids, per "
             "flavour.",
             f"# Generated by flintcv/verify.py: `{command}` at commit {made_at or commit()}.",
             "# Each flavour's record was refined on the narrow W of its pair at tt and 27 C "
             "(temperatures on the same W at tt).", ""]
    for flavour in sorted(records):
        entry = records[flavour]
        lines += [f"[{flavour}]", f"size = [{entry['w']!r}, {entry['l']!r}]",
                  "temperatures = [" + ", ".join(repr(float(t)) for t in entry["temperatures"])
                  + "]", f"temperature_probes = {int(entry['temperature_probes'])}", ""]
        for grid in tables.GRIDS:
            g = entry[grid]
            lines.append(f"[{flavour}.{grid}]")
            for key in tables.AXIS_KEYS:
                lines.append(f"{key} = [" + ", ".join(repr(float(x)) for x in g[key]) + "]")
            lines += [f"probes = {int(g['probes'])}", f"passes = {int(g['passes'])}",
                      "refused = [" + ", ".join(json.dumps(x) for x in g["refused"]) + "]", ""]
    tmp = path.with_suffix(".toml.tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(path)
    tables.refined_file.cache_clear()
    return path


def refine(pairs, build="build", workers=None, command="flint-cv refine"):
    """Refine every flavour's voltage axes and temperatures and write `flintcv/refined.toml`.

    Returns the problems: a job that failed leaves its flavour's record as it was.
    """
    pairs = list(pairs)
    start = time.perf_counter()
    # the commit before the first write, which itself changes the file
    made_at = commit()
    problems = []
    records = {}
    work = [jobs.Job(f"refine_{kit.flavour(p.flavour).short}_{grid}", refine_job,
                     (kit.flavour(p.flavour).name, min(p.widths), p.l, grid, str(build)))
            for p in pairs for grid in tables.GRIDS]
    for r in jobs.run(work, build=build, workers=workers, desc="refinement", keep_going=True):
        if isinstance(r, jobs.Failed):
            problems.append(f"refinement job {r.name} failed: {r.error}")
            continue
        entry = records.setdefault(r["flavour"], {"w": r["w"], "l": r["l"], "temperatures": [],
                                                  "temperature_probes": 0})
        entry[r["grid"]] = {**r["added"], "probes": r["probes"], "passes": r["passes"],
                            "refused": r["refused"]}
        print(f"  {kit.flavour(r['flavour']).short} {r['grid']}: added "
              + ", ".join(f"{len(v)} {k}" for k, v in r["added"].items())
              + f" in {r['passes']} passes, {r['probes']} probe points, {r['seconds']:.1f} s"
              + (f", refused (failed runs) {', '.join(r['refused'])}" if r["refused"] else ""))
    complete = {f: e for f, e in records.items() if all(g in e for g in tables.GRIDS)}
    write_refined(complete, command=command, made_at=made_at)

    # temperatures, on the refined voltage axes
    temps = {f: list(PLANNED_TEMPERATURES) for f in complete}
    probed = {f: set() for f in complete}
    chosen = {kit.flavour(p.flavour).name: p for p in pairs}
    for _ in range(TEMPERATURE_PASSES):
        sets = [jobs.TableSet(f, min(chosen[f].widths), chosen[f].l, PROCESS, tuple(temps[f]),
                              tables.GRIDS) for f in complete]
        _, failed = jobs.run_sets(sets, build, workers, tables.GRIDS)
        if failed:
            problems += [f"refinement tables of {kit.flavour(k[0]).short} {k[1]:g}/{k[2]:g}: {v}"
                         for k, v in failed.items()]
            break
        asks = {}
        for f in complete:
            ts = sorted(temps[f])
            asks[f] = [temperature_centre(a, b) for a, b in zip(ts, ts[1:])
                       if (a, b) not in probed[f]]
            probed[f].update((a, b) for a, b in zip(ts, ts[1:]))
        work = [jobs.Job(f"refine_temperature_{kit.flavour(f).short}_{grid}",
                         temperature_probe_job,
                         (f, min(chosen[f].widths), chosen[f].l, grid, tuple(sorted(temps[f])),
                          tuple(asks[f]), str(build)))
                for f in complete if asks[f] for grid in tables.GRIDS]
        if not work:
            break
        missed = {}
        for r in jobs.run(work, build=build, workers=workers, desc="temperature refinement",
                          keep_going=True):
            if isinstance(r, jobs.Failed):
                problems.append(f"temperature refinement job {r.name} failed: {r.error}")
                continue
            complete[r["flavour"]]["temperature_probes"] += len(r["shares"])
            for t, share in r["shares"].items():
                print(f"  {kit.flavour(r['flavour']).short} {r['grid']} at {t:g} C: worst "
                      f"{share:.3g} of the bound")
                if share > REFINE_SHARE:
                    missed.setdefault(r["flavour"], set()).add(t)
        if problems or not missed:
            break
        for f, ts in missed.items():
            temps[f] = sorted(set(temps[f]) | ts)
            complete[f]["temperatures"] = sorted(t for t in temps[f]
                                                 if t not in PLANNED_TEMPERATURES)
        write_refined(complete, command=command, made_at=made_at)
    for f, e in sorted(complete.items()):
        print(f"  {kit.flavour(f).short}: temperatures added: "
              + (", ".join(f"{t:g} C" for t in e["temperatures"]) or "none"))
    write_refined(complete, command=command, made_at=made_at)
    print(f"refine: {len(complete)} flavours in {time.perf_counter() - start:.1f} s, "
          f"{len(problems)} problems", flush=True)
    return problems


# verdicts

def verdicts(pairs, results):
    """(rows, problems): every row of every flavour, and what fails.

    A flavour fails when a row misses, when one of its jobs failed, or when a kind of row is
    missing on a grid.
    """
    problems = []
    rows = []
    by_flavour = {}
    for r in results:
        if isinstance(r, jobs.Failed):
            problems.append(f"verify job {r.name} failed: {r.error}")
            continue
        by_flavour.setdefault(r["flavour"], []).extend({**row, "grid": r["grid"]}
                                                       for row in r["rows"])
    for pair in pairs:
        fl = kit.flavour(pair.flavour)
        found = by_flavour.get(fl.name, [])
        for grid in tables.GRIDS:
            for kind in KINDS:
                have = {row["quantity"] for row in found
                        if row["grid"] == grid and row["kind"] == kind}
                if set(QUANTITIES[grid]) - have:
                    problems.append(f"{fl.short}: the {kind} gate on the {grid} grid did not run "
                                    f"for {', '.join(sorted(set(QUANTITIES[grid]) - have))}")
        for row in found:
            row = {**row, "flavour": fl.name}
            rows.append(row)
            if row["share"] > 1:
                problems.append(f"{fl.short} {row['kind']} gate: {line(row)}")
    unknown = sorted(set(by_flavour) - {kit.flavour(p.flavour).name for p in pairs})
    if unknown:
        problems.append(f"verify results of flavours not in the plan: {', '.join(unknown)}")
    return rows, problems


def bias_text(flavour, point):
    names = tables.FRAME[kit.flavour(flavour).polarity]
    return ", ".join(f"{n} {x:.4g}" for n, x in zip(names, point)) + " V"


def line(row):
    unit, scale = ("A", 1.0) if row["quantity"] == "id" else ("fF", 1e15)
    error = f"{100 * row['error']:+.3g}%" if np.isfinite(row["error"]) else "inf"
    return (f"{row['quantity']} worst {row['share']:.3g} of its bound ({error}, "
            f"{row['looked'] * scale:.4g} against {row['direct'] * scale:.4g} {unit} direct) at "
            f"{bias_text(row['flavour'], row['point'])}, {row['temp']:g} C, W {row['w']:g} um; "
            f"{row['misses']} of {row['points']} points outside")


def summary_lines(rows):
    """One line a flavour, kind and grid: its worst quantity."""
    out = []
    groups = {}
    for row in rows:
        groups.setdefault((row["flavour"], row["kind"], row["grid"]), []).append(row)
    for (flavour, kind, grid), found in sorted(groups.items()):
        top = max(found, key=lambda r: r["share"])
        verdict = "met" if all(r["share"] <= 1 for r in found) else "MISS"
        out.append(f"  {kit.flavour(flavour).short:15} {kind:11} {grid}: {verdict}, {line(top)}")
    return out


def run_gate(pairs, build="build", workers=None, report_path=None, command=None):
    """Run every flavour's gate, print a row a flavour, kind and grid, write the report and
    return the problems."""
    pairs = list(pairs)
    if not pairs:
        raise VerifyError("no W pairs to gate")
    start = time.perf_counter()
    results = jobs.run(gate_jobs(pairs, build), build=build, workers=workers,
                       desc="off-grid gate", keep_going=True)
    rows, problems = verdicts(pairs, results)
    for text in summary_lines(rows):
        print(text)
    for text in problems:
        print(f"  {text}")
    out = Path(build) / "verify"
    out.mkdir(parents=True, exist_ok=True)
    (out / "gate.json").write_text(json.dumps(rows, indent=1) + "\n")
    path = Path(report_path or Path(build) / "reports" / "verify.md")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(pairs, rows, problems, command or "flint-cv verify", commit()))
    print(f"  {path}")
    print(f"verify: {len(pairs)} flavours, {len(rows)} rows, {len(problems)} problems in "
          f"{time.perf_counter() - start:.1f} s", flush=True)
    return problems


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, cwd=Path(__file__).parent)
        head = done.stdout.strip() if done.returncode == 0 else ""
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                               cwd=Path(__file__).parent).stdout.strip()
    except OSError:
        return "unknown (git not found)"
    if not head:
        return "unknown (not a git checkout)"
    return head + (" with changes not committed" if dirty else "")


def report(pairs, rows, problems, command, made_at):
    lines = ["# Off-grid check of the device tables", "",
             f"Made by `{command}` at commit {made_at}.", "",
             "Every row compares table lookups with the device run directly in ngspice at points "
             "that no grid holds and that refinement never probed. Voltage: the narrow W of each "
             "flavour's pair at tt and 27 C, at one third of every final interval of each axis "
             "(all three off the grid at once) with Vgs points within 0.1 V of Vt added. "
             "Temperature: the narrow W at one third of every interval of its final table "
             "temperatures, on the base AC grid's voltages (points of both final grids). Width: W "
             "one third of the way into the pair, at 27 C, on the base AC grid's voltages. "
             f"Bounds: Id {100 * CURRENT_BOUND:g}% of the larger of |Id| and "
             f"{CURRENT_FLOOR * 1e12:g} pA; Cgg, Cgs, Cgd, Cgb and Cdd at 1 MHz "
             f"{100 * CAPACITANCE_BOUND:g}% or {CAPACITANCE_FLOOR * 1e15:g} fF, whichever is "
             "larger. Share is the worst error over its bound; 1 is the bound.", "",
             "## Refinement", "",
             "Refinement ran `flint-cv refine` on the narrow W of each pair at tt and 27 C: the "
             f"centre of every interval of one axis at a time, crossed with the other two axes, up "
             f"to {PASSES} passes, and the centre in 1/T of every temperature interval on the grid's "
             f"voltages, up to {TEMPERATURE_PASSES} passes. A voltage centre beyond "
             f"{VOLTAGE_REFINE_SHARE['ac']:.3g} (AC) or {VOLTAGE_REFINE_SHARE['dc']:.3g} (DC) of "
             f"the bound became a grid point, and a temperature centre beyond {REFINE_SHARE:g} a "
             "table temperature. Its record "
             "is flintcv/refined.toml, which names the command and commit that wrote it.", "",
             "| flavour | W/L (um) | grid | points added (Vgs, Vds, Vsb) | axes after | passes | "
             "probe points | temperatures added | temperature probes |",
             "|---|---|---|---|---|---|---|---|---|"]
    for pair in pairs:
        fl = kit.flavour(pair.flavour)
        entry = tables.refined(fl.name)
        for grid in tables.GRIDS:
            base = tables.base_axes(fl.name, grid)
            final = tables.axes(fl.name, grid)
            added = ", ".join(str(len(f) - len(b)) for b, f in zip(base, final))
            shape = " x ".join(str(len(a)) for a in final)
            if entry is None:
                lines.append(f"| {fl.short} | {min(pair.widths):g}/{pair.l:g} | {grid} | no "
                             "refinement record | " + f"{shape} | | | | |")
                continue
            temps = ", ".join(f"{t:g} C" for t in entry["temperatures"]) or "none"
            lines.append(f"| {fl.short} | {min(pair.widths):g}/{pair.l:g} | {grid} | {added} | "
                         f"{shape} | {entry[grid].get('passes', '')} | "
                         f"{entry[grid].get('probes', '')} | {temps} | "
                         f"{entry.get('temperature_probes', '')} |")
    lines += ["", "## Gate", "",
              "| flavour | kind | grid | quantity | share | error | looked up | direct | bias | "
              "temp (C) | W (um) | outside |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda r: (r["flavour"], KINDS.index(r["kind"]), r["grid"],
                                           r["temp"], r["quantity"])):
        unit, scale = ("A", 1.0) if row["quantity"] == "id" else ("fF", 1e15)
        error = f"{100 * row['error']:+.3g}%" if np.isfinite(row["error"]) else "inf"
        lines.append(f"| {kit.flavour(row['flavour']).short} | {row['kind']} | {row['grid']} | "
                     f"{row['quantity']} | {row['share']:.3f} | {error} | "
                     f"{row['looked'] * scale:.4g} {unit} | {row['direct'] * scale:.4g} {unit} | "
                     f"{bias_text(row['flavour'], row['point'])} | {row['temp']:g} | "
                     f"{row['w']:g} | {row['misses']} of {row['points']} |")
    lines += ["", "## Problems", ""]
    lines += [f"- {p}" for p in problems] or ["none"]
    return "\n".join(lines) + "\n"
