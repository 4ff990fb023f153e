"""The analytic capacitance calculator, the hand reference for the device tables.

Gate capacitance is the Meyer partition of the channel charge by operating region (the
IISME laboratory "The dynamic regime of CMOS gates", section I, Table 1) plus the overlap
terms. Junction capacitance is the BSIM4 form with its own grading and built-in potential
for the bottom, the sidewall and the gate-edge sidewall. For sky130 the parameters are read
from the bin that ngspice loads (`showmod`), and `check` holds the written tables against
the calculator at 27 C.
"""

import json
import math
import time
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import devices, jobs, junction as junction_table, kit, tables

EPS0 = 8.8541878128e-12
KELVIN = 273.15
REGIONS = ("cutoff", "linear", "saturation")

# channel share of Cox W L as (source, drain, body), section I, Table 1
MEYER = {
    "cutoff": (0.0, 0.0, 1.0),
    "linear": (0.5, 0.5, 0.0),
    "saturation": (2.0 / 3.0, 0.0, 0.0),
}

# bounds of the hand comparisons
JUNCTION_BOUND = 0.03
CGG_BOUND = 0.15
CHECK_TEMP = 27.0


class AnalyticError(RuntimeError):
    pass


@dataclass(frozen=True)
class Params:
    """Model parameters in SI units (m, F/m2, F/m, V, 1/K, K)."""

    tox: float
    cgso: float
    cgdo: float
    cj: float
    cjsw: float
    cgbo: float = 0.0
    cjswg: float = 0.0
    mj: float = 0.5
    mjsw: float = 0.33
    mjswg: float = 0.33
    pb: float = 1.0
    pbsw: float = 1.0
    pbswg: float = 1.0
    epsrox: float = 3.9
    dlc: float = 0.0
    dwc: float = 0.0
    dwj: float = 0.0
    xl: float = 0.0
    xw: float = 0.0
    permod: int = 0
    tnom: float = 27.0
    tcj: float = 0.0
    tcjsw: float = 0.0
    tcjswg: float = 0.0
    tpb: float = 0.0
    tpbsw: float = 0.0
    tpbswg: float = 0.0

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AnalyticError(f"parameter {f.name} is {value!r}, not a number")
        positive = ("tox", "epsrox", "pb", "pbsw", "pbswg")
        for name in positive:
            if getattr(self, name) <= 0:
                raise AnalyticError(f"parameter {name} is {getattr(self, name)!r}, it must be above 0")
        for name in ("cgso", "cgdo", "cgbo", "cj", "cjsw", "cjswg", "mj", "mjsw", "mjswg"):
            if getattr(self, name) < 0:
                raise AnalyticError(f"parameter {name} is {getattr(self, name)!r}, it must not be negative")
        if self.permod not in (0, 1):
            raise AnalyticError(f"parameter permod is {self.permod!r}, not 0 or 1")

    @property
    def cox(self):
        return self.epsrox * EPS0 / self.tox


@dataclass(frozen=True)
class Geometry:
    """Drawn sizes in metres and square metres."""

    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            name = "as" if f.name == "as_" else f.name
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AnalyticError(f"size {name} is {value!r}, not a number")
            if value < 0 or (name in ("w", "l") and value == 0):
                raise AnalyticError(f"size {name} is {value!r}, it must be above 0")


def single_finger(w_um, l_um):
    """The kit's single-finger geometry for W and L in um, in SI units."""
    area = devices.DIFFUSION_LENGTH * w_um
    perimeter = 2 * (w_um + devices.DIFFUSION_LENGTH)
    return Geometry(w_um * 1e-6, l_um * 1e-6, area * 1e-12, area * 1e-12, perimeter * 1e-6,
                    perimeter * 1e-6)


def region(vgs, vds, vt):
    """cutoff at Vgs <= Vt, linear while Vds < Vgs - Vt, saturation from Vds = Vgs - Vt on."""
    for name, value in (("vgs", vgs), ("vds", vds), ("vt", vt)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AnalyticError(f"{name} is {value!r}, not a voltage")
    if vds < 0:
        raise AnalyticError(f"vds = {vds:g} V is negative; exchange drain and source")
    if vgs <= vt:
        return "cutoff"
    if vds < vgs - vt:
        return "linear"
    return "saturation"


def effective(params, geometry):
    """(Weff, Leff) of the capacitance model: W + XW - 2 DWC and L + XL - 2 DLC."""
    weff = geometry.w + params.xw - 2 * params.dwc
    leff = geometry.l + params.xl - 2 * params.dlc
    if weff <= 0 or leff <= 0:
        raise AnalyticError(f"Weff {weff:.4g} m or Leff {leff:.4g} m is not above 0")
    return weff, leff


def gate(params, geometry, where):
    """The gate terms in one region: channel parts, overlaps and Cgs, Cgd, Cgb, Cgg in farads."""
    if where not in MEYER:
        raise AnalyticError(f"unknown region '{where}' (known: {', '.join(REGIONS)})")
    weff, leff = effective(params, geometry)
    channel = params.cox * weff * leff
    cgcs, cgcd, cgcb = (share * channel for share in MEYER[where])
    overlap_s, overlap_d, overlap_b = params.cgso * weff, params.cgdo * weff, params.cgbo * leff
    terms = {
        "region": where, "cox": params.cox, "weff": weff, "leff": leff, "channel": channel,
        "cgcs": cgcs, "cgcd": cgcd, "cgcb": cgcb,
        "cgso_w": overlap_s, "cgdo_w": overlap_d, "cgbo_l": overlap_b,
        "cgs": cgcs + overlap_s, "cgd": cgcd + overlap_d, "cgb": cgcb + overlap_b,
    }
    terms["cgg"] = terms["cgs"] + terms["cgd"] + terms["cgb"]
    return terms


def _graded(c0, v_reverse, pb, m):
    return c0 * (1 + v_reverse / pb) ** -m


def junction(params, area, perimeter, weff, v_reverse=0.0, temp=None):
    """A source or drain junction at a reverse bias, in farads, with its three terms.

    With permod = 1 the perimeter includes the gate edge, which then has its own term
    CJSWG Weff, so the sidewall term takes PD - Weff. With permod = 0 the perimeter leaves
    the gate edge out. CJ and PB follow BSIM4's linear temperature rules about TNOM.
    """
    for name, value in (("area", area), ("perimeter", perimeter), ("weff", weff),
                        ("v_reverse", v_reverse)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AnalyticError(f"{name} is {value!r}, not a number")
    if area < 0 or perimeter < 0 or weff <= 0:
        raise AnalyticError(f"area {area:g}, perimeter {perimeter:g} or Weff {weff:g} out of range")
    if v_reverse < 0:
        raise AnalyticError(f"reverse bias {v_reverse:g} V is negative; the calculator holds only "
                            "reverse-biased junctions")
    sidewall = perimeter - weff if params.permod == 1 else perimeter
    if sidewall < 0:
        raise AnalyticError(f"perimeter {perimeter:.4g} m is shorter than Weff {weff:.4g} m, which "
                            "permod = 1 counts in it")
    delta = 0.0 if temp is None else temp - params.tnom
    scale = {"bottom": 1 + params.tcj * delta, "sidewall": 1 + params.tcjsw * delta,
             "gate_edge": 1 + params.tcjswg * delta}
    potential = {"bottom": params.pb - params.tpb * delta, "sidewall": params.pbsw - params.tpbsw * delta,
                 "gate_edge": params.pbswg - params.tpbswg * delta}
    if min(potential.values()) <= 0 or min(scale.values()) <= 0:
        raise AnalyticError(f"the junction parameters at {temp} C give a built-in potential or a "
                            "capacitance at or below 0")
    terms = {
        "bottom": _graded(params.cj * area * scale["bottom"], v_reverse, potential["bottom"], params.mj),
        "sidewall": _graded(params.cjsw * sidewall * scale["sidewall"], v_reverse,
                            potential["sidewall"], params.mjsw),
        "gate_edge": _graded(params.cjswg * weff * scale["gate_edge"], v_reverse,
                             potential["gate_edge"], params.mjswg),
    }
    terms["total"] = terms["bottom"] + terms["sidewall"] + terms["gate_edge"]
    return terms


def terms(params, geometry, vgs, vds, vt, vsb=0.0, temp=None):
    """Every term at one own-frame bias: the gate terms in the region of (Vgs, Vds, Vt), and
    the drain and source junctions at their reverse biases Vds + Vsb and Vsb."""
    where = region(vgs, vds, vt)
    found = gate(params, geometry, where)
    weff_j = geometry.w + params.xw - 2 * params.dwj
    found["drain"] = junction(params, geometry.ad, geometry.pd, weff_j, vds + vsb, temp)
    found["source"] = junction(params, geometry.as_, geometry.ps, weff_j, vsb, temp)
    return found


# sky130 parameters

# showmod name of each drain-side parameter
SHOWMOD = {
    "tox": "toxe", "epsrox": "epsrox", "cgso": "cgso", "cgdo": "cgdo", "cgbo": "cgbo",
    "cj": "cjd", "cjsw": "cjswd", "cjswg": "cjswgd", "mj": "mjd", "mjsw": "mjswd",
    "mjswg": "mjswgd", "pb": "pbd", "pbsw": "pbswd", "pbswg": "pbswgd", "dlc": "dlc",
    "dwc": "dwc", "dwj": "dwj", "xl": "xl", "xw": "xw", "permod": "permod", "tnom": "tnom",
    "tcj": "tcj", "tcjsw": "tcjsw", "tcjswg": "tcjswg", "tpb": "tpb", "tpbsw": "tpbsw",
    "tpbswg": "tpbswg",
}


def parse_showmod(lines, where):
    """The parameters that `showmod` printed, one `name value` line each, as Params.

    A parameter that is absent, printed as question marks or not a number is refused, so
    no default ever stands in for the kit's value.
    """
    printed = {}
    for line in lines:
        words = line.split()
        if len(words) == 2:
            printed.setdefault(words[0].lower(), words[1])
    values, problems = {}, []
    for field_name, name in SHOWMOD.items():
        text = printed.get(name)
        if text is None:
            problems.append(f"{name} not printed")
            continue
        try:
            value = float(text)
        except ValueError:
            problems.append(f"{name} printed as '{text}'")
            continue
        if not math.isfinite(value):
            problems.append(f"{name} printed as '{text}'")
            continue
        values[field_name] = value
    if problems:
        raise AnalyticError(f"{where}: showmod gave no usable {'; '.join(problems)}")
    values["permod"] = int(round(values["permod"]))
    values["tnom"] -= KELVIN
    return Params(**values)


def _deck(flavour, w, l, process):
    fl = kit.flavour(flavour)
    kit.model_files(process)
    return "\n".join([
        f"* flint-cv analytic: the loaded bin of one {fl.name}",
        f".lib {kit.models_lib()} {process}",
        "vg g 0 dc 0", "vd d 0 dc 0", "vb b 0 dc 0",
        devices.instance("m", "d", "g", "0", "b", fl.name, w, l),
        ".end", ""])


def read_params(circuit, flavour, w, l):
    """The loaded bin's parameters and name, read with `showmod` after an operating point."""
    device = devices.device_path("m", flavour)
    circuit.run("op", ["g"])
    lines = circuit.command(f"showmod {device} : {' '.join(SHOWMOD.values())}")
    chosen = devices.read_bin(circuit, device)
    expected = devices.bin_for(flavour, w, l)
    if chosen != expected:
        raise AnalyticError(f"{device}: ngspice chose bin {chosen}, devices.bin_for gives {expected}")
    return parse_showmod(lines, f"{kit.flavour(flavour).short} {w:g}/{l:g} bin {chosen}"), chosen


def vth(circuit, flavour, vgs, vds, vsb):
    """Vt that ngspice reports at an own-frame bias, positive for both polarities."""
    fl = kit.flavour(flavour)
    gs_sign, ds_sign, sb_sign = tables.NODE_SIGN[fl.polarity]
    circuit.set(sources={"vg": gs_sign * vgs, "vd": ds_sign * vds, "vb": sb_sign * vsb})
    device = devices.device_path("m", flavour)
    circuit.run("op", ["g"])
    return abs(float(circuit.show(device, ["vth"])["vth"]))


def deck(flavour, w, l, process):
    """The jobs.Deck of one device's calculator runs."""
    fl = kit.flavour(flavour)
    return jobs.Deck(f"analytic_{fl.short}", _deck(fl.name, float(w), float(l), process))


def sky130(session, flavour, w, l, process, temp, biases):
    """The calculator's terms for one sky130 device at own-frame biases (vgs, vds, vsb)."""
    fl = kit.flavour(flavour)
    w, l = float(w), float(l)
    own = deck(fl.name, w, l, process)
    circuit = session.load(own.name, own.text)
    circuit.set(temp=temp)
    params, chosen = read_params(circuit, fl.name, w, l)
    geometry = single_finger(w, l)
    found = []
    for vgs, vds, vsb in biases:
        vt = vth(circuit, fl.name, vgs, vds, vsb)
        found.append({"bias": [vgs, vds, vsb], "vt": vt,
                      **terms(params, geometry, vgs, vds, vt, vsb, temp)})
    return {"flavour": fl.name, "w": w, "l": l, "process": process, "temp": float(temp),
            "bin": chosen, "params": {f.name: getattr(params, f.name) for f in fields(params)},
            "points": found}


# the check of the tables against the calculator

def biases(flavour):
    """Cutoff, linear and saturation points of the comparison, own frame, Vsb = 0."""
    vdd = kit.flavour(flavour).vdd
    return [(0.0, 0.0, 0.0), (vdd, 0.0, 0.0), (vdd, vdd, 0.0)]


def _table_point(axes, values, point, where):
    index = []
    for axis, x in zip(axes, point):
        hits = np.flatnonzero(np.isclose(axis, x, rtol=0, atol=1e-9))
        if len(hits) != 1:
            raise AnalyticError(f"{where}: {x:g} V is not a point of the axis {axis[0]:g} to {axis[-1]:g} V")
        index.append(int(hits[0]))
    return values[tuple(index)]


def table_values(flavour, w, l, process, temp, build="build"):
    """Cgg at the comparison biases and the junction at zero bias, read from written tables."""
    fl = kit.flavour(flavour)
    meta, axes, arrays = tables.read_grid(fl.name, w, l, process, temp, "ac", build)
    where = f"{fl.short} {w:g}/{l:g} {process} {temp:g} C"
    cgg = []
    for point in biases(fl.name):
        if _table_point(axes, arrays["failed"], point, where):
            raise AnalyticError(f"{where}: the AC table's bias {point} failed its frequency rule")
        cgg.append(float(_table_point(axes, arrays["c"][..., tables.MIDDLE, 1, 1], point, where)))
    jmeta, reverse, values = junction_table.read(fl.name, w, l, process, temp, build)
    if values["failed"][0]:
        raise AnalyticError(f"{where}: the junction table's zero-bias point failed its frequency rule")
    if reverse[0] != 0:
        raise AnalyticError(f"{where}: the junction table does not start at 0 V")
    return {"cgg": cgg, "junction": float(values["junction"][0]),
            "instance": meta["instance"], "junction_instance": jmeta["instance"]}


def compare_job(session, flavour, w, l, process, temp, build="build"):
    measured = table_values(flavour, w, l, process, temp, build)
    calculated = sky130(session, flavour, w, l, process, temp, biases(flavour))
    return {"calculated": calculated, "table": measured}


def compare(calculated, table):
    """Rows of the comparison; only linear Cgg and the zero-bias junction are gated."""
    rows = []
    for point, value in zip(calculated["points"], table["cgg"]):
        gated = point["region"] == "linear"
        rows.append({"quantity": "Cgg", "bias": point["bias"], "region": point["region"],
                     "calculator": point["cgg"], "table": value,
                     "bound": CGG_BOUND if gated else None})
    zero = calculated["points"][0]
    rows.append({"quantity": "junction", "bias": [0.0, 0.0, 0.0], "region": "reverse 0 V",
                 "calculator": zero["drain"]["total"], "table": table["junction"],
                 "bound": JUNCTION_BOUND})
    for row in rows:
        row["ratio"] = row["table"] / row["calculator"]
        row["miss"] = row["bound"] is not None and abs(row["ratio"] - 1) > row["bound"]
    return rows


def check_devices(cells, corner, build="build"):
    """(flavour, w, l, process, temp) of the check: the cells' devices at the corner's table
    temperatures."""
    c = kit.corner(corner)
    return [(f, w, l, c.process, t) for f, w, l in jobs.devices_of(cells, build)
            for t in c.table_temps]


def _ff(value):
    return f"{value * 1e15:.4g}"


def label(flavour, w, l, process, temp):
    return f"{kit.flavour(flavour).short} {w:g}/{l:g} {process} {temp:g} C"


def row_line(device, row):
    bias = ", ".join(f"{v:g}" for v in row["bias"])
    bound = f"bound {row['bound']:.0%}" if row["bound"] is not None else "not gated"
    return (f"{row['quantity']} of {device} at ({bias}) V, {row['region']}: table "
            f"{_ff(row['table'])} fF, calculator {_ff(row['calculator'])} fF "
            f"({row['ratio'] - 1:+.1%}, {bound})")


def check(points, name, build="build", workers=None):
    """Hold the written tables of (flavour, w, l, process, temp) points against the calculator.

    Writes build/analytic/NAME.json and returns the lines of the misses and of the devices
    whose comparison could not run; both fail the check.
    """
    start = time.monotonic()
    points = list(points)
    if not points:
        raise AnalyticError("no devices to hold against the calculator")
    # the temperatures of one device share its loaded deck
    work = [jobs.Job(f"analytic-{kit.flavour(f).short}-w{w:g}-l{l:g}-{p}-{t:g}", compare_job,
                     (f, w, l, p, t, str(build)), deck=deck(f, w, l, p))
            for f, w, l, p, t in points]
    outcome = jobs.run(work, build=build, workers=workers, desc="analytic check", keep_going=True)
    problems, record = [], []
    for (flavour, w, l, process, temp), result in zip(points, outcome):
        device = label(flavour, w, l, process, temp)
        entry = {"device": device, "flavour": kit.flavour(flavour).name, "w": w, "l": l,
                 "process": process, "temp": temp}
        if isinstance(result, jobs.Failed):
            problems.append(f"analytic check of {device} could not run: {result.error}")
            record.append({**entry, "failed": result.error})
            print(f"  {problems[-1]}")
            continue
        rows = compare(result["calculated"], result["table"])
        record.append({**entry, "bin": result["calculated"]["bin"], "rows": rows})
        for row in rows:
            line = row_line(device, row)
            print(("  MISS " if row["miss"] else "  ") + line)
            if row["miss"]:
                problems.append(f"MISS {line}")
    path = Path(build) / "analytic" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"name": name, "devices": record, "problems": problems}, indent=1))
    print(f"analytic check {name}: {len(points)} tables, {len(problems)} problems, "
          f"{time.monotonic() - start:.1f} s", flush=True)
    return problems, record


def report(record, command, commit):
    """The comparison as a short Markdown report."""
    lines = [
        "# Device tables against the analytic calculator",
        "",
        f"Made by `{command}` at commit {commit}. Cgg is C[g,g] of the AC table at 1 MHz and "
        "the calculator's Cox Weff Leff split by the Meyer partition plus the overlap terms. "
        "The junction is -C[d,b] of the junction table at zero reverse bias, against the BSIM4 "
        f"form. Cgg in the linear region is gated at {CGG_BOUND:.0%} and the junction at "
        f"{JUNCTION_BOUND:.0%}; cutoff and saturation are printed and not gated, because the "
        "Meyer partition leaves out the depletion charge there.",
        "",
        "| device | bin | quantity | bias (V) | region | calculator (fF) | table (fF) | table / calculator |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in record:
        if "failed" in entry:
            lines.append(f"| {entry['device']} | | could not run: {entry['failed']} | | | | | |")
            continue
        for row in entry["rows"]:
            bias = ", ".join(f"{v:g}" for v in row["bias"])
            ratio = f"{row['ratio']:.3f}" + (" (miss)" if row["miss"] else "")
            lines.append(f"| {entry['device']} | {entry['bin']} | {row['quantity']} | {bias} | "
                         f"{row['region']} | {_ff(row['calculator'])} | {_ff(row['table'])} | {ratio} |")
    return "\n".join(lines) + "\n"


def describe(found, heading):
    """The terms of one bias as printable lines, in fF."""
    lines = [heading, f"  region {found['region']}: Cox {found['cox'] * 1e3:.4g} fF/um2, "
                      f"Weff {found['weff'] * 1e6:.4g} um, Leff {found['leff'] * 1e6:.4g} um"]
    for name, key in (("channel Cox Weff Leff", "channel"), ("Cgcs", "cgcs"), ("Cgcd", "cgcd"),
                      ("Cgcb", "cgcb"), ("CGSO Weff", "cgso_w"), ("CGDO Weff", "cgdo_w"),
                      ("CGBO Leff", "cgbo_l"), ("Cgs", "cgs"), ("Cgd", "cgd"), ("Cgb", "cgb"),
                      ("Cgg", "cgg")):
        lines.append(f"  {name:<22} {found[key] * 1e15:9.4f} fF")
    for side in ("drain", "source"):
        j = found[side]
        lines.append(f"  {side} junction: bottom {j['bottom'] * 1e15:.4f}, sidewall "
                     f"{j['sidewall'] * 1e15:.4f}, gate edge {j['gate_edge'] * 1e15:.4f}, "
                     f"total {j['total'] * 1e15:.4f} fF")
    return lines
