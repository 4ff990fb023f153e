"""The gate row at Vgs = Vds = 0 in a written AC table against one device excited in turn.

Run as `python tests/cases/charge_vds0_probe.py FOLDER`; it sweeps the tt 27 C AC tables of
the two 5 V devices into FOLDER (or reads them when they are there), finds the Vsb where the
gate row at Vgs = Vds = 0 closes worst against Cgg, and runs that bias directly on one device
instance, exciting d, g, s and b in turn. It prints one JSON line with both gate rows in fF
and how far each closes, in percent of Cgg.
"""

import json
import sys

import numpy as np

from flintcv import devices, jobs, kit, spice, tables

DEVICES = (("sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.5), ("sky130_fd_pr__pfet_g5v0d10v5", 1.0, 0.5))
PROCESS = "tt"
TEMP = 27.0
FREQUENCY = 1e6


def closure(row):
    """|Cgs + Cgd + Cgb - Cgg| in percent of Cgg, from the gate row C[g, (d, g, s, b)]."""
    return 100 * abs(row[0] + row[2] + row[3] + row[1]) / row[1]


def direct_job(session, flavour, w, l, vsb):
    fl = kit.flavour(flavour)
    sign = 1 if fl.polarity == "n" else -1
    deck = "\n".join([f"* gate row of one {fl.name} at Vgs = Vds = 0",
                      f".lib {kit.models_lib()} {PROCESS}",
                      "vd d 0 dc 0", "vg g 0 dc 0", "vs s 0 dc 0", f"vb b 0 dc {-sign * vsb:.9g}",
                      devices.instance("m", "d", "g", "s", "b", fl.name, w, l), ".end", ""])
    circuit = session.load(f"row_{fl.short}", deck)
    circuit.set(temp=TEMP)
    row = []
    for excited in ("vd", "vg", "vs", "vb"):
        circuit.set(ac={name: 1.0 if name == excited else 0.0 for name in ("vd", "vg", "vs", "vb")})
        result = circuit.run(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", ["vg#branch"])
        # the source current flows into its plus node, so the gate current is its negative
        row.append(float(-spice.capacitance(result["vg#branch"][0].imag, FREQUENCY)))
    return row


def main(folder):
    work = [jobs.Job(jobs.job_name(f, w, l, PROCESS, "ac"), tables.sweep_job,
                     (f, w, l, PROCESS, "ac", (TEMP,), folder)) for f, w, l in DEVICES]
    jobs.run(work, build=folder, workers=2)
    chosen = []
    for flavour, w, l in DEVICES:
        _, (gs, ds, sb), arrays = tables.read_grid(flavour, w, l, PROCESS, TEMP, "ac", folder)
        i, j = list(gs).index(0.0), list(ds).index(0.0)
        rows = arrays["c"][i, j, :, 1, 1, :]
        k = int(np.argmax([closure(r) for r in rows]))
        chosen.append((flavour, w, l, float(sb[k]), rows[k]))
    runs = [jobs.Job(f"row-{kit.flavour(f).short}", direct_job, (f, w, l, vsb))
            for f, w, l, vsb, _ in chosen]
    found = {}
    for (flavour, w, l, vsb, table_row), direct_row in zip(chosen, jobs.run(runs, build=folder,
                                                                            workers=2)):
        found[f"{kit.flavour(flavour).short} {w:g}/{l:g}"] = {
            "vsb": vsb,
            "table_fF": [round(float(x) * 1e15, 4) for x in table_row],
            "table_closes_pct": round(closure(table_row), 4),
            "direct_fF": [round(x * 1e15, 4) for x in direct_row],
            "direct_closes_pct": round(closure(direct_row), 4)}
    print(json.dumps(found))


if __name__ == "__main__":
    main(sys.argv[1])
