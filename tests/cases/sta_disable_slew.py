"""The slew OpenSTA gives a three-state output for two disable transitions, printed as JSON.

A made-up three-state buffer (every table a constant: combinational and enable transitions
0.05 and 0.06 ns) drives an inverter. Its disable group's transition is a scalar 0 in one
library and 5 ns in the other, and `report_slews` on the buffer's output shows what OpenSTA
takes from them.
"""

import json
import re
import subprocess
import sys
from pathlib import Path

from flintcv import kit, liberty

CORNER = "tt_025C_1v80"
SLEWS = [0.005, 0.05, 1.5]
LOADS = [0.0005, 0.01, 0.2]
VERILOG = """module top(a, te_b, y);
  input a, te_b; output y; wire z;
  ebuf u1 (.A(a), .TE_B(te_b), .Z(z));
  inv u2 (.A(z), .Y(y));
endmodule
"""


def flat(value):
    return liberty.Table(SLEWS, LOADS, [[value] * len(LOADS) for _ in SLEWS])


def delays(delay, transition):
    return {"cell_rise": flat(delay), "rise_transition": transition,
            "cell_fall": flat(delay), "fall_transition": transition}


def cells(disable_transition):
    pg = ["VGND", "VNB", "VPB", "VPWR"]
    timing = [liberty.Timing("A", "positive_unate", "", delays(0.1, flat(0.05))),
              liberty.Timing("TE_B", "negative_unate", "", delays(0.2, flat(0.06)),
                             "three_state_enable"),
              liberty.Timing("TE_B", "positive_unate", "", delays(0.3, disable_transition),
                             "three_state_disable")]
    ebuf = liberty.CellModel("ebuf", 10.0, pg, [
        liberty.Pin("A", "input", 0.0013, 0.0013, 0.0013),
        liberty.Pin("TE_B", "input", 0.0033, 0.0033, 0.0033),
        liberty.Pin("Z", "output", 0.005, 0.005, 0.005, function="(A)", three_state="(TE_B)",
                    max_capacitance=0.2, timing=timing)])
    inv = liberty.CellModel("inv", 3.0, pg, [
        liberty.Pin("A", "input", 0.002, 0.002, 0.002),
        liberty.Pin("Y", "output", function="(!A)", max_capacitance=0.2, timing=[
            liberty.Timing("A", "negative_unate", "", delays(0.02, flat(0.03)))])])
    return [ebuf, inv]


def slews(folder, name, disable_transition):
    lib = folder / f"{name}.lib"
    lib.write_text(liberty.library_text(CORNER, kit.thresholds(CORNER), cells(disable_transition)))
    script = folder / f"{name}.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {folder / 'top.v'}\nlink_design top\n"
                      "set_input_transition 0.1 [all_inputs]\nreport_slews u1/Z\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120, check=True)
    found = re.search(r"u1/Z \^ ([0-9.]+):([0-9.]+) v ([0-9.]+):([0-9.]+)", done.stdout)
    if not found:
        raise SystemExit(f"no slews of u1/Z in: {done.stdout}{done.stderr}")
    rise_min, rise_max, fall_min, fall_max = map(float, found.groups())
    return {"rise": [rise_min, rise_max], "fall": [fall_min, fall_max],
            "warnings": done.stdout.count("Warning") + done.stderr.count("Warning")}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(VERILOG)
    print(json.dumps({"scalar_zero": slews(folder, "zero", liberty.DISABLE_TRANSITION),
                      "five_ns": slews(folder, "five", flat(5.0))}))


if __name__ == "__main__":
    main(sys.argv[1])
