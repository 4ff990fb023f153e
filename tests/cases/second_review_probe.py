"""Transient probes of the second review's cases 2 and 3, printed as JSON.

Case 2: a21oi_2 B1 falling (Y rising) into 100 fF at a 100 ps input slew, with A1A2 at each
sensitising side state. Case 3: ebufn_2 with A = 1 and only 20 fF on Z, TE_B raised. Supply,
temperature and process are the kit corner's.
"""

import json
import sys
from pathlib import Path

import numpy as np

from flintcv import kit, netlist, spice

CORNER = kit.corner("tt_025C_1v80")
VDD = CORNER.vdd
RAMP = 0.1e-9 / 0.6
CELLS = ("sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__ebufn_2")


def main(build):
    paths = [netlist.write(cell, build) for cell in CELLS]
    deck = "\n".join([
        "* second review probes: a21oi_2 side states and the ebufn_2 disable edge",
        f".lib {kit.models_lib()} {CORNER.process}",
        *[f".include {p.resolve()}" for p in paths],
        f"vvpwr vpwr 0 {VDD}", "vvgnd vgnd 0 0",
        "va1 a1 0 0", "va2 a2 0 0",
        f"vb1 b1 0 pwl(0 {VDD} 1n {VDD} {1e-9 + RAMP} 0)",
        "xa a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a21oi_2",
        "cl y 0 100f",
        f"vea ea 0 {VDD}",
        f"vte te 0 pwl(0 0 1n 0 {1e-9 + RAMP} {VDD})",
        "xe ea te vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2",
        "cz z 0 20f",
        ".end", ""])
    circuit = spice.Session(Path(build) / "runs" / "second-review").load("second_review", deck)
    circuit.set(temp=CORNER.temp)
    result = {"a21oi_2_b1_fall_ps": {}}
    for a1, a2 in ((0, 0), (0, 1), (1, 0)):
        circuit.set(sources={"va1": a1 * VDD, "va2": a2 * VDD})
        wave = circuit.run("tran 1p 6n 0 2p", ["time", "y", "b1", "z"])
        t, y, b = wave["time"], wave["y"], wave["b1"]
        if y.max() < VDD / 2:
            raise SystemExit(f"Y never rose at A1A2 = {a1}{a2}")
        start = np.interp(VDD / 2, b[::-1], t[::-1])
        end = t[np.argmax(y > VDD / 2)]
        result["a21oi_2_b1_fall_ps"][f"{a1}{a2}"] = (end - start) * 1e12
    z = wave["z"]
    result["ebufn_2_z"] = {"start": float(z[0]), "least": float(z.min()), "end": float(z[-1])}
    result["corner"] = CORNER.name
    print(json.dumps(result))


if __name__ == "__main__":
    main(sys.argv[1])
