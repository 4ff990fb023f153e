"""Device instances and model bins.

`instance()` writes every transistor line, for the sweep decks and the cell netlists alike,
so both see the same junction geometry and stress parameters. Bins follow ngspice's
half-open rule, compared with a relative tolerance because the cells sit on lower edges.
Note that ngspice 45 applies that rule only to a size written as a number. A size written
as an expression (`w={wp}`) is binned as a closed range with a 1 nm tolerance, and on a
shared edge it lands in the lower bin (pfet_01v8_hvt W = 1.0 in phighvt_model.40, not .32,
as the bin probe of tests/test_devices.py reads back).
"""

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kit

# single-finger diffusion of the kit's cells, in um
DIFFUSION_LENGTH = 0.29
STRESS = {"sa": 0.265, "sb": 0.265, "sd": 0.28}
BIN_TOLERANCE = 1e-9


def _value(x):
    return f"{float(x):.6g}"


def instance(name, drain, gate, source, body, flavour, w, l, m=1, stress=None):
    """One transistor line, with W and L in um written as numbers."""
    fl = kit.flavour(flavour)
    if isinstance(w, str) or isinstance(l, str):
        raise kit.KitError(f"{name}: W and L must be numbers, not '{w}' and '{l}'; ngspice bins a "
                           "size written as an expression on a closed range, so it could land in "
                           "another bin than the cell netlists")
    stress = dict(STRESS if stress is None else stress)
    ad = _value(DIFFUSION_LENGTH * w)
    pd = _value(2 * (w + DIFFUSION_LENGTH))
    words = [f"X{name}", drain, gate, source, body, fl.name, f"w={_value(w)}", f"l={_value(l)}",
             f"ad={ad}", f"as={ad}", f"pd={pd}", f"ps={pd}"]
    words += [f"{k}={_value(v)}" for k, v in stress.items()]
    if m != 1:
        words.append(f"m={_value(m)}")
    return " ".join(words)


def device_path(instance_name, flavour, subckt=None):
    """ngspice's name for the BSIM4 device inside an instance (for @...[id] and show)."""
    fl = kit.flavour(flavour)
    prefix = f"x{subckt.lower()}." if subckt else ""
    return f"m.{prefix}x{instance_name.lower()}.m{fl.name}"


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        """Half-open in both sizes, sizes in metres, edges compared with a relative tolerance."""
        return (_at_least(w, self.wmin) and _below(w, self.wmax)
                and _at_least(l, self.lmin) and _below(l, self.lmax))


def _at_least(x, edge):
    return x >= edge - BIN_TOLERANCE * abs(edge)


def _below(x, edge):
    return x < edge - BIN_TOLERANCE * abs(edge)


def bins(flavour):
    """The model bins of one flavour, read from the combined library's FET models."""
    fl = kit.flavour(flavour)
    path = kit.models_lib().parent / "continuous/models_fet.spice"
    if not path.exists():
        raise kit.KitError(f"kit file not found: {path}")
    return _read_bins(fl.name, str(path))


@lru_cache(maxsize=None)
def _read_bins(name, path):
    fl = kit.flavour(name)
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{fl.name}\s.*?^\.ends\s+{fl.name}\s*$", text, re.M | re.S | re.I)
    if not m:
        raise kit.KitError(f"{path}: no subckt {fl.name}")
    found = []
    for block in re.finditer(r"^\.model\s+(\S+)\s+[np]mos\s*\n((?:\+.*\n)+)", m.group(0), re.M | re.I):
        fields = dict(re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", block.group(2)))
        if len(fields) != 4:
            raise kit.KitError(f"{path}: model {block.group(1)} has no complete size range")
        found.append(Bin(block.group(1), float(fields["lmin"]), float(fields["lmax"]),
                         float(fields["wmin"]), float(fields["wmax"])))
    if not found:
        raise kit.KitError(f"{path}: subckt {fl.name} holds no binned models")
    return tuple(found)


def bin_for(flavour, w, l):
    """The bin that ngspice picks for W and L in um, written as numbers by `instance()`.

    The sizes are rounded as the instance line rounds them, because that is what ngspice sees.
    """
    w, l = float(_value(w)), float(_value(l))
    matches = [b for b in bins(flavour) if b.holds(w * 1e-6, l * 1e-6)]
    if len(matches) != 1:
        raise kit.KitError(f"{flavour} W={w} L={l} um lies in {len(matches)} model bins")
    return matches[0].name


def same_bin(flavour, sizes):
    """Refuse a set of (W, L) points that do not share one model bin."""
    names = {bin_for(flavour, w, l) for w, l in sizes}
    if len(names) != 1:
        raise kit.KitError(f"{flavour} sizes {sorted(sizes)} span bins {sorted(names)}; "
                           "tables are never interpolated across bins")
    return names.pop()


# `show` prints the instance and model name in a field this wide and cuts what is longer
SHOW_FIELD = 21


def read_bin(circuit, device):
    """The bin that ngspice chose for a device, read back with `show`."""
    value = circuit.show(device, ["model"])["model"]
    if len(value) >= SHOW_FIELD:
        raise kit.KitError(f"{device}: ngspice printed the model as '{value}', which may be cut; "
                           "use a shorter instance name to read the bin back")
    return value.split(":", 1)[-1]
