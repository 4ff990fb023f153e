"""The o22ai_1 state whose off stacked nfet sees Vgs near -VDD, run through the pin capacitance stage.

With A1 and A2 low the lower nfet pair of o22ai_1 is off, and with B2 high node pndA sits
near VDD - Vt. MNB0, whose gate B1 is low, then has its source on pndA and sees Vgs of about
-1.36 V at tt, below the -0.3 V where the Vgs axis once started. Run as
`python tests/cases/o22ai_1_negative_vgs.py FOLDER`; it writes the netlist, sweeps the cell's
device tables at tt and runs `pincap.run` on the cell into FOLDER (the report goes to
FOLDER/reports), then prints one JSON line with every state's least Vgs, the misses and the
report's row of the case.
"""

import json
import sys
from pathlib import Path

from flintcv import cli, jobs, netlist, pincap

CELL = "sky130_fd_sc_hd__o22ai_1"
CORNER = "tt_025C_1v80"
PIN = "A1"
STATE = "!A2&!B1&B2"


def main(folder):
    folder = Path(folder)
    netlist.write(CELL, folder)
    _, failed = jobs.run_cells([CELL], [CORNER], build=folder, workers=2)
    if failed:
        raise SystemExit(f"device tables failed: {failed}")
    jobs.run([jobs.Job("logic", cli._logic_job, (CELL, CORNER, str(folder)))], build=folder,
             workers=1)
    summaries, failed = pincap.run([CELL], CORNER, build=folder, workers=2,
                                   reports=folder / "reports", command="o22ai_1_negative_vgs.py")
    if failed:
        raise SystemExit(f"pin capacitance failed: {failed}")
    (summary,) = summaries
    states = [{"pin": pin, "state": row["state"], "least_vgs": row["least_vgs"],
               "direct": row["direct"], "predicted": row["predicted"]}
              for pin, values in summary["pins"].items() for row in values["states"]]
    report = (folder / "reports" / f"pincap_{CORNER}.md").read_text()
    rows = [line for line in report.splitlines()
            if line.startswith(f"| o22ai_1 | {PIN} | {STATE} |")]
    print(json.dumps({"cell": CELL, "corner": CORNER, "pin": PIN, "state": STATE,
                      "states": states, "misses": summary["misses"], "report_rows": rows}))


if __name__ == "__main__":
    main(sys.argv[1])
