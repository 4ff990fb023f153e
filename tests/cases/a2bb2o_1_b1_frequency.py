"""The a2bb2o_1 B1 point whose three frequencies disagree by just over 1%, and its node pole.

Run as `python tests/cases/a2bb2o_1_b1_frequency.py FOLDER`; it writes the cell netlist into
FOLDER, measures B1 at the side state !A1_N&A2_N&B2 as `pincap.sweep` does at 0.30, 0.35 and
0.40 V, and prints one JSON line. With inor low and B2 high, node sndNB1 is held only by the
subthreshold currents of MNaoi10 and MNaoi11, and its RC pole moves through 1 MHz as B1 rises.
"""

import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from flintcv import devices, kit, logic, netlist, pincap, spice

CELL = "sky130_fd_sc_hd__a2bb2o_1"
CORNER = "tt_025C_1v80"
PIN = "B1"
SIDE_STATE = {"A1_N": 0, "A2_N": 1, "B2": 1}
VOLTS = 0.35
NEIGHBOURS = (0.30, 0.40)
NODE = "sndNB1"
PROBE = "iprobe"
WIDE = (1e4, 1e8, 20)

# conductance terms of the devices on the node: MNaoi11 has its source on it, MNaoi10 its drain
HOLDERS = {"MNaoi11": ("gm", "gmbs", "gds"), "MNaoi10": ("gds",)}


def single_pole(frequency, high, step, pole):
    return high + step / (1 + (frequency / pole) ** 2)


def main(build):
    path = netlist.write(CELL, build)
    cell = netlist.load_cell(CELL, build)
    corner = kit.corner(CORNER)

    # A zero current source is open in both DC and AC, so the three-frequency figures are the
    # bench's own. It sits in the same deck because a second deck load in one process is slow.
    node = pincap.node_name(cell, NODE)
    deck = pincap.bench(cell, CORNER, path)
    if not deck.endswith("\n.end\n"):
        raise SystemExit("the pin capacitance bench no longer ends in '.end'")
    deck = deck.removesuffix(".end\n") + f"{PROBE} 0 {node} dc 0 ac 0\n.end\n"
    circuit = spice.Session(Path(build) / "runs" / "a2bb2o_1_b1").load("pincap_a2bb2o_1_b1", deck)
    circuit.set(temp=corner.temp)
    circuit.set(sources={pincap.source(p): corner.vdd * v for p, v in SIDE_STATE.items()})
    driven = {pincap.source(p): 1.0 if p == PIN else 0.0 for p in cell.inputs}
    branch = f"{pincap.source(PIN)}#branch"

    def drive_pin():
        circuit.set(ac={**driven, PROBE: 0.0})

    def drive_node():
        circuit.set(ac={**{name: 0.0 for name in driven}, PROBE: 1.0})

    def three_frequencies(volts):
        circuit.set(sources={pincap.source(PIN): volts})
        drive_pin()
        op = circuit.run("op", [node])
        ac = circuit.run(pincap.ac_command(), ["frequency", branch])
        frequency = ac["frequency"].real
        if not np.allclose(frequency, pincap.FREQUENCIES, rtol=1e-9):
            raise SystemExit(f"'{pincap.ac_command()}' ran at {frequency} Hz")
        values = -ac[branch].imag / (2 * np.pi * frequency)
        middle = values[pincap.FREQUENCIES.index(pincap.SOLVE_FREQUENCY)]
        return values, float((values.max() - values.min()) / middle), float(op[node][0])

    def node_admittance():
        drive_node()
        ac = circuit.run(f"ac lin 1 {pincap.SOLVE_FREQUENCY:g} {pincap.SOLVE_FREQUENCY:g}",
                         ["frequency", node])
        admittance = 1 / ac[node][0]
        conductance = float(admittance.real)
        capacitance = float(admittance.imag / (2 * np.pi * ac["frequency"][0].real))
        return conductance, capacitance, conductance / (2 * np.pi * capacitance)

    # points on both sides
    bias = []
    for volts in sorted((VOLTS, *NEIGHBOURS)):
        values, spread, node_volts = three_frequencies(volts)
        conductance, capacitance, pole = node_admittance()
        bias.append({"volts": volts, "capacitance": values.tolist(), "spread": spread,
                     "node_volts": node_volts, "conductance": conductance,
                     "node_capacitance": capacitance, "pole": pole})
    (point,) = [row for row in bias if row["volts"] == VOLTS]

    # device terms at the failing point
    three_frequencies(VOLTS)
    terms = {}
    for name, parameters in HOLDERS.items():
        (device,) = [d for d in cell.devices if d.name == name]
        shown = circuit.show(devices.device_path(name, device.flavour, "dut"), list(parameters))
        terms[name] = {p: float(shown[p]) for p in parameters}

    # wide sweep and a single-pole fit
    drive_pin()
    low, high, per_decade = WIDE
    ac = circuit.run(f"ac dec {per_decade} {low:g} {high:g}", ["frequency", branch])
    frequency = ac["frequency"].real
    capacitance = -ac[branch].imag / (2 * np.pi * frequency)
    start = (capacitance[-1], capacitance[0] - capacitance[-1], pincap.SOLVE_FREQUENCY)
    (fit_high, fit_step, fit_pole), _ = curve_fit(single_pole, frequency, capacitance, p0=start)
    residual = np.abs(single_pole(frequency, fit_high, fit_step, fit_pole) - capacitance)
    fitted = single_pole(np.array(pincap.FREQUENCIES), fit_high, fit_step, fit_pole)
    middle = fitted[pincap.FREQUENCIES.index(pincap.SOLVE_FREQUENCY)]
    fit_spread = (fitted.max() - fitted.min()) / middle

    print(json.dumps({
        "corner": CORNER, "cell": CELL, "pin": PIN, "state": logic.when(SIDE_STATE),
        "side_state": SIDE_STATE, "volts": VOLTS, "frequencies": list(pincap.FREQUENCIES),
        "capacitance": point["capacitance"], "spread": point["spread"],
        "node": {"name": NODE, "volts": point["node_volts"], "conductance": point["conductance"],
                 "capacitance": point["node_capacitance"], "pole": point["pole"],
                 "device_conductance": sum(sum(t.values()) for t in terms.values()),
                 "terms": terms},
        "fit": {"low": low, "high": high, "points": int(len(frequency)), "pole": float(fit_pole),
                "step": float(fit_step), "high_capacitance": float(fit_high),
                "residual": float(residual.max() / capacitance.max()), "spread": float(fit_spread)},
        "bias": bias}))


if __name__ == "__main__":
    main(sys.argv[1])
