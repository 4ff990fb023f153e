"""Parts that the device sweep and the junction sweep share.

Both sweeps fill the same deck templates, step voltages along the same ladder and run their
AC analyses at the same three frequencies. Each deck is swept once a temperature and kept in
the result cache under its deck text, temperature, process and sweep description. Before a
sweep runs, the model bin and the sizes that ngspice chose are read back and checked.
"""

import hashlib
import json
import string
import time
from pathlib import Path

import numpy as np

from . import devices, kit, spice

FREQUENCIES = (0.9e6, 1.0e6, 1.1e6)
MIDDLE = 1
AGREEMENT = 0.01

# own-frame axis names, and the sign that turns an axis value into the voltage of the
# gate, drain or body node with the source at ground
FRAME = {"n": ("vgs", "vds", "vsb"), "p": ("vsg", "vsd", "vbs")}
NODE_SIGN = {"n": (1, 1, -1), "p": (-1, -1, 1)}

DECKS = Path(__file__).parent / "decks"


class TableError(RuntimeError):
    pass


# voltages and frequencies

def ladder(start, step, top):
    points = []
    k = 0
    while start + k * step < top - 1e-9:
        points.append(round(start + k * step, 9))
        k += 1
    return points + [top]


def frequency_label(f):
    return f"{f / 1e3:g}k"


# decks

def template(name):
    path = DECKS / name
    if not path.exists():
        raise TableError(f"deck template not found: {path}")
    return string.Template(path.read_text())


def _instance_line(deck):
    for line in deck.splitlines():
        if line.startswith("X"):
            return line
    raise TableError("deck holds no device instance")


# sweeps

def size_check(circuit, flavour, w, l, device):
    """Read the chosen bin and the sizes back from ngspice and refuse any mismatch."""
    chosen = devices.read_bin(circuit, device)
    expected = devices.bin_for(flavour, w, l)
    if chosen != expected:
        raise TableError(f"{device}: ngspice chose bin {chosen} for W={w} L={l} um, "
                         f"devices.bin_for gives {expected}")
    shown = circuit.show(device, ["w", "l"])
    read = (float(shown["w"]) * 1e6, float(shown["l"]) * 1e6)
    if not np.allclose(read, (w, l), rtol=1e-9, atol=0):
        raise TableError(f"{device}: ngspice holds W={read[0]} L={read[1]} um, not W={w} L={l}")
    return chosen, read


def cached_sweeps(session, label, deck, flavour, w, l, process, temps, description, device,
                  sweep, times, build="build", error=TableError, store=True):
    """(temp, arrays, provenance) of one deck's sweep at each temperature, from the cache or run.

    `sweep(circuit)` returns the arrays to cache. The deck is loaded only when an entry is
    missing, and the bin and sizes are read back from ngspice before each sweep. `times`
    gains the load time and each temperature's sweep time. With `store` false the cache is
    neither read nor written (the device tables keep their own files as the record of a
    sweep), and the key is still worked out for the provenance.
    """
    fl = kit.flavour(flavour)
    cache = spice.Cache(Path(build) / "cache")
    times.setdefault("load", 0.0)
    circuit = None
    for temp in temps:
        key = cache.key(deck, {"temp": float(temp)}, process, description)
        arrays = cache.load(key) if store else None
        cached = arrays is not None
        start = time.perf_counter()
        if not cached:
            times.setdefault("swept", []).append(float(temp))
            if circuit is None:
                circuit = session.load(label.replace(" ", "_"), deck)
                times["load"] = time.perf_counter() - start
                start = time.perf_counter()
            circuit.set(temp=temp)
            chosen, read = size_check(circuit, fl.name, w, l, device)
            arrays = dict(sweep(circuit))
            arrays.update(bin=np.array(chosen), size=np.array(read))
            if store:
                cache.store(key, arrays)
        elif str(arrays["bin"]) != devices.bin_for(fl.name, w, l):
            raise error(f"{fl.short} {w:g}/{l:g} {process}: the cached {label} sweep ran in bin "
                        f"{arrays['bin']}, devices.bin_for now gives {devices.bin_for(fl.name, w, l)}")
        times[f"{float(temp):g} C"] = time.perf_counter() - start
        provenance = {
            "cache_key": key,
            "models": {str(Path(p).relative_to(kit.pdk_root())): h
                       for p, h in spice.model_hashes(process).items()},
            "ngspice": session.version,
            "spiceinit": list(spice.SPICEINIT),
            "instance": _instance_line(deck),
            "bin": str(arrays["bin"]),
            "size_read_back": [float(x) for x in arrays["size"]],
        }
        yield float(temp), arrays, provenance


# files

def table_path(flavour, w, l, process, temp, grid, build="build"):
    """The file of one table: a NumPy archive for the AC and DC grids, CSV for the junction."""
    fl = kit.flavour(flavour)
    suffix = ".csv" if grid == "junction" else ".npz"
    return (Path(build) / "tables" / process / f"{float(temp):g}C"
            / f"{fl.short}_w{float(w):g}_l{float(l):g}_{grid}{suffix}")


def checked_sidecar(path, keys, wanted, numbers, error):
    """The JSON sidecar of a written table, refused unless it holds every key, the wanted
    values, the numbers to 1e-9 and the SHA-256 of the table file as it is now."""
    side = path.with_suffix(".json")
    for p in (path, side):
        if not p.exists():
            raise error(f"table file not found: {p}")
    try:
        meta = json.loads(side.read_text())
    except json.JSONDecodeError as problem:
        raise error(f"{side}: not a JSON sidecar ({problem})") from None
    if not isinstance(meta, dict):
        raise error(f"{side}: not a JSON sidecar object")
    missing = [k for k in keys if k not in meta]
    if missing:
        raise error(f"{side}: sidecar has no {', '.join(missing)}")
    for k, v in {**wanted, "file": path.name}.items():
        if meta[k] != v:
            raise error(f"{side}: {k} is {meta[k]!r}, expected {v!r}")
    for k, v in numbers.items():
        if not isinstance(meta[k], (int, float)) or abs(meta[k] - float(v)) > 1e-9:
            raise error(f"{side}: {k} is {meta[k]!r}, expected {float(v):g}")
    if hashlib.sha256(path.read_bytes()).hexdigest() != meta["file_sha256"]:
        raise error(f"{path}: contents differ from the SHA-256 in {side.name} "
                    "(changed after writing)")
    return meta
