"""C at a pin in four frequency bands, at two points whose three frequencies disagree at 1 MHz.

Run as `python tests/cases/pincap_band_probe.py FOLDER`, with the cells' netlists and logic
written under FOLDER (`flint-cv --build FOLDER logic CELLS`). At tt it takes ebufn_2 Z at
1.175 V with its driver off (!A&TE_B) and xor2_1 B at 0.8328 V with A low, runs the operating
point and then AC at 0.9, 1.0 and 1.1 times 1 MHz, 100 kHz, 10 kHz and 1 kHz, and prints one
JSON line a band with C at the three frequencies (fF) and their spread as a share of the
middle one.
"""

import json
import sys

import numpy as np

from flintcv import kit, netlist, pincap, spice

CORNER = "tt_025C_1v80"
POINTS = (("sky130_fd_sc_hd__ebufn_2", "Z", {"A": 0, "TE_B": 1}, 1.175, "Z"),
          ("sky130_fd_sc_hd__xor2_1", "B", {"A": 0}, 0.8328, None))


def probe(folder, cell_name, pin, side, volts, output):
    cell = netlist.load_cell(cell_name, folder)
    corner = kit.corner(CORNER)
    sources = {output: "dc 0 ac 0"} if output else None
    deck = pincap.bench(cell, CORNER, netlist.netlist_path(cell_name, folder), sources=sources)
    session = spice.Session(f"{folder}/runs/band_probe_{cell_name}")
    circuit = session.load(f"band_{cell_name}", deck)
    circuit.set(temp=corner.temp)
    driven = cell.inputs + ([] if pin in cell.inputs else [pin])
    circuit.set(sources={pincap.source(p): corner.vdd * v for p, v in side.items()},
                ac={pincap.source(p): 1.0 if p == pin else 0.0 for p in driven})
    circuit.set(sources={pincap.source(pin): volts})
    circuit.run("op", [])
    for band in pincap.BANDS:
        branch = f"{pincap.source(pin)}#branch"
        ac = circuit.run(pincap.ac_command(band), ["frequency", branch])
        values = -spice.capacitance(ac[branch].imag, ac["frequency"].real)
        print(json.dumps({"cell": cell_name, "pin": pin, "volts": volts,
                          "band_hz": pincap.SOLVE_FREQUENCY * band,
                          "c_ff": [round(float(c) * 1e15, 5) for c in values],
                          "spread": round(float((values.max() - values.min()) / abs(values[1])), 6)}),
              flush=True)


def main(folder):
    for point in POINTS:
        probe(folder, *point)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
