"""TE_B to Z of ebufn_2 at tt after the driver has been off for a given time, against a library,
as JSON.

Each run starts with the cell enabled and Z at the rail opposite the level it is enabled to (A
at the other level), disables it by TE_B rising at 1 ns, moves A to its side level at 2 ns while
a 1 kohm switch holds Z at that rail, opens the switch 10 ps before the timed edge and lets TE_B
fall from VDD to 0 as a straight ramp. The dwell is the time from the end of the disabling edge
to the start of the timed edge: 3 ns is the enable bench's history (flintcv.nldm), and "settled"
starts from the operating point of the disabled cell, at an abstol of 1e-16 A. The deck is
written here and not taken from flintcv.nldm, so that it is a second simulation of the bench.

Delay is from TE_B at 50% to Z at 50%, and transition from 20% to 80% of VDD, which are the
kit's thresholds at tt. Each value is compared with the library's table of its group, looked up
by bilinear interpolation, against the gate of 5% or 2 ps, the larger.

    python tests/cases/ebufn_2_enable_dwell.py FOLDER [LIBRARY] [--dwells 3e-9,1e-6] [--all-points]

A group that the library does not hold is named under "absent" and run at the points of the
group it holds, with no table to compare. The points are the library's first grid point and the geometric centre of its last slew
interval with the centre of its first load interval, in each group, and with --all-points also
the centre of the last slew interval with the centre of the last load interval.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from flintcv import kit, liberty, netlist, nldm, spice

CELL = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"
LIBRARY = Path(__file__).resolve().parents[2] / "lib" / f"flint_cv__{CORNER}.lib"
DISABLE, SIDE_CHANGE, EDGE = 1e-9, 2e-9, 50e-12
RELEASE_LEAD, RELEASE_TIME = 10e-12, 5e-12
# the settled start's timed edge, after the hold has opened
SETTLED_EDGE = 100e-12
# the largest time step: 5 ps, as the enable history probe uses; 100 ps moved the 1.28 ns
# point by 2.9 ps in delay and 4.7 ps in transition
MAX_STEP = 5e-12
HOLD_AFTER = 1.5e-9
# the groups: the side level of A, the table names and Z's edge
GROUPS = {"A": (1, "cell_rise", "rise_transition", "rise"),
          "!A": (0, "cell_fall", "fall_transition", "fall")}


def numbers(text):
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", text)]


def enable_tables(path, cell=CELL):
    """{when: {table name: (index_1, index_2, values)}} of the cell's three_state_enable groups."""
    text = Path(path).read_text()
    start = text.find(f'cell ("{cell}")')
    body = liberty.block(text, r"cell\s*\(\s*\"" + cell + r"\"\s*\)", max(start, 0))
    if body is None:
        raise SystemExit(f"{path} holds no cell {cell}")
    found = {}
    position = 0
    while True:
        group = liberty.block(body, r"timing\s*\(\s*\)", position)
        if group is None:
            break
        position = body.index(group, position) + len(group)
        if not re.search(r'timing_type\s*:\s*"?three_state_enable"?\s*;', group):
            continue
        when = re.search(r'when\s*:\s*"([^"]*)"', group).group(1)
        tables = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = liberty.block(group, name + r'\s*\(\s*"[^"]*"\s*\)')
            if table is None:
                continue
            index_1 = numbers(re.search(r'index_1\s*\(\s*"([^"]*)"', table).group(1))
            index_2 = numbers(re.search(r'index_2\s*\(\s*"([^"]*)"', table).group(1))
            rows = re.search(r"values\s*\((.*?)\)\s*;", table, re.S).group(1)
            values = [numbers(row) for row in re.findall(r'"([^"]*)"', rows)]
            tables[name] = (index_1, index_2, values)
        found[when] = tables
    unknown = sorted(set(found) - set(GROUPS))
    if unknown:
        raise SystemExit(f"{path}: {cell} has enable groups {unknown}, which are not among "
                         f"{sorted(GROUPS)}")
    return found


def centre(axis, last):
    a, b = (axis[-2], axis[-1]) if last else (axis[0], axis[1])
    return float(nldm.significant(math.sqrt(a * b)))


def points(index_1, index_2, every):
    found = [(index_1[0], index_2[0]), (centre(index_1, True), centre(index_2, False))]
    if every:
        found.append((centre(index_1, True), centre(index_2, True)))
    return found


def deck(build, a):
    """The bench, with the timed edge, the dwell's times and the levels as parameters."""
    c = kit.corner(CORNER)
    return "\n".join([
        f"* ebufn_2 TE_B to Z after a dwell at {CORNER}",
        f".lib {kit.models_lib()} {c.process}",
        f".include {netlist.netlist_path(CELL, build).resolve()}",
        ".param t_off=1e-9 t_on=1.05e-9 t_side=2e-9 t_side_end=2.05e-9 t_edge=4e-9 ramp=1e-10",
        ".param te_first=0 a_first=0 load=1e-15 hold_first=1",
        ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7",
        f"vvpwr vpwr 0 {c.vdd}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {c.vdd}", "vvnb vnb 0 0",
        f"vte_b te_b 0 pwl(0 {{te_first}} {{t_off}} {{te_first}} {{t_on}} {c.vdd} {{t_edge}} "
        f"{c.vdd} {{t_edge+ramp}} 0)",
        f"va a 0 pwl(0 {{a_first}} {{t_side}} {{a_first}} {{t_side_end}} {c.vdd * a})",
        f"vhold h 0 pwl(0 1 {{t_edge-{RELEASE_LEAD!r}}} 1 {{t_edge-{RELEASE_LEAD - RELEASE_TIME!r}}} 0)",
        "shold z 0 h 0 hold_switch" if a else f"shold z vhigh h 0 hold_switch",
        "" if a else f"vvhigh vhigh 0 {c.vdd}",
        ".model hold_switch sw vt=0.5 vh=0 ron=1e3 roff=1e12",
        "cload z 0 {load}",
        f"xdut a te_b vgnd vnb vpb vpwr z {CELL}",
        ".end", ""])


def crossing(t, v, level, after, rising):
    for i in range(1, len(t)):
        if t[i] > after and ((v[i - 1] < level <= v[i]) if rising else (v[i - 1] > level >= v[i])):
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")


def run(circuit, c, a, dwell, slew, load):
    """Delay and transition (ps) and the inner nodes at the edge, from a dwell (s) or settled."""
    ramp = slew * 1e-9 / 0.6
    rising = bool(a)
    if dwell is None:
        edge = SETTLED_EDGE
        params = {"te_first": c.vdd, "a_first": c.vdd * a, "t_off": 10e-12, "t_on": 20e-12,
                  "t_side": 30e-12, "t_side_end": 40e-12}
        abstol = 1e-16
    else:
        edge = DISABLE + EDGE + dwell
        params = {"te_first": 0.0, "a_first": c.vdd * (1 - a), "t_off": DISABLE,
                  "t_on": DISABLE + EDGE, "t_side": SIDE_CHANGE, "t_side_end": SIDE_CHANGE + EDGE}
        abstol = 1e-12
    params.update({"t_edge": edge, "ramp": ramp, "load": load * 1e-12})
    circuit.set(params=params, temp=c.temp)
    circuit.command(f"option abstol={abstol!r}")
    found = circuit.run(f"tran 1e-12 {edge + ramp + HOLD_AFTER!r} 0 {MAX_STEP!r}",
                        ["time", "te_b", "z", "xdut.sndteb", "xdut.snda"])
    t, te, z = (np.real(np.asarray(found[k], dtype=complex)) for k in ("time", "te_b", "z"))
    vdd = c.vdd
    t_in = crossing(t, te, 0.5 * vdd, edge - 1e-12, False)
    t_50 = crossing(t, z, 0.5 * vdd, edge, rising)
    low, high = (0.2, 0.8) if rising else (0.8, 0.2)
    t_low, t_high = crossing(t, z, low * vdd, edge, rising), crossing(t, z, high * vdd, edge, rising)
    before = int(np.searchsorted(t, edge)) - 1
    nodes = {name: float(np.real(found[f"xdut.{name}"][before])) for name in ("sndteb", "snda")}
    start = float(z[before])
    return {"delay_ps": (t_50 - t_in) * 1e12, "transition_ps": (t_high - t_low) * 1e12,
            "z_before_edge_v": start, "nodes_v": nodes}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("library", nargs="?", default=str(LIBRARY))
    parser.add_argument("--dwells", default="3e-9,1e-6,settled")
    parser.add_argument("--all-points", action="store_true")
    args = parser.parse_args(argv)
    build = Path(args.folder)
    netlist.write(CELL, build=build)
    dwells = [None if d == "settled" else float(d) for d in args.dwells.split(",")]
    tables = enable_tables(args.library)
    c = kit.corner(CORNER)
    session = spice.Session(build / "runs" / "enable_dwell")
    rows = {"absent": sorted(set(GROUPS) - set(tables))}
    for when, (a, delay_name, transition_name, _) in GROUPS.items():
        circuit = session.load(f"dwell_a{a}", deck(build, a))
        # a group the library leaves out is run at the points of the group that it holds
        group = tables.get(when) or next(iter(tables.values()), None)
        if group is None:
            raise SystemExit(f"{args.library}: {CELL} holds no enable group")
        index = next(iter(group.values()))[:2]
        rows[when] = []
        for slew, load in points(*index, args.all_points):
            table = ({name: 1e3 * nldm.interpolate(*tables[when][name], slew, load)
                      for name in (delay_name, transition_name)} if when in tables else None)
            for dwell in dwells:
                found = run(circuit, c, a, dwell, slew, load)
                row = {"when": when, "slew_ns": slew, "load_pf": load,
                       "dwell": "settled" if dwell is None else dwell, **found}
                if table is not None:
                    row.update(table_delay_ps=table[delay_name],
                               table_transition_ps=table[transition_name])
                    for what, name in (("delay", delay_name), ("transition", transition_name)):
                        direct, model = found[f"{what}_ps"], table[name]
                        bound = max(nldm.GATE_SHARE * abs(direct), 1e3 * nldm.GATE_FLOOR)
                        row[f"{what}_share"] = (model - direct) / direct
                        row[f"{what}_ratio"] = abs(model - direct) / bound
                rows[when].append(row)
    print(json.dumps(rows))


if __name__ == "__main__":
    sys.exit(main())
