"""Static offset of ebufn_2's enabled Z from its rail under a pull to the opposite rail, as JSON.

For each Liberty corner, TE_B = 0 and A = 0 or 1, Z is pulled through R to the rail opposite
its driven level and an operating point gives how far Z sits from its own rail, as a share of
VDD. The disabled state (TE_B = 1) is run too, where Z must follow the pull.
"""

import json
import sys
from pathlib import Path

from flintcv import jobs, kit, netlist

CELL = "sky130_fd_sc_hd__ebufn_2"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
OHMS = (2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3)


def deck(corner, path):
    c = kit.corner(corner)
    return "\n".join([
        f"* ebufn_2 Z offset under a pull at {corner}",
        f".lib {kit.models_lib()} {c.process}",
        f".include {Path(path).resolve()}",
        ".param rpull=1e4",
        f"vvpwr vpwr 0 {c.vdd}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {c.vdd}", "vvnb vnb 0 0",
        "va a 0 0", "vte_b te_b 0 0", "vpull pull 0 0",
        "rpull z pull {rpull}",
        f"xdut a te_b vgnd vnb vpb vpwr z {CELL}",
        ".end", ""])


def corner_job(session, corner, build):
    c = kit.corner(corner)
    circuit = session.load(f"offset_{corner}", deck(corner, netlist.netlist_path(CELL, build)))
    circuit.set(temp=c.temp)
    rows = []
    for ohms in OHMS:
        circuit.set(params={"rpull": ohms})
        for a in (0, 1):
            for te_b in (0, 1):
                # the pull goes to the rail opposite Z's driven level at A
                pull = 0.0 if a else c.vdd
                circuit.set(sources={"va": a * c.vdd, "vte_b": te_b * c.vdd, "vpull": pull})
                z = float(circuit.run("op", ["z"])["z"][0].real)
                rail = c.vdd * a if not te_b else pull
                rows.append({"ohms": ohms, "A": a, "TE_B": te_b, "z": z,
                             "offset_share": abs(z - rail) / c.vdd})
    return {"corner": corner, "vdd": c.vdd, "rows": rows}


def main(build):
    netlist.write(CELL, build)
    work = [jobs.Job(f"offset-{corner}", corner_job, (corner, str(build))) for corner in CORNERS]
    found = jobs.run(work, build=build, workers=len(CORNERS))
    enabled = {}
    for result in found:
        for row in result["rows"]:
            if row["TE_B"] == 0:
                key = f"{row['ohms']:g}"
                enabled[key] = max(enabled.get(key, 0.0), row["offset_share"])
    print(json.dumps({"corners": found, "worst_enabled_offset_share": enabled}))


if __name__ == "__main__":
    main(sys.argv[1])
