"""Junction tables: -C[d,b] of one device against the reverse bias of its drain.

The gate is tied to the source and both sit at the body's potential, so the channel is off
and the drain charge answers the body through the drain junction alone. The body carries a
1 V AC source and the drain current is read at the three frequencies of the AC grid at every
reverse bias from 0 V to the flavour's swept supply.
"""

import hashlib
import json
from pathlib import Path

import numpy as np

from . import devices, kit, spice
from .sweep import (AGREEMENT, FREQUENCIES, MIDDLE, NODE_SIGN, cached_sweeps, checked_sidecar,
                    frequency_label, ladder, table_path, template)

FORMAT = "flint-cv junction table 2"
GRID = "junction"
COLUMNS = ["v_reverse", "failed"] + [f"junction_{frequency_label(f)}" for f in FREQUENCIES]
SIDECAR_KEYS = ("format", "grid", "flavour", "polarity", "w", "l", "process", "temperature",
                "axis", "columns", "rows", "failed", "file", "file_sha256", "cache_key", "models",
                "ngspice", "instance", "bin")

# the sign of the current that the cache stores; part of the cache key
CURRENT_FORMAT = "Y[d, b] = AC current into the drain per volt on the body; version 1"


class JunctionError(RuntimeError):
    pass


def axis(flavour):
    """Reverse bias from 0 V to the swept supply, 50 mV apart (100 mV for the 5 V devices)."""
    fl = kit.flavour(flavour)
    step = 0.1 if fl.high_voltage else 0.05
    return np.round(np.array(ladder(0.0, step, fl.supply)), 9)


def deck(flavour, w, l, process):
    fl = kit.flavour(flavour)
    kit.model_files(process)
    return template("junction.spice").substitute(
        flavour=fl.name, models=kit.models_lib(), process=process,
        drain="vd d 0 dc 0",
        device=devices.instance("m", "d", "0", "0", "b", fl.name, w, l))


def sweep(circuit, flavour):
    """Y[d, b] at every reverse bias and frequency, (bias, frequency), complex."""
    fl = kit.flavour(flavour)
    ds_sign = NODE_SIGN[fl.polarity][1]
    frequencies = FREQUENCIES
    analysis = f"ac lin {len(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}"
    values = axis(fl.name)
    y = np.empty((len(values), len(frequencies)), dtype=complex)
    for i, v in enumerate(values):
        circuit.set(sources={"vd": ds_sign * v})
        result = circuit.run(analysis, ["frequency", "vd#branch"])
        if not np.allclose(result["frequency"].real, frequencies, rtol=1e-9, atol=0):
            raise JunctionError(f"{circuit.deck_path}: AC frequencies {result['frequency'].real} "
                                f"are not {frequencies}")
        # the branch current flows from the drain node into the source, whatever the polarity
        y[i] = -result["vd#branch"]
    return y


def failures(c):
    """Biases whose three frequencies disagree by more than 1% of C at 1 MHz, or whose C at
    1 MHz is not positive."""
    c = np.asarray(c, dtype=float)
    middle = c[:, MIDDLE]
    with np.errstate(invalid="ignore"):
        spread = c.max(axis=1) - c.min(axis=1)
        return ~np.isfinite(c).all(axis=1) | ~(middle > 0) | (spread > AGREEMENT * np.abs(middle))


def description(flavour):
    return {"what": "junction sweep", "axis": axis(flavour).tolist(),
            "frequencies": list(FREQUENCIES), "current": CURRENT_FORMAT}


def path_of(flavour, w, l, process, temp, build="build"):
    return table_path(flavour, w, l, process, temp, GRID, build)


def write(build, flavour, w, l, process, temp, reverse, c, provenance):
    """Write the CSV file and its JSON sidecar, each by rename; `c` is -C[d,b] (bias, frequency)."""
    fl = kit.flavour(flavour)
    path = path_of(fl.name, w, l, process, temp, build)
    c = np.asarray(c, dtype=float)
    if c.shape != (len(reverse), len(FREQUENCIES)):
        raise JunctionError(f"junction data of shape {c.shape} does not fit {len(reverse)} biases")
    flags = failures(c)
    import pandas as pd
    table = pd.DataFrame({"v_reverse": reverse, "failed": flags.astype(int)})
    table = pd.concat([table, pd.DataFrame(c, columns=COLUMNS[2:])], axis=1)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".csv.tmp")
    table.to_csv(tmp, index=False, float_format="%.7g")
    sidecar = {
        "format": FORMAT, "grid": GRID, "flavour": fl.name, "polarity": fl.polarity,
        "w": float(w), "l": float(l), "process": process, "temperature": float(temp),
        "axis": [float(v) for v in reverse], "frequencies": list(FREQUENCIES),
        "columns": COLUMNS, "rows": len(reverse), "failed": int(flags.sum()),
        "file": path.name, "file_sha256": hashlib.sha256(tmp.read_bytes()).hexdigest(),
        "quantity": "-C[d,b] with the gate tied to the source, in farads",
    }
    sidecar.update(provenance)
    side_tmp = path.with_suffix(".json.tmp")
    side_tmp.write_text(json.dumps(sidecar, indent=1, sort_keys=True) + "\n")
    tmp.replace(path)
    side_tmp.replace(path.with_suffix(".json"))
    return path


def read(flavour, w, l, process, temp, build="build"):
    """(sidecar, reverse bias, {"junction": C at 1 MHz, "failed": flags}), checked against its sidecar."""
    fl = kit.flavour(flavour)
    path = path_of(fl.name, w, l, process, temp, build)
    side = path.with_suffix(".json")
    meta = checked_sidecar(path, SIDECAR_KEYS,
                           {"format": FORMAT, "grid": GRID, "flavour": fl.name,
                            "polarity": fl.polarity, "process": process, "columns": COLUMNS},
                           {"w": w, "l": l, "temperature": temp}, JunctionError)
    import pandas as pd
    try:
        table = pd.read_csv(path, dtype=np.float64)
    except (ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise JunctionError(f"{path}: not a readable table ({error})") from None
    if list(table.columns) != COLUMNS or len(table) != meta["rows"]:
        raise JunctionError(f"{path}: header or row count differs from its sidecar")
    reverse = table["v_reverse"].to_numpy()
    try:
        axis_values = np.array(meta["axis"], dtype=float)
    except (TypeError, ValueError):
        raise JunctionError(f"{side}: axis is not a list of numbers") from None
    if axis_values.shape != reverse.shape or not np.allclose(reverse, axis_values, rtol=0, atol=1e-9):
        raise JunctionError(f"{path}: column v_reverse differs from the sidecar's axis")
    c = table[COLUMNS[2:]].to_numpy()
    flags = table["failed"].to_numpy()
    if not np.isin(flags, (0, 1)).all() or (failures(c) != flags.astype(bool)).any():
        raise JunctionError(f"{path}: failed flags disagree with the frequency rule")
    if int(flags.sum()) != meta["failed"]:
        raise JunctionError(f"{side}: failed is {meta['failed']!r}, the column sums to {int(flags.sum())}")
    return meta, reverse, {"junction": c[:, MIDDLE], "failed": flags.astype(bool)}


def sweep_deck(flavour, w, l, process, temps, build="build"):
    """(name, text) of the deck that a junction job loads, or None where the run cache holds a
    sound sweep of every temperature, so that the job loads nothing."""
    fl = kit.flavour(flavour)
    text = deck(fl.name, float(w), float(l), process)
    cache = spice.Cache(Path(build) / "cache")
    if all(cache.load(cache.key(text, {"temp": float(t)}, process, description(fl.name))) is not None
           for t in temps):
        return None
    return f"junction_{fl.short}", text


def sweep_job(session, flavour, w, l, process, grid, temps, build="build"):
    """Sweep one device's junction at every temperature and write a table for each."""
    if grid != GRID:
        raise JunctionError(f"the junction sweep makes the {GRID} grid, not '{grid}'")
    fl = kit.flavour(flavour)
    w, l = float(w), float(l)
    text = deck(fl.name, w, l, process)
    device = devices.device_path("m", fl.name)
    reverse = axis(fl.name)
    files, failed, times = [], {}, {}
    for temp, arrays, provenance in cached_sweeps(
            session, f"junction {fl.short}", text, fl.name, w, l, process, temps,
            description(fl.name), device, lambda circuit: {"y": sweep(circuit, fl.name)}, times,
            build, JunctionError):
        # -C[d,b] from Y[d,b]
        c = -spice.capacitance(arrays["y"].imag, np.array(FREQUENCIES)[None, :])
        path = write(build, fl.name, w, l, process, temp, reverse, c, provenance)
        files.append(str(path))
        failed[temp] = int(failures(c).sum())
    return {"flavour": fl.name, "w": w, "l": l, "process": process, "grid": GRID,
            "temps": [float(t) for t in temps], "files": files, "failed": failed, "times": times}
