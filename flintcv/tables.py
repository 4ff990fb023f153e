"""Device tables: one device swept in ngspice, written as NumPy archives, and looked up.

A job sweeps one flavour and size at one process corner, over every requested temperature,
on one of two grids. The AC grid comes from a batched deck with four copies of the device a
Vgs point, one terminal excited in each, so one AC analysis gives the 4 x 4 admittance of a
whole Vgs row. The DC grid comes from nested `.dc` sweeps with the device's own Id, gm, gds
and gmbs saved. Lookups read the written files back, never the sweep's memory.
"""

import bisect
import functools
import hashlib
import inspect
import json
import math
import time
import tomllib
from pathlib import Path

import numpy as np

from . import devices, kit, spice
from .sweep import (AGREEMENT, FRAME, FREQUENCIES, MIDDLE, NODE_SIGN, TableError, cached_sweeps,
                    checked_sidecar, frequency_label, ladder, size_check, table_path, template)

GRIDS = ("ac", "dc")
# every sweep of a device: the two grids and the junction table
SWEEPS = GRIDS + ("junction",)
TERMINALS = ("d", "g", "s", "b")
SNAP = 1e-6

# drain and source exchanged, terminal order (d, g, s, b)
SWAP = [2, 1, 0, 3]

SIDECAR_KEYS = ("format", "grid", "flavour", "polarity", "w", "l", "process", "temperature",
                "axes", "arrays", "biases", "failed", "file", "file_sha256", "cache_key", "models",
                "ngspice", "instance", "bin")
FORMAT = "flint-cv device table 2"

# The sign and order of the admittance that `sweep_ac` makes and the cache stores. It is part
# of the AC cache key, so a change here must change the version, and no entry written under
# another convention is ever read.
ADMITTANCE_FORMAT = ("Y[i, j] = current into terminal i per volt on terminal j, terminals d g s b; "
                     "version 1")

# Vgs points a batched AC analysis holds. ngspice's cost per device of one analysis grows
# with the circuit's size, so a few slots altered chunk by chunk beat one deck of the whole
# axis (`flint-cv bench` prints the cost a bias).
CHUNK = 4

# The Vds = 0 row of the AC grid is taken at this small positive Vds. At exactly 0 V BSIM4
# picks forward or reverse mode by the sign of the solver's residue on the internal drain and
# source nodes, and the four copies of one bias did not always agree: the gate row of a
# pfet_01v8_hvt 1.0/0.15 at ss 125 C, Vgs = Vds = 0, Vsb = -0.1 V failed to close by 30% of
# Cgg. The forward limit is what the lookups want, since they swap drain and source below zero.
ZERO_VDS = 1e-5

# the key=value words of an instance line that `check_instance` leaves out
INSTANCE_IGNORED = ("m",)


# axes

# Vgs runs from minus the swept supply to plus it. Below FINE_START only devices that are
# off in stacks sit there, so the axis takes COARSE steps (times the flavour's scale).
FINE_START = -0.3
COARSE = 0.1


def scale_of(flavour):
    """The step scale of a flavour's grids: 2 for the 5 V devices, 1 for the others."""
    return 2.0 if kit.flavour(flavour).high_voltage else 1.0


def gs_pieces(flavour, grid):
    """The Vgs axis of a grid as its evenly stepped runs: (first, last, step), coarse first.

    The coarse run climbs from minus the swept supply in COARSE steps and stops short of
    FINE_START; the fine run starts there and ends at the supply.
    """
    fl = kit.flavour(flavour)
    scale = scale_of(fl.name)
    fine = {"ac": 0.05, "dc": 0.0125}.get(grid)
    if fine is None:
        raise TableError(f"unknown grid '{grid}' (known: {', '.join(GRIDS)})")
    coarse = [x for x in ladder(-fl.supply, COARSE * scale, FINE_START) if x < FINE_START - 1e-9]
    pieces = [(coarse[0], coarse[-1], round(COARSE * scale, 9)),
              (FINE_START, fl.supply, round(fine * scale, 9))]
    for first, last, step in pieces:
        count = (last - first) / step
        if abs(count - round(count)) > 1e-6:
            raise TableError(f"{fl.short}: {first:g} to {last:g} V is not a whole number of "
                             f"{step:g} V steps")
    return pieces


# the points and temperatures that `flint-cv refine` added, per flavour (written by verify.py)
REFINED = Path(__file__).parent / "refined.toml"
AXIS_KEYS = ("gs", "ds", "sb")


@functools.lru_cache(maxsize=None)
def refined_file(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"refinement file not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML ({error})") from None
    return data


def refined(flavour, path=None):
    """The refinement record of one flavour: {"ac": {...}, "dc": {...}, "temperatures": [...]},
    or None where `flint-cv refine` left no record of it.

    Each grid's entry holds the points added to each axis under "gs", "ds" and "sb".
    """
    fl = kit.flavour(flavour)
    path = path or REFINED
    entry = refined_file(str(path)).get(fl.name)
    if entry is None:
        return None
    try:
        for grid in GRIDS:
            for key in AXIS_KEYS:
                values = entry[grid][key]
                if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                    raise TypeError(f"{grid}.{key} holds something other than numbers")
        temps = entry["temperatures"]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in temps):
            raise TypeError("temperatures holds something other than numbers")
    except (KeyError, TypeError) as error:
        raise TableError(f"{path}: the record of {fl.name} is garbled ({error})") from None
    return entry


def served_temps(flavour, temps):
    """The table temperatures of a set: `temps` with the temperatures that refinement gave the
    flavour strictly inside their span, which those intervals need for current in 1/T."""
    temps = sorted({float(t) for t in temps})
    if not temps:
        raise TableError(f"{kit.flavour(flavour).short}: no table temperature")
    entry = refined(flavour)
    added = [] if entry is None else [float(t) for t in entry["temperatures"]]
    return tuple(sorted(set(temps) | {t for t in added if temps[0] < t < temps[-1]}))


def corner_temps(flavour, corner_name):
    """The table temperatures that a lookup of one flavour at a Liberty corner reads: the
    corner's own and those that refinement added between them."""
    return served_temps(flavour, kit.corner(corner_name).table_temps)


def axes(flavour, grid):
    """The (Vgs, Vds, Vsb) axes of one grid in the device's own frame, in volts: the base
    axes with the points that refinement added (`refined`)."""
    base = base_axes(flavour, grid)
    entry = refined(flavour)
    if entry is None:
        return base
    result = []
    for axis, key in zip(base, AXIS_KEYS):
        added = np.round(np.array(entry[grid][key], dtype=float), 9)
        if len(added) and ((added <= axis[0]) | (added >= axis[-1])).any():
            raise TableError(f"{REFINED}: a {grid} {key} point of {flavour} lies outside the axis "
                             f"{axis[0]:g} to {axis[-1]:g} V")
        result.append(np.unique(np.concatenate([axis, added])))
    return tuple(result)


def base_axes(flavour, grid):
    """The (Vgs, Vds, Vsb) axes of one grid before refinement, sized from the supply."""
    fl = kit.flavour(flavour)
    scale = scale_of(fl.name)
    top = fl.supply
    gs = [round(first + k * step, 9) for first, last, step in gs_pieces(fl.name, grid)
          for k in range(int(round((last - first) / step)) + 1)]
    if grid == "ac":
        ds = [0.0, 0.01 * scale, 0.025 * scale, 0.05 * scale] + ladder(0.1 * scale, 0.1 * scale, top)
        sb = [-0.1, 0.0] + ladder(0.4 * scale, 0.4 * scale, top)
    else:
        ds = [0.0, 0.01 * scale] + ladder(0.025 * scale, 0.025 * scale, top)
        sb = [-0.1] + ladder(0.0, 0.1 * scale, top)
    return tuple(np.round(np.array(a, dtype=float), 9) for a in (gs, ds, sb))


def stored_arrays(grid, shape):
    """{name: [dtype, shape]} of the arrays a table file of one grid holds, bias axes first.

    AC: "c" over the three frequencies and "g" at 1 MHz, and "failed" as booleans. DC: "id",
    "gm", "gds" and "gmb". Numbers are float64, as ngspice gives them.
    """
    shape = [int(n) for n in shape]
    if grid == "ac":
        return {"c": ["float64", shape + [len(FREQUENCIES), 4, 4]], "g": ["float64", shape + [4, 4]],
                "failed": ["bool", shape]}
    if grid == "dc":
        return {name: ["float64", shape] for name, _ in DC_QUANTITIES}
    raise TableError(f"unknown grid '{grid}' (known: {', '.join(GRIDS)})")


def frequency_failures(c):
    """Biases whose gate row disagrees between the three frequencies.

    `c` holds capacitance matrices over the frequencies on its last three axes
    (..., 3, 4, 4). A bias fails when any gate-row entry (Cgd, Cgg, Cgs, Cgb as C[g, j])
    spreads, largest less smallest over the three frequencies, by more than 1% of Cgg at
    1 MHz, or when Cgg at 1 MHz is not positive or a gate-row entry is not finite.
    """
    c = np.asarray(c, dtype=float)
    if c.shape[-3:] != (len(FREQUENCIES), 4, 4):
        raise TableError(f"capacitance array of shape {c.shape} is not (..., 3, 4, 4)")
    gate = c[..., 1, :]
    cgg = c[..., MIDDLE, 1, 1]
    finite = np.isfinite(gate).all(axis=(-2, -1))
    with np.errstate(invalid="ignore"):
        spread = gate.max(axis=-2) - gate.min(axis=-2)
        apart = (spread > AGREEMENT * np.abs(cgg)[..., None]).any(axis=-1)
        return ~finite | ~(cgg > 0) | apart


# decks

def _number(value):
    return f"{float(value):.9g}"


def source_line(name, node, sign, value):
    plus, minus = (node, "0") if sign > 0 else ("0", node)
    return f"{name} {plus} {minus} dc {_number(value)}"


def ac_device(i, excited):
    # `show` prints the instance and model name in 21 characters, so a longer device name
    # would cut the bin number off
    return f"{excited}{i}"


def ac_deck(flavour, w, l, process):
    """The batched AC deck: CHUNK Vgs slots of four device copies each, fed from shared sources.

    The sweep sets the slots' Vgs sources to one chunk of the axis at a time.
    """
    fl = kit.flavour(flavour)
    kit.model_files(process)
    gs_name, ds_name, sb_name = FRAME[fl.polarity]
    gs_sign, ds_sign, sb_sign = NODE_SIGN[fl.polarity]
    rows = []
    for i in range(CHUNK):
        rows += ["", f"* Vgs slot {i}", source_line(f"{gs_name}_{i}", f"ng_{i}", gs_sign, 0.0)]
        shared = {"d": "nd", "g": f"ng_{i}", "s": "0", "b": "nb"}
        for excited in TERMINALS:
            nodes = {t: f"{t}_{i}_{excited}" for t in TERMINALS}
            for t in TERMINALS:
                ac = " ac 1" if t == excited else ""
                rows.append(f"vm{t}_{i}_{excited} {nodes[t]} {shared[t]} dc 0{ac}")
            rows.append(devices.instance(ac_device(i, excited), nodes["d"], nodes["g"], nodes["s"],
                                         nodes["b"], fl.name, w, l))
    return template("ac_batched.spice").substitute(
        flavour=fl.name, models=kit.models_lib(), process=process, chunk=CHUNK,
        drain=source_line(ds_name, "nd", ds_sign, 0.0), body=source_line(sb_name, "nb", sb_sign, 0.0),
        rows="\n".join(rows))


def chunks(values):
    """The Vgs axis in runs of CHUNK slots, the last run padded with its own last value."""
    values = list(values)
    runs = []
    for start in range(0, len(values), CHUNK):
        run = values[start:start + CHUNK]
        runs.append((start, len(run), run + [run[-1]] * (CHUNK - len(run))))
    return runs


DC_QUANTITIES = (("id", "id"), ("gm", "gm"), ("gds", "gds"), ("gmb", "gmbs"))


def dc_deck(flavour, w, l, process):
    fl = kit.flavour(flavour)
    kit.model_files(process)
    names = FRAME[fl.polarity]
    signs = NODE_SIGN[fl.polarity]
    device = devices.device_path("m", fl.name)
    saves = [f"@{device}[{p}]" for _, p in DC_QUANTITIES] + ["v(g)", "v(d)", "v(b)"]
    return template("dc_sweep.spice").substitute(
        flavour=fl.name, models=kit.models_lib(), process=process,
        gate=source_line(names[0], "g", signs[0], 0.0), drain=source_line(names[1], "d", signs[1], 0.0),
        body=source_line(names[2], "b", signs[2], 0.0),
        device=devices.instance("m", "d", "g", "0", "b", fl.name, w, l),
        saves=" ".join(saves))


def _instance_words(line, where, which):
    """The key=value words of an instance line as numbers, keys in lower case."""
    words = line.split() if isinstance(line, str) else []
    if words and "=" in words[0]:
        raise TableError(f"{where}: {which} '{line}' has no instance name")
    found = {}
    for word in words[1:]:
        if "=" not in word:
            if found:
                raise TableError(f"{where}: {which} '{line}' has the word '{word}' after its "
                                 "parameters")
            continue
        key, value = word.split("=", 1)
        try:
            number = float(value)
        except ValueError:
            number = None
        if not key or number is None or not np.isfinite(number):
            raise TableError(f"{where}: {which} '{line}' has '{word}', not key=number")
        if key.lower() in found:
            raise TableError(f"{where}: {which} '{line}' sets {key.lower()} twice")
        found[key.lower()] = number
    if not found:
        raise TableError(f"{where}: {which} {line!r} is not an instance line with parameters")
    return found


def check_instance(table_line, device_line, where):
    """Refuse a device whose instance line differs from the line its table was swept with.

    Both lines are read as the `key=value` words that `devices.instance()` writes (w, l, ad,
    as, pd, ps, sa, sb, sd), compared as numbers to a relative 1e-9. Node names, the
    instance name, the model and m are left out. A key in one line and not the other is a
    difference, and so is any further key whose values differ.
    """
    _same_instance((device_line, "the device line"), (table_line, "the table's line"), where)


def _same_instance(first, second, where):
    (line_a, name_a), (line_b, name_b) = first, second
    a = _instance_words(line_a, where, name_a)
    b = _instance_words(line_b, where, name_b)
    differences = []
    for key in sorted((set(a) | set(b)) - set(INSTANCE_IGNORED)):
        if key not in a or key not in b:
            holder, other = (name_a, name_b) if key in a else (name_b, name_a)
            value = a.get(key, b.get(key))
            differences.append(f"{key}={value:.9g} in {holder}, absent from {other}")
        elif not math.isclose(a[key], b[key], rel_tol=1e-9, abs_tol=0):
            differences.append(f"{key}={a[key]:.9g} in {name_a}, {b[key]:.9g} in {name_b}")
    if differences:
        raise TableError(f"{where}: {name_a} and {name_b} differ: {'; '.join(differences)}"
                         f"\n  {name_a}: {line_a}\n  {name_b}: {line_b}")


# sweeps

def _ac_names(count):
    return [f"vm{t}_{i}_{e}#branch" for i in range(count) for e in TERMINALS for t in TERMINALS]


def sweep_ac(circuit, flavour, grid_axes=None):
    """The admittance Y[gs, ds, sb, frequency, i, j] at the circuit's temperature.

    Y[..., i, j] is the AC current into terminal i per volt on terminal j, the convention
    that ADMITTANCE_FORMAT names in the cache key: a change to it here must change its version.
    `grid_axes` are the (Vgs, Vds, Vsb) to sweep, the flavour's AC axes when left out.
    """
    fl = kit.flavour(flavour)
    gs, ds, sb = axes(fl.name, "ac") if grid_axes is None else grid_axes
    gs_name, ds_name, sb_name = FRAME[fl.polarity]
    names = _ac_names(CHUNK)
    analysis = f"ac lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"
    y = np.empty((len(gs), len(ds), len(sb), len(FREQUENCIES), 4, 4), dtype=complex)
    for k, vsb in enumerate(sb):
        for j, vds in enumerate(ds):
            circuit.set(sources={ds_name: vds if vds > 0 else ZERO_VDS, sb_name: vsb})
            for start, count, slots in chunks(gs):
                circuit.set(sources={f"{gs_name}_{i}": v for i, v in enumerate(slots)})
                result = circuit.run(analysis, names + ["frequency"])
                if not np.allclose(result["frequency"].real, FREQUENCIES, rtol=1e-9, atol=0):
                    raise TableError(f"{circuit.deck_path}: AC frequencies "
                                     f"{result['frequency'].real} are not {FREQUENCIES}")
                # measurement sources point from the terminal to the shared node
                currents = -np.stack([result[n] for n in names])
                block = currents.reshape(CHUNK, 4, 4, len(FREQUENCIES)).transpose(0, 3, 2, 1)
                y[start:start + count, j, k] = block[:count]
    return y


def even_runs(values):
    """Split a rising axis into runs, left to right, as (indices, step).

    A run is three or more points a constant step apart and grows as long as the step holds;
    a point that starts no such run is a run of its own, with step None.
    """
    values = np.asarray(values, dtype=float)
    runs = []
    i = 0
    while i < len(values):
        end = i
        if i + 2 < len(values):
            step = values[i + 1] - values[i]
            while end + 1 < len(values) and abs(values[end + 1] - values[end] - step) < 1e-9:
                end += 1
        if end - i >= 2:
            runs.append((list(range(i, end + 1)), round(float(values[i + 1] - values[i]), 9)))
            i = end + 1
        else:
            runs.append(([i], None))
            i += 1
    return runs


def _gs_runs(flavour, gs):
    """The inner Vgs sweeps of a DC grid as (indices, .dc range words).

    The flavour's own evenly stepped pieces (`gs_pieces`) are kept whole where the axis holds
    every point of one, so the product grid runs as it always has; the other points, such as
    those refinement added or an off-grid set, are split by `even_runs`.
    """
    gs = np.asarray(gs, dtype=float)
    taken = np.zeros(len(gs), dtype=bool)
    runs = []
    for first, last, step in gs_pieces(flavour, "dc"):
        points = np.round(np.arange(int(round((last - first) / step)) + 1) * step + first, 9)
        where = [int(np.flatnonzero(np.abs(gs - p) < 1e-9)[0]) if (np.abs(gs - p) < 1e-9).any()
                 else -1 for p in points]
        if min(where) >= 0:
            runs.append((where, first, last, step))
            taken[where] = True
    rest = np.flatnonzero(~taken)
    for indices, step in even_runs(gs[rest]):
        rows = [int(rest[i]) for i in indices]
        runs.append((rows, gs[rows[0]], gs[rows[-1]], step))
    return [(rows, dc_range(first, last, step)) for rows, first, last, step in runs]


def dc_range(first, last, step):
    """The start, stop and step words of one `.dc` run from first to last.

    The stop is written a thousandth of a step past the last point, because ngspice drops a
    last point that its own sum of steps overshoots by a rounding error. A run of one point
    has no step of its own and is written with a step of 1 V.
    """
    if step is None:
        return f"{_number(first)} {_number(last)} 1"
    return f"{_number(first)} {_number(last + step / 1000)} {_number(step)}"


def sweep_dc(circuit, flavour, grid_axes=None):
    """Id, gm, gds and gmb on the DC grid at the circuit's temperature, positive frame.

    ngspice reports the BSIM4 Id, gm, gds and gmbs of a PMOS as positive numbers in the
    device's own frame, the same as for an NMOS, so no sign is changed. Each value is checked
    positive where it must be. `grid_axes` are the (Vgs, Vds, Vsb) to sweep, the flavour's DC
    axes when left out. Each Vgs run is an inner `.dc` sweep nested in each Vds run of three
    or more points; other Vds points are set one at a time.
    """
    fl = kit.flavour(flavour)
    gs, ds, sb = (axes(fl.name, "dc") if grid_axes is None
                  else tuple(np.asarray(a, dtype=float) for a in grid_axes))
    gs_name, ds_name, sb_name = FRAME[fl.polarity]
    signs = NODE_SIGN[fl.polarity]
    device = devices.device_path("m", fl.name)
    wanted = [f"@{device}[{p}]" for _, p in DC_QUANTITIES] + ["g", "d", "b"]
    pieces = [(rows, f"{gs_name} {words}") for rows, words in _gs_runs(fl.name, gs)]
    if sorted(i for rows, _ in pieces for i in rows) != list(range(len(gs))):
        raise TableError(f"the DC {gs_name} runs do not cover its axis once")
    ds_runs = even_runs(ds)
    data = {name: np.empty((len(gs), len(ds), len(sb))) for name, _ in DC_QUANTITIES}

    def take(result, rows, columns, vds_values, k, vsb):
        expected = {"g": np.tile(gs[rows], len(columns)), "d": np.repeat(vds_values, len(rows)),
                    "b": np.full(len(rows) * len(columns), vsb)}
        for node, sign in zip("gdb", signs):
            got = result[node] * sign
            if got.shape != expected[node].shape or not np.allclose(got, expected[node], atol=1e-7):
                raise TableError(f"{circuit.deck_path}: the .dc sweep did not step {node} over the "
                                 f"expected {len(expected[node])} points")
        for (name, _), vector in zip(DC_QUANTITIES, wanted):
            data[name][np.ix_(rows, columns, [k])] = result[vector].reshape(
                len(columns), len(rows)).T[:, :, None]

    # the stepped Vds runs first, then the single points, as the grid has always been swept
    ordered = [r for r in ds_runs if r[1] is not None] + [r for r in ds_runs if r[1] is None]
    for k, vsb in enumerate(sb):
        circuit.set(sources={sb_name: vsb})
        for columns, step in ordered:
            if step is not None:
                outer = f"{ds_name} {dc_range(ds[columns[0]], ds[columns[-1]], step)}"
                for rows, inner in pieces:
                    take(circuit.run(f"dc {inner} {outer}", wanted), rows, columns, ds[columns],
                         k, vsb)
            else:
                circuit.set(sources={ds_name: ds[columns[0]]})
                for rows, inner in pieces:
                    take(circuit.run(f"dc {inner}", wanted), rows, columns, ds[columns], k, vsb)
    _check_dc(data, (gs, ds, sb), FRAME[fl.polarity], circuit.deck_path)
    return data


def _check_dc(data, grid, names, where):
    gs, ds, sb = grid
    for name, values in data.items():
        if not np.isfinite(values).all():
            at = _first(~np.isfinite(values), grid, names)
            raise TableError(f"{where}: {name} is not finite at {at}")
    on = ds > 0
    bad = data["id"][:, on, :] <= 0
    if bad.any():
        sub = (gs, ds[on], sb)
        raise TableError(f"{where}: Id is not positive at {_first(bad, sub, names)}")
    bad = data["gds"][:, ~on, :] <= 0
    if bad.any():
        raise TableError(f"{where}: gds is not positive at {names[1]} = 0")
    # ngspice leaves solver residue near 1e-40 A at Vds = 0
    bad = np.abs(data["id"][:, ~on, :]) > 1e-6 * data["gds"][:, ~on, :] * ds[on][0]
    if bad.any():
        raise TableError(f"{where}: Id is not negligible at {names[1]} = 0")


def _first(mask, grid, names):
    i = tuple(int(x[0]) for x in np.nonzero(mask))
    return ", ".join(f"{n} = {a[k]:g} V" for n, a, k in zip(names, grid, i))


# jobs

@functools.cache
def table_code():
    """SHA-256 of the source of the functions that turn a sweep into a table file.

    It is part of the key of a table sweep. A written table stands for its sweep only while
    the deck, the state and this code are what made it; a change here, as a planted fault in
    the capacitance or the writer, sweeps and writes the table again.
    """
    functions = (sweep_ac, _ac_names, sweep_dc, _gs_runs, even_runs, dc_range, _check_dc,
                 _grid_data, frequency_failures, stored_arrays, write_grid, spice.capacitance)
    text = "\n".join(inspect.getsource(f) for f in functions)
    return hashlib.sha256(text.encode()).hexdigest()


def sweep_description(flavour, grid):
    gs, ds, sb = axes(flavour, grid)
    description = {"what": "device table sweep", "grid": grid,
                   "axes": [gs.tolist(), ds.tolist(), sb.tolist()],
                   "frequencies": list(FREQUENCIES) if grid == "ac" else None,
                   "format": FORMAT, "code": table_code()}
    if grid == "ac":
        description["admittance"] = ADMITTANCE_FORMAT
        description["zero_vds_taken_at"] = ZERO_VDS
    return description


def cache_key(cache, deck, flavour, process, grid, temp):
    """The cache key of one grid's sweep at one temperature."""
    return cache.key(deck, {"temp": float(temp)}, process, sweep_description(flavour, grid))


def sweep_deck(flavour, w, l, process, grid, temps, build="build"):
    """(name, text) of the deck that a job of one AC or DC grid loads, or None where the table
    of every temperature is kept as written, so that the job loads nothing."""
    fl = kit.flavour(flavour)
    w, l = float(w), float(l)
    deck = (ac_deck if grid == "ac" else dc_deck)(fl.name, w, l, process)
    cache = spice.Cache(Path(build) / "cache")
    if all(written_key(table_path(fl.name, w, l, process, t, grid, build))
           == cache_key(cache, deck, fl.name, process, grid, t) for t in temps):
        return None
    return f"{grid}_{fl.short}", deck


def written_key(path):
    """The cache key in a table's sidecar when the table is whole and of this format, else None."""
    try:
        meta = checked_sidecar(path, ("cache_key",), {"format": FORMAT}, {}, TableError)
    except TableError:
        return None
    return meta["cache_key"]


def sweep_job(session, flavour, w, l, process, grid, temps, build="build"):
    """Sweep one grid of one device at every temperature and write a table file for each.

    A table already written under the same key (deck, state, models, ngspice, axes, format and
    `table_code`) is the record of its sweep and is kept as it is; the sweep is not cached a
    second time.
    """
    fl = kit.flavour(flavour)
    w, l = float(w), float(l)
    temps = [float(t) for t in temps]
    if len(set(temps)) != len(temps):
        raise TableError(f"temperatures {temps} repeat")
    deck = (ac_deck if grid == "ac" else dc_deck)(fl.name, w, l, process)
    if grid == "ac":
        def sweep(circuit):
            return {"y": sweep_ac(circuit, fl.name)}
    else:
        def sweep(circuit):
            return sweep_dc(circuit, fl.name)
    device = devices.device_path(ac_device(0, "d") if grid == "ac" else "m", fl.name)
    label = f"{fl.short} {w:g}/{l:g} {process} {grid}"
    cache = spice.Cache(Path(build) / "cache")
    kept = [
        t for t in temps
        if written_key(table_path(fl.name, w, l, process, t, grid, build))
        == cache_key(cache, deck, fl.name, process, grid, t)]
    times = {"load": 0.0}
    files = []
    failed = {}
    for temp in kept:
        times[f"{temp:g} C"] = 0.0
        times[f"{temp:g} C write"] = 0.0
    for temp, arrays, provenance in cached_sweeps(
            session, f"{grid} {fl.short}", deck, fl.name, w, l, process,
            [t for t in temps if t not in kept], sweep_description(fl.name, grid), device, sweep,
            times, build, store=False):
        start = time.perf_counter()
        write_grid(build, fl.name, w, l, process, temp, grid, axes(fl.name, grid),
                   _grid_data(grid, arrays), provenance)
        times[f"{temp:g} C write"] = time.perf_counter() - start
    for temp in temps:
        path = table_path(fl.name, w, l, process, temp, grid, build)
        files.append(str(path))
        failed[temp] = written_failures(path)
    biases = int(np.prod([len(a) for a in axes(fl.name, grid)]))
    swept = [times[f"{t:g} C"] for t in temps]
    print(f"{label}: load {times['load']:.1f} s, "
          + ", ".join(f"{t:g} C kept as written" if t in kept
                      else f"{t:g} C {s:.1f} s ({1e3 * s / biases:.3f} ms a bias)"
                      for t, s in zip(temps, swept))
          + f", write {sum(times[f'{t:g} C write'] for t in temps):.1f} s", flush=True)
    return {"flavour": fl.name, "w": w, "l": l, "process": process, "grid": grid, "temps": temps,
            "files": files, "times": times, "biases": biases, "failed": failed, "kept": kept}


def _grid_data(grid, arrays):
    if grid == "ac":
        y = arrays["y"]
        return {"c": spice.capacitance(y.imag, np.array(FREQUENCIES)[:, None, None]), "g": y.real}
    return {name: arrays[name] for name, _ in DC_QUANTITIES}


# files

def write_grid(build, flavour, w, l, process, temp, grid, grid_axes, data, provenance):
    """Write one grid's archive and its JSON sidecar, each by rename, and return the archive path.

    AC data holds "c" and "g" over the three frequencies (gs, ds, sb, 3, 4, 4); "g" is kept at
    1 MHz only, and the failed flags are worked out here from "c". DC data
    holds "id", "gm", "gds" and "gmb".
    """
    fl = kit.flavour(flavour)
    path = table_path(fl.name, w, l, process, temp, grid, build)
    shape = tuple(len(a) for a in grid_axes)
    layout = stored_arrays(grid, shape)
    if grid == "ac":
        c = np.asarray(data["c"], dtype=float)
        g = np.asarray(data["g"], dtype=float)
        if c.shape != shape + (len(FREQUENCIES), 4, 4) or g.shape != c.shape:
            raise TableError(f"AC data of shape {c.shape} does not fit axes of shape {shape}")
        arrays = {"c": c, "g": np.ascontiguousarray(g[..., MIDDLE, :, :]),
                  "failed": frequency_failures(c)}
    else:
        for name, _ in DC_QUANTITIES:
            if np.shape(data[name]) != shape:
                raise TableError(f"DC {name} of shape {np.shape(data[name])} does not fit axes "
                                 f"of shape {shape}")
        arrays = {name: np.asarray(data[name], dtype=np.float64) for name, _ in DC_QUANTITIES}
    failed = int(arrays["failed"].sum()) if grid == "ac" else 0
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".npz.tmp")
    with open(tmp, "wb") as out:
        np.savez(out, **{name: arrays[name] for name in layout})
    digest = hashlib.sha256(tmp.read_bytes()).hexdigest()
    sidecar = {
        "format": FORMAT, "grid": grid, "flavour": fl.name, "polarity": fl.polarity,
        "w": float(w), "l": float(l), "process": process, "temperature": float(temp),
        "frame": list(FRAME[fl.polarity]), "axes": [list(map(float, a)) for a in grid_axes],
        "frequencies": list(FREQUENCIES) if grid == "ac" else None,
        "arrays": layout, "biases": int(np.prod(shape)), "failed": failed,
        "file": path.name, "file_sha256": digest,
    }
    sidecar.update(provenance)
    side = path.with_suffix(".json")
    side_tmp = path.with_suffix(".json.tmp")
    side_tmp.write_text(json.dumps(sidecar, indent=1, sort_keys=True) + "\n")
    tmp.replace(path)
    side_tmp.replace(side)
    return path


def _failed_count(meta, side):
    value = meta["failed"]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise TableError(f"{side}: failed is {value!r}, not a whole number of biases")
    return value


def written_failures(path):
    """The failed-bias count of a written grid, read from its sidecar, which must hold it."""
    side = Path(path).with_suffix(".json")
    try:
        meta = json.loads(side.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{side}: not a readable JSON sidecar ({error})") from None
    if not isinstance(meta, dict) or "failed" not in meta:
        raise TableError(f"{side}: sidecar has no failed")
    return _failed_count(meta, side)


def read_grid(flavour, w, l, process, temp, grid, build="build"):
    """One written grid as (sidecar, axes, arrays), every field checked against its sidecar.

    AC arrays: "c" and "g" (gs, ds, sb, 3, 4, 4 and gs, ds, sb, 4, 4) and
    "failed" (gs, ds, sb). DC arrays: "id", "gm", "gds", "gmb" (gs, ds, sb).
    """
    fl = kit.flavour(flavour)
    path = table_path(fl.name, w, l, process, temp, grid, build)
    side = path.with_suffix(".json")
    meta = checked_sidecar(path, SIDECAR_KEYS, {"format": FORMAT, "grid": grid, "flavour": fl.name,
                                                "polarity": fl.polarity, "process": process},
                           {"w": w, "l": l, "temperature": temp}, TableError)
    try:
        grid_axes = tuple(np.array(a, dtype=float) for a in meta["axes"])
    except (TypeError, ValueError):
        raise TableError(f"{side}: axes are not lists of numbers") from None
    if len(grid_axes) != 3 or any(a.ndim != 1 or len(a) < 2 or not (np.diff(a) > 0).all()
                                  for a in grid_axes):
        raise TableError(f"{side}: axes are not three rising lists")
    shape = tuple(len(a) for a in grid_axes)
    layout = stored_arrays(grid, shape)
    if meta["arrays"] != layout:
        raise TableError(f"{side}: arrays differ from the {grid} layout on axes of shape {shape}")
    if meta["biases"] != int(np.prod(shape)):
        raise TableError(f"{side}: {meta['biases']} biases do not fit axes of shape {shape}")
    failed_count = _failed_count(meta, side)
    if grid == "dc" and failed_count != 0:
        raise TableError(f"{side}: failed is {failed_count}, a DC grid has no failed biases")
    # numpy and zipfile raise many kinds of error on a damaged archive
    try:
        with np.load(path, allow_pickle=False) as archive:
            stored = {name: archive[name] for name in archive.files}
    except Exception as error:
        raise TableError(f"{path}: not a readable table ({error})") from None
    if sorted(stored) != sorted(layout):
        raise TableError(f"{path}: holds {', '.join(sorted(stored))}, the {grid} layout is "
                         f"{', '.join(sorted(layout))}")
    for name, (dtype, want) in layout.items():
        if str(stored[name].dtype) != dtype or list(stored[name].shape) != want:
            raise TableError(f"{path}: {name} is {stored[name].dtype} {list(stored[name].shape)}, "
                             f"the layout says {dtype} {want}")
    arrays = {}
    if grid == "ac":
        failed = stored["failed"]
        if (frequency_failures(stored["c"]) != failed).any():
            raise TableError(f"{path}: failed flags disagree with the frequency rule")
        if failed_count != int(failed.sum()):
            raise TableError(f"{side}: failed is {failed_count}, but the failed flags of "
                             f"{path.name} sum to {int(failed.sum())}")
        c, g = stored["c"], stored["g"]
        good = ~failed
        if not (np.isfinite(c[good]).all() and np.isfinite(g[good]).all()):
            raise TableError(f"{path}: a bias that is not failed holds a value that is not finite")
        arrays.update(c=c, g=g, failed=failed)
    else:
        for name, _ in DC_QUANTITIES:
            if not np.isfinite(stored[name]).all():
                raise TableError(f"{path}: a value is not finite")
            arrays[name] = stored[name]
    return meta, grid_axes, arrays


# lookups

def _snap(grid_axes, point, names, where):
    return [float(x) for x in snap_many(grid_axes, np.array([point], dtype=float), names, where)[0]]


def snap_many(grid_axes, points, names, where):
    """Points (n x 3) snapped onto the axes' ends within SNAP, refused when outside."""
    points = np.array(points, dtype=float).reshape(-1, 3)
    for dim, (axis, name) in enumerate(zip(grid_axes, names)):
        x = points[:, dim]
        bad = ~np.isfinite(x)
        if bad.any():
            raise TableError(f"{where}: {name} = {x[bad][0]} is not a voltage")
        bad = (x < axis[0] - SNAP) | (x > axis[-1] + SNAP)
        if bad.any():
            raise TableError(f"{where}: {name} = {x[bad][0]:.9g} V lies outside the axis "
                             f"{axis[0]:g} to {axis[-1]:g} V")
        points[:, dim] = np.clip(x, axis[0], axis[-1])
    return points


def _cell(axis, x):
    i = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2))
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def _spline(grid_axes, values):
    """A tensor-product cubic spline (not-a-knot) through values on a rectilinear grid."""
    from scipy.interpolate import NdBSpline, make_interp_spline
    coefficients = values
    knots = []
    for dim, axis in enumerate(grid_axes):
        fitted = make_interp_spline(axis, coefficients, k=3, axis=dim)
        knots.append(fitted.t)
        coefficients = np.moveaxis(fitted.c, 0, dim)
    return NdBSpline(tuple(knots), coefficients, 3)


def trilinear(grid_axes, values, failed, points, names, where):
    """Trilinear lookups of values (gs, ds, sb, ...) at points (n x 3), refused where a
    corner with weight failed."""
    points = snap_many(grid_axes, points, names, where)
    cells = []
    for axis, x in zip(grid_axes, points.T):
        i = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2)
        cells.append((i, (x - axis[i]) / (axis[i + 1] - axis[i])))
    (i, a), (j, b), (k, c) = cells
    result = np.zeros((len(points),) + values.shape[3:])
    extra = (None,) * (values.ndim - 3)
    for di, wi in ((0, 1 - a), (1, a)):
        for dj, wj in ((0, 1 - b), (1, b)):
            for dk, wk in ((0, 1 - c), (1, c)):
                weight = wi * wj * wk
                at = (i + di, j + dj, k + dk)
                touched = (weight != 0) & failed[at]
                if touched.any():
                    n = int(np.flatnonzero(touched)[0])
                    bias = ", ".join(f"{name} = {ax[x[n]]:g} V"
                                     for name, ax, x in zip(names, grid_axes, at))
                    vgs, vds, vsb = points[n]
                    raise TableError(f"{where}: lookup at {names[0]} = {vgs:g}, "
                                     f"{names[1]} = {vds:g}, {names[2]} = {vsb:g} V "
                                     f"touches the failed bias {bias}")
                used = (weight != 0)[(slice(None),) + extra]
                result = result + np.where(used, weight[(slice(None),) + extra] * values[at], 0.0)
    return result


def ln_ratio_spline(dc_axes, current, where):
    """The cubic spline of ln(Id / Vds) over the DC points with Vds above zero."""
    gs, ds, sb = dc_axes
    if ds[0] != 0:
        raise TableError(f"{where}: the DC Vds axis does not start at 0")
    on = ds > 0
    if any(len(a) < 4 for a in (gs, ds[on], sb)):
        raise TableError(f"{where}: a DC axis has fewer than the 4 points a cubic needs")
    ratio = current[:, on, :] / ds[on][None, :, None]
    return _spline((gs, ds[on], sb), np.log(ratio))


class Table:
    """One device at one process and temperature, read from its two written grids.

    Lookups take own-frame voltages (Vgs, Vds, Vsb for an NMOS, Vsg, Vsd, Vbs for a PMOS)
    with Vds at or above zero. C and the AC conductance are trilinear on the AC grid. Id is
    a cubic spline of ln(Id / Vds) through the points with Vds above zero, continued down to
    Vds = 0, where Id is zero. In Vgs and Vsb this is the spline of ln Id, and unlike ln Id
    it stays finite as Vds falls to zero. gm, gds and gmb are cubic splines of their values.

    `instance` is the DC grid's device line. The AC grid's line must hold the same sizes,
    junction geometry and stress parameters (`check_instance`), or the table is refused.

    Note that the saved gm, gds and gmb are BSIM4's derivatives at the internal drain and
    source nodes, behind the series resistance that the kit's nrd and nrs add. At high
    current they exceed the terminal conductance (the AC grid's Re Y, and the slopes of the
    Id spline). For the 0.65/0.15 nfet at tt and 27 C, over the AC grid points above 1 uA,
    gm and gds exceed it by up to 23%, at Vgs = 1.95 V and Vds = 10 mV
    (`python tests/cases/conductance_probe.py FOLDER` at commit 580ca4b). For the same reason the
    saved gds at Vds = 0 is kept out of the Id spline, where it would put in a step.
    """

    def __init__(self, flavour, w, l, process, temp, ac, dc):
        self.flavour = kit.flavour(flavour)
        self.w, self.l, self.process, self.temp = float(w), float(l), process, float(temp)
        self.names = FRAME[self.flavour.polarity]
        self.ac_meta, self.ac_axes, ac_arrays = ac
        self.dc_meta, self.dc_axes, dc_arrays = dc
        self.c = ac_arrays["c"][..., MIDDLE, :, :]
        self.g_ac = ac_arrays["g"]
        self.failed = ac_arrays["failed"]
        self.label = (f"{self.flavour.short} {self.w:g}/{self.l:g} {process} {self.temp:g} C")
        # the AC deck's first copy and the DC deck's device differ in name and nodes only
        _same_instance((self.ac_meta["instance"], "the AC grid's instance line"),
                       (self.dc_meta["instance"], "the DC grid's instance line"), self.label)
        self.instance = self.dc_meta["instance"]
        if self.dc_axes[1][0] != 0:
            raise TableError(f"{self.label}: the DC {self.names[1]} axis does not start at 0")
        _check_dc(dc_arrays, self.dc_axes, self.names, self.label)
        gs, ds, sb = self.dc_axes
        if any(len(a) < 4 for a in (gs, ds[ds > 0], sb)):
            raise TableError(f"{self.label}: a DC axis has fewer than the 4 points a cubic needs")
        # the splines are fitted on first use, since a lookup of C alone needs neither
        self._dc_arrays = {n: dc_arrays[n] for n in ("id", "gm", "gds", "gmb")}
        self._fitted = {}

    @property
    def _ln_ratio(self):
        if "ln_ratio" not in self._fitted:
            self._fitted["ln_ratio"] = ln_ratio_spline(self.dc_axes, self._dc_arrays["id"],
                                                       self.label)
        return self._fitted["ln_ratio"]

    @property
    def _slopes(self):
        if "slopes" not in self._fitted:
            self._fitted["slopes"] = _spline(self.dc_axes, np.stack(
                [self._dc_arrays[n] for n in ("gm", "gds", "gmb")], -1))
        return self._fitted["slopes"]

    @classmethod
    def load(cls, flavour, w, l, process, temp, build="build"):
        return cls(flavour, w, l, process, temp,
                   read_grid(flavour, w, l, process, temp, "ac", build),
                   read_grid(flavour, w, l, process, temp, "dc", build))

    def _ac(self, values, point):
        return self._ac_many(values, [point])[0]

    def _ac_many(self, values, points):
        return trilinear(self.ac_axes, values, self.failed, points, self.names, self.label)

    def capacitance_at(self, points):
        """C at 1 MHz at own-frame points (n x 3), n x 4 x 4 in farads."""
        return self._ac_many(self.c, points)

    def current_at(self, points):
        """Id in amperes at own-frame points (n x 3), Vds at or above zero."""
        points = snap_many(self.dc_axes, points, self.names, self.label)
        return points[:, 1] * np.exp(self._ln_ratio(points))

    def capacitance(self, vgs, vds, vsb):
        """C at 1 MHz, 4 x 4 in farads, terminal order (d, g, s, b)."""
        return self._ac(self.c, (vgs, vds, vsb))

    def ac_conductance(self, vgs, vds, vsb):
        """Re(Y) at 1 MHz from the AC grid, kept as a cross-check of `conductance`."""
        return self._ac(self.g_ac, (vgs, vds, vsb))

    def ln_ratio(self, vgs, vds, vsb):
        """The spline value ln(Id / Vds), Id in amperes and Vds in volts."""
        point = _snap(self.dc_axes, (vgs, vds, vsb), self.names, self.label)
        return float(self._ln_ratio(np.array([point]))[0])

    def current(self, vgs, vds, vsb):
        vgs, vds, vsb = _snap(self.dc_axes, (vgs, vds, vsb), self.names, self.label)
        return vds * float(np.exp(self.ln_ratio(vgs, vds, vsb)))

    def slopes(self, vgs, vds, vsb):
        """(gm, gds, gmb) in siemens, with gmb the derivative against the forward body bias."""
        point = _snap(self.dc_axes, (vgs, vds, vsb), self.names, self.label)
        return tuple(float(x) for x in self._slopes(np.array([point]))[0])

    def conductance(self, vgs, vds, vsb):
        """G from gm, gds and gmb, 4 x 4 in siemens, terminal order (d, g, s, b)."""
        return conductance_matrix(*self.slopes(vgs, vds, vsb))


def conductance_matrix(gm, gds, gmb):
    """G of one device in its own frame, 4 x 4 in siemens, terminal order (d, g, s, b)."""
    row = np.array([gds, gm, -(gm + gds + gmb), gmb])
    g = np.zeros((4, 4))
    g[0] = row
    g[2] = -row
    return g


class SmallSignal(tuple):
    """(C, G) from `TableSet.small_signal`; `extrapolated` is True outside the table temperatures."""

    def __new__(cls, c, g, extrapolated):
        self = super().__new__(cls, (c, g))
        self.extrapolated = extrapolated
        return self


class Current(float):
    """A drain current in amperes from `TableSet.current`, with `extrapolated` as in SmallSignal."""

    def __new__(cls, value, extrapolated):
        self = super().__new__(cls, value)
        self.extrapolated = extrapolated
        return self


# temperature rules

# 0 C in kelvin
KELVIN = 273.15

# a lookup this close to a table temperature, in degrees, takes that table as it stands
SAME_TEMPERATURE = 1e-9


def inverse_kelvin(temp):
    """1/T in 1/K of a temperature in degrees Celsius."""
    kelvin = float(temp) + KELVIN
    if not kelvin > 0:
        raise TableError(f"{float(temp):g} C is not a temperature")
    return 1.0 / kelvin


def lagrange_weights(nodes, x):
    """Weights w[i] such that sum w[i] y[i] is the polynomial through (nodes[i], y[i]) at x."""
    weights = []
    for i, xi in enumerate(nodes):
        weight = 1.0
        for j, xj in enumerate(nodes):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        weights.append(weight)
    return weights


def signed_log_mix(values, curve, pair):
    """One quantity taken over temperatures as ln|x| with its sign, or as x where that fails.

    `values` holds the quantity at the temperatures of a plan's curve, which begins with the
    pair, and `curve` and `pair` are the plan's weights in 1/T. When every value is non-zero
    and of one sign, the result is sign exp(sum curve[i] ln|values[i]|). When a value is zero
    or the sign changes, ln|x| has no meaning between them, so the result is linear in 1/T
    on the values of the pair itself.
    """
    values = [float(v) for v in values]
    if len(values) == 1:
        return values[0]
    sign = math.copysign(1.0, values[0])
    if all(v != 0 and math.copysign(1.0, v) == sign for v in values):
        return sign * float(np.exp(sum(w * math.log(abs(v)) for w, v in zip(curve, values))))
    return sum(w * v for w, v in zip(pair, values))


class TemperaturePlan:
    """The table temperatures of one lookup temperature and their weights.

    `linear` holds (temperature, weight) pairs linear in T for C and the AC conductance,
    `curve` the weights in 1/T for ln(Id / Vds) and ln|gm|, ln|gds|, ln|gmb|, and `pair` the
    weights in 1/T of the fallback of `signed_log_mix`. The curve begins with the pair.
    """

    def __init__(self, linear, curve, pair, extrapolated):
        self.linear, self.curve, self.pair, self.extrapolated = linear, curve, pair, extrapolated


class TableSet:
    """Tables of one flavour and size at one process, over several temperatures.

    C and the AC conductance are linear in T between the two table temperatures around the
    asked one. Subthreshold current is exponential in 1/T, so the current is taken as the
    Table's ln(Id / Vds) and gm, gds and gmb as ln|x| with their sign, each as a polynomial
    in 1/T with T in kelvin. With two table temperatures that is the line through them.
    With three or more it is the quadratic through the two around the asked temperature and
    the nearer, in degrees from the asked temperature, of the two table temperatures next to
    them, the colder one on a tie. Where gm, gds or gmb is zero or changes sign among the
    temperatures used, that quantity alone is linear in 1/T on its own value between the two
    around the asked temperature (`signed_log_mix`). Id / Vds needs no such rule, because a
    table refuses Id at or below zero wherever Vds is above zero.

    Outside the table temperatures the two nearest are used, linear in T for C and linear in
    1/T for the rest, and the result carries `extrapolated = True`. This is how a corner
    outside -40 to 125 C is answered. At a table temperature the lookup is that table's own.
    With a single table temperature only that temperature is given.
    """

    def __init__(self, tables):
        if not tables:
            raise TableError("a table set needs at least one temperature")
        self.tables = dict(sorted(tables.items()))
        self.temps = list(self.tables)
        first = next(iter(self.tables.values()))
        self.flavour = first.flavour
        self.w, self.l, self.process = first.w, first.l, first.process
        self.polarity = 1 if self.flavour.polarity == "n" else -1
        kinds = {(t.flavour.name, t.w, t.l, t.process) for t in self.tables.values()}
        if len(kinds) != 1:
            raise TableError(f"a table set holds one flavour, size and process, not {sorted(kinds)}")
        self.label = f"{self.flavour.short} {self.w:g}/{self.l:g} {self.process}"

    @classmethod
    def load(cls, flavour, w, l, process, temps, build="build"):
        temps = [float(t) for t in temps]
        if len(set(temps)) != len(temps):
            raise TableError(f"temperatures {temps} repeat")
        return cls({t: Table.load(flavour, w, l, process, t, build) for t in temps})

    def extrapolates(self, temp):
        temp = float(temp)
        return not (self.temps[0] - SAME_TEMPERATURE <= temp <= self.temps[-1] + SAME_TEMPERATURE)

    def plan(self, temp):
        """The TemperaturePlan of one lookup temperature in degrees Celsius."""
        temp = float(temp)
        x = inverse_kelvin(temp)
        own = [t for t in self.temps if abs(t - temp) <= SAME_TEMPERATURE]
        if own:
            only = [(own[0], 1.0)]
            return TemperaturePlan(only, only, only, False)
        if len(self.temps) == 1:
            raise TableError(f"{self.label}: tables only at {self.temps[0]:g} C, "
                             f"none to interpolate to {temp:g} C")
        i = min(max(bisect.bisect_right(self.temps, temp), 1), len(self.temps) - 1)
        pair = [self.temps[i - 1], self.temps[i]]
        share = (temp - pair[0]) / (pair[1] - pair[0])
        linear = [(pair[0], 1 - share), (pair[1], share)]
        extrapolated = self.extrapolates(temp)
        curve = list(pair)
        # the nearer neighbour of the pair, the colder on a tie
        if not extrapolated and len(self.temps) > 2:
            beside = self.temps[max(i - 2, 0):i - 1] + self.temps[i + 1:i + 2]
            curve.append(min(beside, key=lambda t: (abs(t - temp), t)))

        def weighted(temps):
            return list(zip(temps, lagrange_weights([inverse_kelvin(t) for t in temps], x)))

        return TemperaturePlan(linear, weighted(curve), weighted(pair), extrapolated)

    def _slopes(self, plan, point):
        """(gm, gds, gmb) at an own-frame point, each by `signed_log_mix`."""
        found = [self.tables[t].slopes(*point) for t, _ in plan.curve]
        curve = [w for _, w in plan.curve]
        pair = [w for _, w in plan.pair]
        return tuple(signed_log_mix([values[q] for values in found], curve, pair) for q in range(3))

    def capacitance_at(self, temp, points):
        """C at own-frame points (n x 3) and one temperature, n x 4 x 4, linear in T."""
        plan = self.plan(temp)
        return sum(weight * self.tables[t].capacitance_at(points) for t, weight in plan.linear)

    def current_at(self, temp, points):
        """Id at own-frame points (n x 3) and one temperature, ln(Id / Vds) in 1/T."""
        plan = self.plan(temp)
        first = self.tables[plan.curve[0][0]]
        points = snap_many(first.dc_axes, points, first.names, first.label)
        ln_ratio = sum(weight * self.tables[t]._ln_ratio(points) for t, weight in plan.curve)
        return points[:, 1] * np.exp(ln_ratio)

    def own_frame(self, vd, vg, vs, vb):
        """(Vgs, Vds, Vsb, swapped) in the device's own frame, drain and source exchanged
        where Vds would be negative."""
        p = self.polarity
        vds = p * (vd - vs)
        if vds < 0:
            return p * (vg - vd), -vds, p * (vd - vb), True
        return p * (vg - vs), vds, p * (vs - vb), False

    def small_signal(self, temp, vd, vg, vs, vb):
        """(C, G) as 4x4 numpy arrays in farads and siemens, terminal order (d, g, s, b),
        node frame, for ONE device (m = 1) at these absolute terminal voltages."""
        vgs, vds, vsb, swapped = self.own_frame(vd, vg, vs, vb)
        plan = self.plan(temp)
        c = np.zeros((4, 4))
        for temperature, weight in plan.linear:
            c = c + weight * self.tables[temperature].capacitance(vgs, vds, vsb)
        g = conductance_matrix(*self._slopes(plan, (vgs, vds, vsb)))
        # C and G do not change sign with polarity, so only the swap is undone
        if swapped:
            c = c[np.ix_(SWAP, SWAP)]
            g = g[np.ix_(SWAP, SWAP)]
        return SmallSignal(c, g, plan.extrapolated)

    def ac_conductance(self, temp, vd, vg, vs, vb):
        """Re(Y) at 1 MHz from the AC grids, node frame, linear in T like C."""
        vgs, vds, vsb, swapped = self.own_frame(vd, vg, vs, vb)
        g = np.zeros((4, 4))
        for temperature, weight in self.plan(temp).linear:
            g = g + weight * self.tables[temperature].ac_conductance(vgs, vds, vsb)
        return g[np.ix_(SWAP, SWAP)] if swapped else g

    def current(self, temp, vd, vg, vs, vb):
        """The current into the drain terminal in amperes, node frame, as a Current."""
        vgs, vds, vsb, swapped = self.own_frame(vd, vg, vs, vb)
        plan = self.plan(temp)
        first = self.tables[plan.curve[0][0]]
        vgs, vds, vsb = _snap(first.dc_axes, (vgs, vds, vsb), first.names, first.label)
        ln_ratio = sum(weight * self.tables[temperature].ln_ratio(vgs, vds, vsb)
                       for temperature, weight in plan.curve)
        current = vds * float(np.exp(ln_ratio))
        sign = -self.polarity if swapped else self.polarity
        return Current(sign * current, plan.extrapolated)


class WidthPair:
    """Table sets of two widths in one model bin, looked up at a width between the two.

    Each set is first taken to the asked temperature by its own rules, and C, G and the
    current are then linear in W between the two. In strong inversion Id goes with the
    effective width, W less a fixed offset, which a line in W follows. Below threshold the
    narrow-width shift of Vt bends Id against W, so a line holds the 3% bound only over pairs
    about a quarter of W apart (nfet_01v8 0.65 to 0.9 um missed by 1.7 times the bound, 0.65
    to 0.8 um met it, in `python tests/cases/width_span_probe.py FOLDER` at commit 63d5908); the jobs file's
    pairs are that close. The junction terms are linear in W too, by the kit's single-finger
    geometry. A pair whose widths lie in different bins is refused, and so is a width outside
    the pair, which is never extrapolated.
    """

    def __init__(self, narrow, wide):
        if (narrow.flavour.name, narrow.l, narrow.process, narrow.temps) != (
                wide.flavour.name, wide.l, wide.process, wide.temps):
            raise TableError(f"{narrow.label} at {narrow.temps} C and {wide.label} at {wide.temps} "
                             "C differ in more than W")
        if not narrow.w < wide.w:
            raise TableError(f"{narrow.label} and {wide.label}: a width pair needs the narrow "
                             "width first and two different widths")
        self.narrow, self.wide = narrow, wide
        self.flavour, self.l, self.process = narrow.flavour, narrow.l, narrow.process
        self.widths = (narrow.w, wide.w)
        self.label = (f"{self.flavour.short} W {narrow.w:g} to {wide.w:g} um, L {self.l:g} um "
                      f"{self.process}")
        self.bin = pair_bin(self.flavour.name, self.widths, self.l, self.label)
        # the bin that ngspice reported for each sweep
        recorded = sorted({meta["bin"] for s in (narrow, wide) for t in s.tables.values()
                           for meta in (t.ac_meta, t.dc_meta)})
        if len(recorded) != 1:
            raise TableError(f"{self.label}: the tables record the bins {recorded}; tables are "
                             "never interpolated across bins")

    @classmethod
    def load(cls, flavour, widths, l, process, temps, build="build"):
        """The pair of `widths` (two W in um, either order) at L, process and temperatures."""
        widths = sorted(float(w) for w in widths)
        if len(widths) != 2:
            raise TableError(f"a width pair needs two widths, not {widths}")
        pair_bin(flavour, widths, l, f"{kit.flavour(flavour).short} W {widths} um, L {l:g} um")
        return cls(*(TableSet.load(flavour, w, l, process, temps, build) for w in widths))

    def extrapolates(self, temp):
        return self.narrow.extrapolates(temp)

    def share(self, w):
        """The weight of the wide set at W in um: 0 at the narrow width, 1 at the wide one."""
        w = float(w)
        low, high = self.widths
        margin = devices.BIN_TOLERANCE * high
        if not (low - margin <= w <= high + margin):
            raise TableError(f"{self.label}: W = {w:.9g} um lies outside the pair; a width is "
                             "interpolated between the pair only")
        pair_bin(self.flavour.name, self.widths + (w,), self.l, self.label)
        return min(max((w - low) / (high - low), 0.0), 1.0)

    def small_signal(self, temp, w, vd, vg, vs, vb):
        """(C, G) of one device of width W, as `TableSet.small_signal` gives them."""
        share = self.share(w)
        if share in (0.0, 1.0):
            return (self.narrow, self.wide)[int(share)].small_signal(temp, vd, vg, vs, vb)
        narrow = self.narrow.small_signal(temp, vd, vg, vs, vb)
        wide = self.wide.small_signal(temp, vd, vg, vs, vb)
        return SmallSignal((1 - share) * narrow[0] + share * wide[0],
                           (1 - share) * narrow[1] + share * wide[1], narrow.extrapolated)

    def current(self, temp, w, vd, vg, vs, vb):
        """The drain current of one device of width W, as `TableSet.current` gives it."""
        share = self.share(w)
        if share in (0.0, 1.0):
            return (self.narrow, self.wide)[int(share)].current(temp, vd, vg, vs, vb)
        narrow = self.narrow.current(temp, vd, vg, vs, vb)
        wide = self.wide.current(temp, vd, vg, vs, vb)
        return Current((1 - share) * narrow + share * wide, narrow.extrapolated)


    def capacitance_at(self, temp, w, points):
        """C of one device of width W at own-frame points (n x 3), linear in W."""
        share = self.share(w)
        return ((1 - share) * self.narrow.capacitance_at(temp, points)
                + share * self.wide.capacitance_at(temp, points))

    def current_at(self, temp, w, points):
        """Id of one device of width W at own-frame points (n x 3), linear in W."""
        share = self.share(w)
        return ((1 - share) * self.narrow.current_at(temp, points)
                + share * self.wide.current_at(temp, points))


def pair_bin(flavour, widths, l, label):
    """The one model bin of several widths at L, or a TableError naming the bins they span."""
    try:
        return devices.same_bin(flavour, [(w, l) for w in widths])
    except kit.KitError as error:
        raise TableError(f"{label}: {error}") from None


# direct runs

def direct(session, flavour, w, l, process, temps, biases):
    """Cgg, Cgd and Id of one device run directly at absolute biases (vd, vg, vs, vb).

    A plain deck with one device: Cgg from the gate current with the gate excited, Cgd as
    -C[g, d] from the gate current with the drain excited, both at 1 MHz, and Id as the
    device's own `[id]` at the operating point. Returns one dict a temperature and bias.
    """
    fl = kit.flavour(flavour)
    device = devices.device_path("m", fl.name)
    deck = "\n".join([
        f"* flint-cv direct run of one {fl.name}",
        f".lib {kit.models_lib()} {process}",
        "vd d 0 dc 0 ac 0", "vg g 0 dc 0 ac 1", "vs s 0 dc 0", "vb b 0 dc 0",
        devices.instance("m", "d", "g", "s", "b", fl.name, float(w), float(l)),
        f".save i(vg) @{device}[id]",
        ".end", ""])
    circuit = session.load(f"direct_{fl.short}", deck)
    size_check(circuit, fl.name, float(w), float(l), device)
    frequency = FREQUENCIES[MIDDLE]
    analysis = f"ac lin 1 {FREQUENCIES[MIDDLE]:g} {FREQUENCIES[MIDDLE]:g}"
    found = []
    for temp in temps:
        circuit.set(temp=temp)
        for vd, vg, vs, vb in biases:
            circuit.set(sources={"vd": vd, "vg": vg, "vs": vs, "vb": vb})
            circuit.set(ac={"vd": 0.0, "vg": 1.0})
            cgg = -spice.capacitance(circuit.run(analysis, ["vg#branch"])["vg#branch"][0].imag,
                                     frequency)
            circuit.set(ac={"vg": 0.0, "vd": 1.0})
            cgd = spice.capacitance(circuit.run(analysis, ["vg#branch"])["vg#branch"][0].imag,
                                    frequency)
            current = circuit.run("op", [f"@{device}[id]"])[f"@{device}[id]"][0]
            found.append({"temp": float(temp), "bias": (vd, vg, vs, vb), "cgg": float(cgg),
                          "cgd": float(cgd), "id": float(current)})
    return found
