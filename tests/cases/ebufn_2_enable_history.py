"""TE_B to Z of ebufn_2 at A = 1 from three starting states, as JSON.

At tt_025C_1v80, a 796 ps slew (20% to 80%) and 0.5 fF, Z rises when TE_B falls. The runs
differ only in how the inner pull-up node sndTEB is left before the edge: from the operating
point with Z held at 0 V ("operating point"), after the enable bench's history ("history", the
times of flintcv.nldm), and after the same history four times sooner ("short history").

    python tests/cases/ebufn_2_enable_history.py FOLDER
"""

import json
import sys
from pathlib import Path

from flintcv import kit, netlist, spice

CELL = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"
SLEW, LOAD = 796e-12, 0.5e-15

# (TE_B disables, A rises, the hold opens, TE_B falls), in seconds; None starts from the
# operating point with TE_B high, A high and Z held low
STARTS = {"operating point": None, "history": (1e-9, 2e-9, 3.99e-9, 4e-9),
          "short history": (0.25e-9, 0.5e-9, 0.99e-9, 1e-9)}


def deck(path, times):
    c = kit.corner(CORNER)
    ramp = SLEW / 0.6
    if times is None:
        disable, change, release, edge = 5e-12, 5e-12, 5e-12, 10e-12
        te = f"pwl(0 {c.vdd} {edge} {c.vdd} {edge + ramp} 0)"
        a = f"{c.vdd}"
    else:
        disable, change, release, edge = times
        te = f"pwl(0 0 {disable} 0 {disable + 50e-12} {c.vdd} {edge} {c.vdd} {edge + ramp} 0)"
        a = f"pwl(0 0 {change} 0 {change + 50e-12} {c.vdd})"
    return "\n".join([
        f"* ebufn_2 TE_B to Z at A = 1 at {CORNER}",
        f".lib {kit.models_lib()} {c.process}",
        f".include {Path(path).resolve()}",
        ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7",
        f"vvpwr vpwr 0 {c.vdd}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {c.vdd}", "vvnb vnb 0 0",
        f"va a 0 {a}", f"vte_b te_b 0 {te}",
        f"vhold_on hold_on 0 pwl(0 1 {release} 1 {release + 5e-12} 0)",
        "shold z 0 hold_on 0 hold_switch",
        ".model hold_switch sw vt=0.5 vh=0 ron=1e3 roff=1e12",
        f"cload z 0 {LOAD}",
        f"xdut a te_b vgnd vnb vpb vpwr z {CELL}",
        ".end", ""]), edge, ramp


def crossing(t, v, level, after):
    for i in range(1, len(t)):
        if t[i] > after and v[i - 1] < level <= v[i]:
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    raise RuntimeError(f"no rising crossing of {level} V after {after} s")


def main(folder):
    build = Path(folder)
    netlist.write(CELL, build=build)
    session = spice.Session(build / "runs" / "enable_history")
    c = kit.corner(CORNER)
    rows = {}
    for name, times in STARTS.items():
        text, edge, ramp = deck(netlist.netlist_path(CELL, build), times)
        circuit = session.load(f"history_{name.replace(' ', '_')}", text)
        circuit.set(temp=c.temp)
        found = circuit.run(f"tran 1e-12 {edge + ramp + 2e-9} 0 5e-12",
                            ["time", "te_b", "z", "xdut.sndteb"])
        t, te, z = (list(map(float, found[k])) for k in ("time", "te_b", "z"))
        inner = list(map(float, found["xdut.sndteb"]))
        t_in = crossing(t, [-x for x in te], -0.5 * c.vdd, edge - 1e-12)
        t_50 = crossing(t, z, 0.5 * c.vdd, edge)
        t_20 = crossing(t, z, 0.2 * c.vdd, edge)
        t_80 = crossing(t, z, 0.8 * c.vdd, edge)
        before = max(i for i, x in enumerate(t) if x <= edge)
        rows[name] = {"sndteb_volts": inner[before], "delay_ps": (t_50 - t_in) * 1e12,
                      "transition_ps": (t_80 - t_20) * 1e12}
    print(json.dumps(rows, indent=1))


if __name__ == "__main__":
    main(sys.argv[1])
