"""Load one one-device deck four times in one process and print each load's time.

Run as `python tests/cases/reload_probe.py FOLDER`; the figures in spice.py and in the
method page come from this probe.
"""

import json
import sys
import time
from pathlib import Path

from flintcv import devices, kit, spice

LOADS = 4


def main(folder):
    session = spice.Session(Path(folder) / "runs" / "reload-probe")
    seconds = []
    for number in range(LOADS):
        # a new title each time, so the session loads the deck again instead of keeping it
        deck = "\n".join([f"* reload probe, load {number + 1}", f".lib {kit.models_lib()} tt",
                          devices.instance("m", "d", "g", "0", "0", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
                          "vd d 0 1.8", "vg g 0 1.8", ".end", ""])
        start = time.perf_counter()
        session.load(f"reload_{number}", deck)
        seconds.append(round(time.perf_counter() - start, 1))
    print(json.dumps({"ngspice": session.version, "load_seconds": seconds}))


if __name__ == "__main__":
    main(sys.argv[1])
