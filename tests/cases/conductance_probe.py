"""The saved gm and gds of the nfet_01v8 0.65/0.15 table against Re Y of its AC grid.

Run as `python tests/cases/conductance_probe.py FOLDER`; it sweeps the device's tables at
tt and 27 C into FOLDER and prints, as JSON, the largest excess of the saved gm and gds over
the terminal conductance at 1 MHz on the AC grid points with Vds above zero. The figure in
the `tables.Table` docstring comes from this probe.
"""

import json
import sys

import numpy as np

from flintcv import jobs, tables

DEVICE = ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PROCESS = "tt"
TEMP = 27.0


def main(folder):
    flavour, w, l = DEVICE
    work = [jobs.Job(jobs.job_name(flavour, w, l, PROCESS, grid), tables.sweep_job,
                     (flavour, w, l, PROCESS, grid, [TEMP], folder)) for grid in tables.GRIDS]
    jobs.run(work, build=folder, workers=2)
    table = tables.Table.load(flavour, w, l, PROCESS, TEMP, folder)
    gs, ds, sb = table.ac_axes
    excess = {"gm": [], "gds": []}
    for vgs in gs:
        for vds in ds[ds > 0]:
            for vsb in sb:
                gm, gds, _ = table.slopes(vgs, vds, vsb)
                terminal = table.ac_conductance(vgs, vds, vsb)
                for name, saved, ac in (("gm", gm, terminal[0, 1]), ("gds", gds, terminal[0, 0])):
                    if ac > 0 and table.current(vgs, vds, vsb) > 1e-6:
                        excess[name].append((saved / ac - 1, float(vgs), float(vds), float(vsb)))
    found = {}
    for name, rows in excess.items():
        share, vgs, vds, vsb = max(rows)
        found[name] = {"excess": share, "vgs": vgs, "vds": vds, "vsb": vsb, "points": len(rows)}
    print(json.dumps({"device": DEVICE, "process": PROCESS, "temp": TEMP, "above_1uA": found}))


if __name__ == "__main__":
    main(sys.argv[1])
