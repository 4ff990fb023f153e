"""Input capacitance of CMOS inverters against Vin: the curve, its minimum and its maximum.

This is Application 1 of the IISME laboratory on the dynamic regime of CMOS gates (IISME
Laboratory, Work No. 4, section IV) on sky130: Vin swept from 0 to VDD, C at the input at
each Vin, and the least and largest C with the Vin of each, in the laboratory's table form.

The inverters are the kit's sky130_fd_sc_hd__inv_2 at the three Liberty corners, and
two-device inverters of an nfet of width Wn and a pfet of width k Wn, for the 1.8 V pair
(nfet_01v8 and pfet_01v8, L = 0.15 um) at 1.8 V and the 5 V pair (nfet_g5v0d10v5 and
pfet_g5v0d10v5, L = 0.5 um) at 3.3 V, over the laboratory's Wn = 1 and 2 um and k = 2 and 3,
at tt and 27 C, each size read back from ngspice in its model bin.

The direct curve is the pin capacitance stage's own sweep of the input with the output
unloaded (`pincap.PointMeasure` and `pincap.refine`: 25 mV steps, bisection where C changes
by more than 5%, three frequencies within 1%, a lower band where they disagree at 1 MHz).
The maximum is then located by bisection to MAX_RESOLUTION in at most MAX_STEPS steps,
between the two sampled points around the largest sample, on the sign of C's slope. For inv_2 the predicted
curve solves the cell's small-signal network from the device tables at the same points.

Rules, written down because two figures can tie:
- the maximum is the largest C; on equal largest values, the one at the lowest Vin;
- the minimum is the least C, on equal least values the one at the lowest Vin, and it is
  reported with the flat stretch around it where C stays within FLAT_SHARE of it.
"""

import json
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import devices, jobs, kit, netlist, pincap, project, spice
from .sweep import size_check

CELL = "sky130_fd_sc_hd__inv_2"
CELL_PIN, CELL_OUTPUT = "A", "Y"
CELL_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
# (nfet, pfet, L in um, VDD in V)
PAIRS = (("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", 0.15, 1.8),
         ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", 0.5, 3.3))
WIDTHS = (1.0, 2.0)
RATIOS = (2.0, 3.0)
PAIR_PROCESS, PAIR_TEMP = "tt", 27.0

# the maximum: bisection to 5 mV, in a fixed count of steps, on the sign of C's slope taken
# a millivolt either side of the middle
MAX_RESOLUTION = 0.005
MAX_STEPS = 8
SLOPE_PROBE = 0.001
# the flat stretch of the minimum: C within 1% of it
FLAT_SHARE = 0.01

# accuracy gate of inv_2, predicted against direct
BOUND_SHARE = 0.05
BOUND_FLOOR = 0.1e-15
VIN_BOUND = 0.025

# the second simulation: a slow ramp on inv_2 at tt, C as the charge over a small window of
# Vin around each extreme, against the AC value there
RAMP_CORNER = "tt_025C_1v80"
RAMP_TIME = 20e-6
RAMP_STEP = 1e-9
RAMP_WINDOW = 0.005
RAMP_AGREEMENT = 0.02

# the maximum must lie where the output is between these shares of VDD
TRANSITION = (0.1, 0.9)


class CinError(RuntimeError):
    pass


@dataclass(frozen=True)
class Inverter:
    name: str
    kind: str          # "cell" or "pair"
    process: str
    temp: float
    vdd: float
    corner: str = ""   # a cell's Liberty corner
    nfet: str = ""
    pfet: str = ""
    wn: float = 0.0
    k: float = 0.0
    l: float = 0.0

    @property
    def label(self):
        if self.kind == "cell":
            return f"inv_2 {self.corner}"
        return (f"{kit.flavour(self.nfet).short}/{kit.flavour(self.pfet).short} Wn {self.wn:g} um "
                f"k {self.k:g} at {self.vdd:g} V")


def inverters():
    found = [Inverter(f"inv_2_{c}", "cell", kit.corner(c).process, kit.corner(c).temp,
                      kit.corner(c).vdd, corner=c) for c in CELL_CORNERS]
    for nfet, pfet, l, vdd in PAIRS:
        for wn in WIDTHS:
            for k in RATIOS:
                name = f"{kit.flavour(nfet).short}_wn{wn:g}_k{k:g}"
                found.append(Inverter(name, "pair", PAIR_PROCESS, PAIR_TEMP, vdd, nfet=nfet,
                                      pfet=pfet, wn=wn, k=k, l=l))
    return found


# extremes of a curve

def extremes(volts, values, where="curve"):
    """The least and largest C of a curve and the Vin of each, by the rules of the docstring."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.ndim != 1 or volts.shape != values.shape or len(volts) < 3:
        raise CinError(f"{where}: a curve needs matching Vin and C arrays of three or more "
                       f"points, got {volts.shape} and {values.shape}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise CinError(f"{where}: the curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise CinError(f"{where}: the Vin points do not rise")
    top = int(np.argmax(values))
    bottom = int(np.argmin(values))
    limit = values[bottom] + FLAT_SHARE * abs(values[bottom])
    low = high = bottom
    while low > 0 and values[low - 1] <= limit:
        low -= 1
    while high < len(values) - 1 and values[high + 1] <= limit:
        high += 1
    return {"max_c": float(values[top]), "max_vin": float(volts[top]),
            "min_c": float(values[bottom]), "min_vin": float(volts[bottom]),
            "flat_low": float(volts[low]), "flat_high": float(volts[high])}


def locate_max(measure, volts, values, steps=MAX_STEPS, resolution=MAX_RESOLUTION,
               probe=SLOPE_PROBE):
    """Bisection for the largest C between the sampled points around the largest sample.

    Each step measures C a probe either side of the bracket's middle and keeps the half into
    which C rises (the lower half on a tie), and the middle of the last bracket is measured
    too. Returns the Vin points it measured; it fails when the bracket is still wider than
    the resolution after the fixed count of steps.
    """
    volts = list(map(float, volts))
    values = list(map(float, values))
    top = int(np.argmax(values))
    a = volts[max(top - 1, 0)]
    b = volts[min(top + 1, len(volts) - 1)]
    taken = []

    def c_at(v):
        v = round(v, 9)
        taken.append(v)
        return float(measure(v))

    for _ in range(steps):
        if b - a <= resolution:
            break
        middle = 0.5 * (a + b)
        if c_at(middle + probe) > c_at(middle - probe):
            a = middle
        else:
            b = middle
    if b - a > resolution:
        raise CinError(f"the maximum was bracketed to {1e3 * (b - a):.2f} mV in {steps} steps, "
                       f"not {1e3 * resolution:g} mV")
    c_at(0.5 * (a + b))
    return taken


def switching(volts, output, vdd):
    """Vin where the output crosses VDD/2, and the Vin interval where it lies within TRANSITION."""
    volts = np.asarray(volts, dtype=float)
    output = np.asarray(output, dtype=float)

    def crossing(level):
        above = output >= level
        steps = np.flatnonzero(above[:-1] != above[1:])
        if len(steps) != 1:
            raise CinError(f"the output crosses {level:.4g} V {len(steps)} times, not once")
        i = int(steps[0])
        share = (level - output[i]) / (output[i + 1] - output[i])
        return float(volts[i] + share * (volts[i + 1] - volts[i]))

    edges = sorted(crossing(s * vdd) for s in TRANSITION)
    return crossing(0.5 * vdd), edges


def check_extremes(found, volts, values, transition, label):
    """The reported maximum against the largest sampled C and the switching region, and the
    minimum against the least sampled C. Returns the problems."""
    problems = []
    values = np.asarray(values, dtype=float)
    largest, least = float(values.max()), float(values.min())
    if found["max_c"] < largest * (1 - 1e-9):
        problems.append(f"MISS maximum of {label}: reported {found['max_c'] * 1e15:.4f} fF at "
                        f"{found['max_vin']:.4f} V, below the largest sampled C "
                        f"{largest * 1e15:.4f} fF")
    if not transition[0] <= found["max_vin"] <= transition[1]:
        problems.append(f"MISS maximum of {label}: at Vin {found['max_vin']:.4f} V, outside the "
                        f"switching region {transition[0]:.4f} to {transition[1]:.4f} V")
    if found["min_c"] > least * (1 + 1e-9):
        problems.append(f"MISS minimum of {label}: reported {found['min_c'] * 1e15:.4f} fF, above "
                        f"the least sampled C {least * 1e15:.4f} fF")
    return problems


# decks

def pair_cell(inv):
    """The two-device inverter as a netlist.Cell with the kit cells' ports."""
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    directions = {p: "I" for p in ports}
    directions["Y"] = "O"
    return netlist.Cell(f"cin_{inv.name}", ports, directions, [
        netlist.Device("N", "Y", "A", "VGND", "VNB", inv.nfet, inv.wn, inv.l),
        netlist.Device("P", "Y", "A", "VPWR", "VPB", inv.pfet, inv.k * inv.wn, inv.l)])


def pair_bench(cell, inv):
    """The two devices at the top level of the bench, so that ngspice's `show` prints each
    one's bin in full (inside a subcircuit the name cuts it short)."""
    lines = [f"* inverter input capacitance bench for {cell.name} at {inv.process}, {inv.vdd:g} V",
             f".lib {kit.models_lib()} {inv.process}",
             f"vvpwr vpwr 0 {inv.vdd:g}", f"vvpb vpb 0 {inv.vdd:g}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
             "va a 0 dc 0 ac 0"]
    lines += [devices.instance(d.name, d.drain.lower(), d.gate.lower(), d.source.lower(),
                               d.body.lower(), d.flavour, d.w, d.l) for d in cell.devices]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def curve_job(session, inv, build="build"):
    """One inverter's direct curve, its extremes, and for inv_2 the predicted ones."""
    start = time.perf_counter()
    if inv.kind == "cell":
        cell = netlist.load_cell(CELL, build)
        deck = pincap.bench(cell, inv.corner, netlist.netlist_path(CELL, build))
    else:
        cell = pair_cell(inv)
        deck = pair_bench(cell, inv)
    circuit = session.load(f"cin_{inv.name}", deck)
    circuit.set(temp=inv.temp)
    sizes = []
    for device in cell.devices:
        if inv.kind == "cell":
            # the cell's sizes as its netlist gives them, which the netlist stage checks
            sizes.append({"device": device.name, "flavour": device.flavour,
                          "bin": devices.bin_for(device.flavour, device.w, device.l),
                          "w_um": device.w, "l_um": device.l, "read_back": False})
            continue
        path_name = devices.device_path(device.name, device.flavour)
        chosen, read = size_check(circuit, device.flavour, device.w, device.l, path_name)
        sizes.append({"device": device.name, "flavour": device.flavour, "bin": chosen,
                      "w_um": read[0], "l_um": read[1], "read_back": True})
    measure = pincap.PointMeasure(circuit, cell, CELL_PIN, {}, inv.vdd)
    volts, values = pincap.refine(measure, inv.vdd)
    taken = locate_max(measure, volts, values)
    curve = measure.result(list(volts) + taken)
    direct = curve.capacitance[:, pincap.FREQUENCIES.index(pincap.SOLVE_FREQUENCY)]
    centre, region = switching(curve.volts, curve.nodes[CELL_OUTPUT], inv.vdd)
    found = {"inverter": asdict(inv), "label": inv.label, "sizes": sizes,
             "volts": curve.volts.tolist(), "direct": direct.tolist(),
             "frequency": curve.solve_frequencies.tolist(),
             "output": curve.nodes[CELL_OUTPUT].tolist(), "switching_vin": centre,
             "transition": region, "direct_extremes": extremes(curve.volts, direct, inv.label),
             "max_steps": len(taken)}
    if inv.kind == "cell":
        model = pincap.table_model(cell, inv.corner, build)
        predicted = pincap.predict(cell, curve, model)
        found["predicted"] = predicted.tolist()
        found["predicted_extremes"] = extremes(curve.volts, predicted, inv.label + " predicted")
        found["extrapolated"] = bool(model.extrapolated)
    found["seconds"] = time.perf_counter() - start
    return found


def ramp_job(session, targets, build="build"):
    """C from a slow ramp on inv_2 at tt: the charge into A over RAMP_WINDOW either side of each
    target Vin, over twice the window. Returns {target: C in farads}."""
    cell = netlist.load_cell(CELL, build)
    c = kit.corner(RAMP_CORNER)
    sources = {CELL_PIN: f"pwl(0 0 {RAMP_TIME:g} {c.vdd:g})"}
    deck = pincap.bench(cell, RAMP_CORNER, netlist.netlist_path(CELL, build), sources=sources,
                        title="slow ramp bench")
    circuit = session.load("cin_ramp", deck)
    circuit.set(temp=c.temp)
    branch = f"{pincap.source(CELL_PIN)}#branch"
    result = circuit.run(f"tran {RAMP_STEP:g} {RAMP_TIME:g} 0 {RAMP_STEP:g}",
                         ["time", CELL_PIN.lower(), branch])
    time_axis = result["time"].real
    vin = result[CELL_PIN.lower()].real
    current = -result[branch].real
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time_axis) * 0.5 * (current[1:] + current[:-1]))])
    if np.any(np.diff(vin) <= 0):
        raise CinError("the ramp's Vin does not rise at every time step")
    found = {}
    for target in targets:
        low, high = target - RAMP_WINDOW, target + RAMP_WINDOW
        if low < vin[0] or high > vin[-1]:
            raise CinError(f"the ramp window around {target:.4f} V leaves 0 to {c.vdd:g} V")
        q_low, q_high = np.interp([low, high], vin, charge)
        found[float(target)] = float((q_high - q_low) / (high - low))
    return found


def window_mean(volts, values, target):
    """The mean of a sampled C over the ramp's window around a target, for comparison."""
    grid = np.linspace(target - RAMP_WINDOW, target + RAMP_WINDOW, 41)
    return float(np.mean(np.interp(grid, volts, values)))


# the run

def run(build="build", workers=None, reports=None, command="flint-cv cin", corners=None,
        pairs=True, ramp=True):
    """Every inverter's curve, the inv_2 gate, the ramp check, the report and the PNGs.

    Returns the problems: a gate miss, a failed job, an extreme against its samples, a ramp
    figure outside RAMP_AGREEMENT.
    """
    start = time.perf_counter()
    chosen = [i for i in inverters() if (i.kind == "cell" and (corners is None or i.corner in corners))
              or (i.kind == "pair" and pairs)]
    if not chosen:
        raise CinError("no inverter to sweep")
    work = [jobs.Job(f"cin_{i.name}", curve_job, (i, str(build))) for i in chosen]
    results = jobs.run(work, build=build, workers=workers, desc="inverter sweeps",
                       keep_going=True)
    problems, rows = [], []
    for inv, r in zip(chosen, results):
        if isinstance(r, jobs.Failed):
            problems.append(f"{inv.label}: the sweep failed: {r.error}")
            continue
        rows.append(r)
        problems += check_extremes(r["direct_extremes"], r["volts"], r["direct"], r["transition"],
                                   inv.label)
        if "predicted" in r:
            problems += gate(r)
    if ramp:
        tt = [r for r in rows if r["inverter"]["corner"] == RAMP_CORNER]
        if not tt:
            problems.append(f"the ramp check did not run: no inv_2 curve at {RAMP_CORNER}")
        else:
            problems += ramp_check(tt[0], build, workers)
    out = Path(build) / "cin"
    out.mkdir(parents=True, exist_ok=True)
    (out / "cin.json").write_text(json.dumps(rows, indent=1) + "\n")
    path = Path(reports or Path(build) / "reports") / "cin.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    pngs = plots(rows, Path(build) / "reports")
    path.write_text(report(rows, problems, command, project.commit(build)))
    for line in problems:
        print(f"  {line}")
    print(f"  {path}" + "".join(f"\n  {p}" for p in pngs))
    print(f"cin: {len(rows)} of {len(chosen)} inverters swept, {len(problems)} problems in "
          f"{time.perf_counter() - start:.1f} s", flush=True)
    return problems


def gate(row):
    """inv_2's predicted extremes against its direct ones."""
    d, p = row["direct_extremes"], row["predicted_extremes"]
    problems = []
    for key in ("max_c", "min_c"):
        bound = max(BOUND_SHARE * abs(d[key]), BOUND_FLOOR)
        if abs(p[key] - d[key]) > bound:
            problems.append(f"MISS {key.replace('_c', 'imum')} of {row['label']}: predicted "
                            f"{p[key] * 1e15:.4f} fF against direct {d[key] * 1e15:.4f} fF "
                            f"(bound {bound * 1e15:.4f} fF)")
    if abs(p["max_vin"] - d["max_vin"]) > VIN_BOUND:
        problems.append(f"MISS Vin of the maximum of {row['label']}: predicted "
                        f"{p['max_vin']:.4f} V against direct {d['max_vin']:.4f} V (bound "
                        f"{1e3 * VIN_BOUND:g} mV)")
    return problems


def ramp_check(row, build, workers):
    d = row["direct_extremes"]
    targets = [d["max_vin"], d["min_vin"]]
    lowest = RAMP_WINDOW
    highest = row["inverter"]["vdd"] - RAMP_WINDOW
    targets = [min(max(t, lowest), highest) for t in targets]
    (found,) = jobs.run([jobs.Job("cin_ramp", ramp_job, (targets, str(build)))], build=build,
                        workers=1, desc="slow ramp", keep_going=True)
    if isinstance(found, jobs.Failed):
        return [f"the ramp check failed: {found.error}"]
    row["ramp"] = []
    problems = []
    for name, target in zip(("maximum", "minimum"), targets):
        ac = window_mean(row["volts"], row["direct"], target)
        charge = found[target]
        share = charge / ac - 1
        row["ramp"].append({"extreme": name, "vin": target, "ac": ac, "ramp": charge,
                            "share": share})
        if abs(share) > RAMP_AGREEMENT:
            problems.append(f"MISS ramp at the {name} of {row['label']}: {charge * 1e15:.4f} fF "
                            f"from the ramp against {ac * 1e15:.4f} fF from AC at {target:.4f} V "
                            f"({100 * share:+.2f}%, bound {100 * RAMP_AGREEMENT:g}%)")
    return problems


def plots(rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for row in rows:
        fig, ax = plt.subplots(figsize=(6, 4))
        volts = np.asarray(row["volts"])
        ax.plot(volts, np.asarray(row["direct"]) * 1e15, label="direct (AC)")
        if "predicted" in row:
            ax.plot(volts, np.asarray(row["predicted"]) * 1e15, "--", label="predicted (tables)")
        d = row["direct_extremes"]
        ax.plot([d["max_vin"]], [d["max_c"] * 1e15], "v", color="red",
                label=f"maximum {d['max_c'] * 1e15:.3f} fF at {d['max_vin']:.3f} V")
        ax.plot([d["min_vin"]], [d["min_c"] * 1e15], "^", color="green",
                label=f"minimum {d['min_c'] * 1e15:.3f} fF at {d['min_vin']:.3f} V")
        ax.axvspan(d["flat_low"], d["flat_high"], color="green", alpha=0.1)
        ax.set_xlabel("Vin (V)")
        ax.set_ylabel("input capacitance (fF)")
        ax.set_title(row["label"])
        ax.legend(fontsize=7)
        fig.tight_layout()
        path = folder / f"cin_{row['inverter']['name']}.png"
        fig.savefig(path, dpi=90)
        plt.close(fig)
        paths.append(path)
    return paths


def _fmt(value, scale=1e15, digits=4):
    return f"{value * scale:.{digits}g}"


def report(rows, problems, command, made_at):
    lines = ["# Input capacitance of CMOS inverters", "",
             "Application 1 of the IISME laboratory on the dynamic regime of CMOS gates (section "
             "IV) on sky130: the input capacitance against Vin from 0 to VDD with the output "
             "unloaded, its minimum and maximum and the Vin of each. Direct is the AC input "
             "capacitance of the pin capacitance sweep (three frequencies within 1%, a lower band "
             "where they disagree at 1 MHz); predicted (inv_2 only) solves the cell's "
             "small-signal network from the device tables at the same Vin points. The maximum is "
             f"located by bisection on the sign of the slope to {1e3 * MAX_RESOLUTION:g} mV in "
             f"at most {MAX_STEPS} steps. The minimum lies on a flat stretch, so its Vin is given with "
             f"the stretch where C stays within {100 * FLAT_SHARE:g}% of it; on equal values "
             "the lowest Vin is reported. Gate (inv_2): minimum and maximum within "
             f"{100 * BOUND_SHARE:g}% or {BOUND_FLOOR * 1e15:g} fF and the Vin of the maximum "
             f"within {1e3 * VIN_BOUND:g} mV. Capacitances in fF, voltages in V.", ""]
    lines += ["| inverter | sizes (W/L um, bin) | source | min Cin | Vin at min (flat stretch) | "
              "max Cin | Vin at max | switching Vin |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        sizes = ", ".join(f"{s['device']} {s['w_um']:g}/{s['l_um']:g} {s['bin']}"
                          for s in row["sizes"])
        for source in ("direct", "predicted"):
            key = f"{source}_extremes"
            if key not in row:
                continue
            e = row[key]
            mark = " (extrapolated)" if source == "predicted" and row.get("extrapolated") else ""
            lines.append(f"| {row['label']} | {sizes} | {source}{mark} | {_fmt(e['min_c'])} | "
                         f"{e['min_vin']:.4f} ({e['flat_low']:.3f} to {e['flat_high']:.3f}) | "
                         f"{_fmt(e['max_c'])} | {e['max_vin']:.4f} | {row['switching_vin']:.4f} |")
    lines += ["", "The laboratory's table, direct values:", "",
              "| inverter | | minimum | maximum |", "|---|---|---|---|"]
    for row in rows:
        e = row["direct_extremes"]
        lines.append(f"| {row['label']} | Cin (fF) | {_fmt(e['min_c'])} | {_fmt(e['max_c'])} |")
        lines.append(f"| | Vin (V) | {e['min_vin']:.4f} | {e['max_vin']:.4f} |")
    ramp = [r for r in rows if "ramp" in r]
    lines += ["", "## Second simulation", ""]
    if ramp:
        lines += [f"A transient ramp of inv_2 A from 0 to VDD in {RAMP_TIME * 1e6:g} us at "
                  f"{RAMP_CORNER}; C is the charge into A over {1e3 * RAMP_WINDOW:g} mV either "
                  f"side of the Vin of each extreme over twice that, against the mean of the AC "
                  f"curve over the same window. Bound {100 * RAMP_AGREEMENT:g}%.", "",
                  "| extreme | Vin | AC | ramp | difference |", "|---|---|---|---|---|"]
        for r in ramp[0]["ramp"]:
            lines.append(f"| {r['extreme']} | {r['vin']:.4f} | {_fmt(r['ac'])} | "
                         f"{_fmt(r['ramp'])} | {100 * r['share']:+.2f}% |")
    else:
        lines.append("not run")
    lines += ["", "## Problems", ""]
    lines += [f"- {p}" for p in problems] or ["none"]
    lines += ["", f"Made by `{command}` at commit {made_at}. Curves with both extremes marked: "
              "build/reports/cin_INVERTER.png."]
    return "\n".join(lines) + "\n"
