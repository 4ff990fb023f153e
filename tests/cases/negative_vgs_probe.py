"""Table lookups against direct runs below Vgs = -0.3 V, where the Vgs axis takes coarse steps.

Run as `python tests/cases/negative_vgs_probe.py FOLDER`; it sweeps the tables of the two
cell devices at tt, -40 and 27 C into FOLDER (or reads them when they are there), runs each
device directly at one third of every Vgs interval below -0.3 V, crossed with Vds and Vsb at
one third of their first, a middle and their last AC interval, and prints one JSON line with
the worst error of Cgg, Cgd and Id. The current error is given plain and with a 1 pA floor.
"""

import json
import sys

import numpy as np

from flintcv import jobs, kit, tables

DEVICES = (("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15))
PROCESS = "tt"
TEMPS = (-40.0, 27.0)
FLOOR_A = 1e-12
CAPACITANCE_SHARE = 0.05
CAPACITANCE_FLOOR = 0.05e-15


def thirds(axis, picks):
    return [float(axis[i] + (axis[i + 1] - axis[i]) / 3) for i in picks]


def points(flavour):
    gs, ds, sb = tables.axes(flavour, "ac")
    below = [i for i in range(len(gs) - 1) if gs[i] < tables.FINE_START - 1e-9]
    return [(vgs, vds, vsb) for vgs in thirds(gs, below)
            for vds in thirds(ds, [1, len(ds) // 2, len(ds) - 2])
            for vsb in thirds(sb, [1, len(sb) - 2])]


def absolute(polarity, vgs, vds, vsb):
    """(vd, vg, vs, vb) with the source at ground, from own-frame voltages."""
    sign = 1 if polarity == "n" else -1
    return sign * vds, sign * vgs, 0.0, -sign * vsb


def direct_job(session, flavour, w, l, biases):
    return tables.direct(session, flavour, w, l, PROCESS, TEMPS, biases)


def main(folder):
    work = [job for flavour, w, l in DEVICES
            for job in jobs.table_jobs([(flavour, w, l)], ["tt_025C_1v80"], folder, tables.GRIDS)]
    jobs.run(work, build=folder, workers=2)
    own = {flavour: points(flavour) for flavour, _, _ in DEVICES}
    runs = [jobs.Job(f"negative-{kit.flavour(f).short}", direct_job,
                     (f, w, l, [absolute(kit.flavour(f).polarity, *p) for p in own[f]]))
            for f, w, l in DEVICES]
    found = {}
    for (flavour, w, l), rows in zip(DEVICES, jobs.run(runs, build=folder, workers=2)):
        worst = {}
        for temp in TEMPS:
            table = tables.Table.load(flavour, w, l, PROCESS, temp, folder)
            at_temp = [r for r in rows if r["temp"] == temp]
            for point, row in zip(own[flavour], at_temp):
                c = table.capacitance(*point)
                current = table.current(*point)
                figures = {
                    "cgg": (c[1, 1], row["cgg"]),
                    "cgd": (-c[1, 0], row["cgd"]),
                }
                for name, (model, measured) in figures.items():
                    bound = max(CAPACITANCE_SHARE * abs(measured), CAPACITANCE_FLOOR)
                    ratio = abs(model - measured) / bound
                    if ratio > worst.get(name, {"ratio": -1})["ratio"]:
                        worst[name] = {"ratio": ratio, "table_fF": model * 1e15,
                                       "direct_fF": measured * 1e15, "temp": temp, "at": point}
                # ngspice gives Id in the device's own frame, positive for a PMOS too
                measured_id = row["id"]
                plain = abs(current / measured_id - 1) if measured_id > 0 else float("inf")
                floored = abs(current - measured_id) / max(abs(measured_id), FLOOR_A)
                for name, share in (("id", plain), ("id_floor", floored)):
                    if share > worst.get(name, {"share": -1})["share"]:
                        worst[name] = {"share": share, "table_a": current, "direct_a": measured_id,
                                       "temp": temp, "at": point}
        found[kit.flavour(flavour).short] = {"points": len(own[flavour]) * len(TEMPS), **worst}
    print(json.dumps({"process": PROCESS, "temps": TEMPS, "devices": found}))


if __name__ == "__main__":
    main(sys.argv[1])
