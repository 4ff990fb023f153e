"""The nand2_1 A transient charge that misses the AC swing capacitance with B low, and node sndA.

Run as `python tests/cases/nand2_1_a_transient.py FOLDER`; it writes the cell netlist into
FOLDER, measures pin A at !B and at B with `pincap.sweep` and the bench of `charge.pins_job`, follows
sndA through two cycles of the bench's ramp and one cycle ten times slower, measures the
admittance of sndA at A = 0 and A = VDD with B low, and prints one JSON line. Each deck is
loaded in a job of its own, two at a time.
"""

import json
import sys
import time
from pathlib import Path

import numpy as np

from flintcv import charge, jobs, kit, logic, netlist, pincap

CELL = "sky130_fd_sc_hd__nand2_1"
CORNER = "tt_025C_1v80"
PIN = "A"
SIDE_STATES = ({"B": 0}, {"B": 1})
NODE = "sndA"
PROBE = "isnda"
SLOWER = 10
CYCLES = 2


def waveform(vdd, hold, ramp, cycles):
    """The bench's ramp up and down with its holds, repeated, as breakpoint times and a PWL."""
    times, levels = [0.0], [0.0]
    for _ in range(cycles):
        for level in (vdd, 0.0):
            times += [times[-1] + hold, times[-1] + hold + ramp]
            levels += [levels[-1], level]
    times.append(times[-1] + hold)
    levels.append(0.0)
    return times, "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in zip(times, levels)) + ")"


def at(time_points, values, t):
    near = np.flatnonzero(np.isclose(time_points, t, rtol=0, atol=1e-15))
    if len(near) == 0:
        raise pincap.PinCapError(f"time axis has no point at {t:g} s")
    return float(values[near[0]])


def edges(time_points, into_pin, times, vdd):
    """Charge / VDD of every edge between hold ends, rising edges positive and falling negated."""
    found = []
    for k in range(1, len(times) - 2, 2):
        sign = 1 if len(found) % 2 == 0 else -1
        found.append(sign * charge.charge(time_points, into_pin, times[k], times[k + 2]) / vdd)
    return found


def with_lines(deck, lines):
    if not deck.endswith("\n.end\n"):
        raise pincap.PinCapError("the pin capacitance bench no longer ends in '.end'")
    return deck.removesuffix(".end\n") + "".join(line + "\n" for line in lines) + ".end\n"


def sweeps_job(session, build):
    """Direct sweeps of A at both side states, then the admittance of sndA with B low."""
    cell = netlist.load_cell(CELL, build)
    corner = kit.corner(CORNER)
    node = pincap.node_name(cell, NODE)

    # a zero current source is open in DC and AC, so the sweeps are the bench's own
    deck = with_lines(pincap.bench(cell, CORNER, netlist.netlist_path(CELL, build)),
                      [f"{PROBE} 0 {node} dc 0 ac 0"])
    circuit = session.load("pincap_nand2_1_a", deck)
    circuit.set(temp=corner.temp)
    circuit.set(ac={PROBE: 0.0})

    found = {"direct": {}, "dc": {}}
    for side in SIDE_STATES:
        sweep = pincap.sweep(circuit, cell, PIN, side, corner.vdd)
        state = logic.when(side)
        found["direct"][state] = {"capacitance": sweep.direct_swing, "points": int(len(sweep.volts))}
        found["dc"][state] = {"volts": [float(sweep.volts[0]), float(sweep.volts[-1])],
                              "node": [float(sweep.nodes[NODE][0]), float(sweep.nodes[NODE][-1])]}

    # node admittance with B low
    circuit.set(sources={pincap.source(p): corner.vdd * v for p, v in SIDE_STATES[0].items()},
                ac={**{pincap.source(p): 0.0 for p in cell.inputs}, PROBE: 1.0})
    found["admittance"] = []
    for volts in (0.0, corner.vdd):
        circuit.set(sources={pincap.source(PIN): volts})
        op = circuit.run("op", [node])
        ac = circuit.run(f"ac lin 1 {pincap.SOLVE_FREQUENCY:g} {pincap.SOLVE_FREQUENCY:g}",
                         ["frequency", node])
        admittance = 1 / ac[node][0]
        conductance = float(admittance.real)
        capacitance = float(admittance.imag / (2 * np.pi * ac["frequency"][0].real))
        found["admittance"].append({"pin_volts": volts, "node_volts": float(op[node][0]),
                                    "conductance": conductance, "capacitance": capacitance,
                                    "time_constant": capacitance / conductance})
    return found


def transient_job(session, build, side_state):
    """The liberty stage's transient charge bench on A at one side state."""
    measured = charge.pins_job(session, CELL, CORNER, [(PIN, side_state)], build)["pins"][PIN]
    return {**measured, "side_state": dict(side_state), "state": logic.when(side_state),
            "ramp": charge.RAMP, "hold": charge.HOLD}


def path_job(session, build):
    """sndA over two cycles of the bench's ramp, and a second cell copy on a ramp ten times slower."""
    cell = netlist.load_cell(CELL, build)
    corner = kit.corner(CORNER)
    hold, ramp = charge.HOLD, charge.RAMP
    if waveform(corner.vdd, hold, ramp, 1)[1] != charge.waveform("0", f"{corner.vdd:g}"):
        raise pincap.PinCapError("the probe's ramp is no longer the bench's")
    times, wave = waveform(corner.vdd, hold, ramp, CYCLES)
    slow_times, slow_wave = waveform(corner.vdd, SLOWER * hold, SLOWER * ramp, 1)

    # the slow copy shares the rails and B, with its own A and Y
    renamed = {PIN: "aslow", "Y": "yslow"}
    ports = " ".join(renamed.get(p, p.lower()) for p in cell.ports)
    waveforms = {PIN: wave, **{p: f"dc {corner.vdd * v:g}" for p, v in SIDE_STATES[0].items()}}
    deck = with_lines(pincap.bench(cell, CORNER, netlist.netlist_path(CELL, build), waveforms),
                      [f"vaslow aslow 0 {slow_wave}", f"xslow {ports} {CELL}"])
    circuit = session.load("pincap_nand2_1_a_path", deck)
    circuit.set(temp=corner.temp)

    found = {}
    for name, source, copy, points, step in (
            ("bench", pincap.source(PIN), "xdut", times, ramp / charge.RAMP_STEPS),
            ("slow", "vaslow", "xslow", slow_times, SLOWER * ramp / charge.RAMP_STEPS)):
        branch, node = f"{source}#branch", f"{copy}.{NODE.lower()}"
        result = circuit.run(f"tran {step:g} {points[-1]:g} 0 {step:g}", ["time", branch, node])
        time_points = result["time"].real
        found[name] = {"ramp": points[2] - points[1], "times": points,
                       "node": [at(time_points, result[node].real, t) for t in points],
                       "edges": edges(time_points, -result[branch].real, points, corner.vdd)}
    return found


def main(build):
    started = time.monotonic()
    netlist.write(CELL, build)
    work = [jobs.Job("nand2_1_a_sweeps", sweeps_job, (build,)),
            jobs.Job("nand2_1_a_path", path_job, (build,))]
    work += [jobs.Job(f"nand2_1_a_transient_{'b' if side['B'] else 'not_b'}", transient_job,
                      (build, side)) for side in SIDE_STATES]
    sweeps, path, *transients = jobs.run(work, build=build, workers=2, desc="nand2_1 A probe")

    corner = kit.corner(CORNER)
    rows = {}
    for side, measured in zip(SIDE_STATES, transients):
        state = logic.when(side)
        direct = sweeps["direct"][state]["capacitance"]
        rows[state] = {**measured, "direct": direct, "points_direct": sweeps["direct"][state]["points"],
                       "errors": {edge: measured[edge] / direct - 1 for edge in ("rising", "falling")},
                       "misses": charge.misses(PIN, measured, {"rise_capacitance": direct,
                                                               "fall_capacitance": direct})}

    # drift of sndA over the hold after the first fall
    bench = path["bench"]
    drift = (bench["node"][5] - bench["node"][4]) / charge.HOLD

    print(json.dumps({
        "corner": CORNER, "cell": CELL, "pin": PIN, "node": NODE, "vdd": corner.vdd,
        "bound": charge.BOUND, "ramp": charge.RAMP, "hold": charge.HOLD,
        "states": rows, "dc": sweeps["dc"], "admittance": sweeps["admittance"],
        "path": path, "drift": drift, "seconds": time.monotonic() - started}))


if __name__ == "__main__":
    main(sys.argv[1])
