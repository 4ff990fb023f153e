"""inv_2 delay and slew at the product's time step against a 0.05 ps step and half the step.

Run as `python tests/cases/step_probe.py FOLDER`; it prints, per point, the largest change
of the four table values (relative) and the steps used, as JSON. The figures next to
STEPS_PER_EDGE in nldm.py come from this probe.
"""

import json
import sys
from pathlib import Path

from flintcv import netlist, nldm, spice

CELL = "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"
FINE = 0.05e-12
POINTS = ((0.005, 0.0005), (0.005, 0.01), (0.1, 0.0005), (0.1, 0.01))


def values(bench, slew, load, hold, tail, step):
    ramp, waves, _ = bench.transient(slew, load, hold, tail, step)
    found = nldm.measure(*waves, ramp, bench.sense, bench.vdd, bench.levels)
    return {k: v * 1e9 for k, v in found.items()}


def largest_change(base, other):
    return max(abs(other[k] / base[k] - 1) for k in nldm.TABLES)


def main(folder):
    netlist.write(CELL, folder)
    session = spice.Session(Path(folder) / "runs" / "step-probe")
    bench = nldm.Bench(session, CELL, CORNER, "A", "Y", folder)
    bench.use({}, "negative_unate")
    rows = []
    for slew, load in POINTS:
        ours = bench.point(slew, load)
        hold, tail, step = bench.settings[(nldm.significant(slew), nldm.significant(load))]
        fine = values(bench, slew, load, hold, tail, FINE)
        half = values(bench, slew, load, hold, tail, step / 2)
        rows.append({"slew_ns": slew, "load_pf": load, "step_ps": step * 1e12,
                     "against_fine": largest_change(fine, ours),
                     "half_against_ours": largest_change(ours, half)})
    print(json.dumps({"cell": CELL, "corner": CORNER, "fine_step_ps": FINE * 1e12, "points": rows}))


if __name__ == "__main__":
    main(sys.argv[1])
