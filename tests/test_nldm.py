import itertools
import json
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import place
from flintcv import jobs, kit, logic, netlist, nldm
from test_kit import place_header
from test_stale import arc

CORNER = "tt_025C_1v80"
VDD = kit.corner(CORNER).vdd
THRESHOLDS = kit.thresholds(CORNER)
LEVELS = nldm.Levels.read(THRESHOLDS)
LIMIT = nldm.SETTLE_SHARE * VDD
RAMP = nldm.Ramp(rise=100e-12, fall=150e-12, hold=1e-9, tail=1e-9)


# synthetic waveforms

def waveforms(sense, first, second, first_rest=None, second_rest=None):
    """Straight input ramps and a straight-edged output; `first` and `second` give the
    begin and end of each output edge, and the rests give the level each edge settles at."""
    start_rail = VDD if sense == "negative_unate" else 0.0
    far_rail = VDD - start_rail
    first_rest = far_rail if first_rest is None else first_rest
    second_rest = start_rail if second_rest is None else second_rest
    corners_in = [(0, 0), (RAMP.start, 0), (RAMP.start + RAMP.rise, VDD), (RAMP.second, VDD),
                  (RAMP.second + RAMP.fall, 0), (RAMP.stop, 0)]
    corners_out = [(0, start_rail), (first[0], start_rail), (first[1], first_rest),
                   (second[0], first_rest), (second[1], second_rest), (RAMP.stop, second_rest)]
    t = np.union1d(np.linspace(0, RAMP.stop, 4001), [c[0] for c in corners_in + corners_out])
    vin = np.interp(t, *zip(*corners_in))
    vout = np.interp(t, *zip(*corners_out))
    return t, vin, vout


def test_measure_negative_unate_edges():
    first, second = (80e-12, 200e-12), (RAMP.second + 50e-12, RAMP.second + 350e-12)
    values = nldm.measure(*waveforms("negative_unate", first, second), RAMP, "negative_unate",
                          VDD, LEVELS)

    input_up = RAMP.start + LEVELS.input_rise * RAMP.rise
    input_down = RAMP.second + (1 - LEVELS.input_fall) * RAMP.fall
    output_down = first[0] + (1 - LEVELS.output_fall) * (first[1] - first[0])
    output_up = second[0] + LEVELS.output_rise * (second[1] - second[0])
    assert values["cell_fall"] == pytest.approx(output_down - input_up, abs=1e-16)
    assert values["cell_rise"] == pytest.approx(output_up - input_down, abs=1e-16)
    assert values["fall_transition"] == pytest.approx(
        (LEVELS.upper_fall - LEVELS.lower_fall) * (first[1] - first[0]) / LEVELS.derate, abs=1e-16)
    assert values["rise_transition"] == pytest.approx(
        (LEVELS.upper_rise - LEVELS.lower_rise) * (second[1] - second[0]) / LEVELS.derate, abs=1e-16)


def test_measure_positive_unate_edges():
    first, second = (60e-12, 260e-12), (RAMP.second + 90e-12, RAMP.second + 190e-12)
    values = nldm.measure(*waveforms("positive_unate", first, second), RAMP, "positive_unate",
                          VDD, LEVELS)

    input_up = RAMP.start + LEVELS.input_rise * RAMP.rise
    input_down = RAMP.second + (1 - LEVELS.input_fall) * RAMP.fall
    assert values["cell_rise"] == pytest.approx(
        first[0] + LEVELS.output_rise * (first[1] - first[0]) - input_up, abs=1e-16)
    assert values["cell_fall"] == pytest.approx(
        second[0] + (1 - LEVELS.output_fall) * (second[1] - second[0]) - input_down, abs=1e-16)
    assert values["rise_transition"] == pytest.approx(
        (LEVELS.upper_rise - LEVELS.lower_rise) * 200e-12 / LEVELS.derate, abs=1e-16)
    assert values["fall_transition"] == pytest.approx(
        (LEVELS.upper_fall - LEVELS.lower_fall) * 100e-12 / LEVELS.derate, abs=1e-16)


EDGES = ((80e-12, 200e-12), (RAMP.second + 50e-12, RAMP.second + 350e-12))


def test_settle_limit_before_second_edge():
    nldm.measure(*waveforms("negative_unate", *EDGES, first_rest=0.99 * LIMIT), RAMP,
                 "negative_unate", VDD, LEVELS)
    with pytest.raises(nldm.Unsettled, match="when the input starts down") as caught:
        nldm.measure(*waveforms("negative_unate", *EDGES, first_rest=1.01 * LIMIT), RAMP,
                     "negative_unate", VDD, LEVELS)
    assert caught.value.window == "first"


def test_settle_limit_at_end_of_run():
    nldm.measure(*waveforms("negative_unate", *EDGES, second_rest=VDD - 0.99 * LIMIT), RAMP,
                 "negative_unate", VDD, LEVELS)
    with pytest.raises(nldm.Unsettled, match="end of the run") as caught:
        nldm.measure(*waveforms("negative_unate", *EDGES, second_rest=VDD - 1.01 * LIMIT), RAMP,
                     "negative_unate", VDD, LEVELS)
    assert caught.value.window == "second"


def test_output_that_never_crosses_raises():
    t, vin, _ = waveforms("negative_unate", *EDGES)
    with pytest.raises(nldm.MeasureError, match="stays at .* with no fall edge"):
        nldm.measure(t, vin, np.full_like(t, VDD), RAMP, "negative_unate", VDD, LEVELS)


def test_garbled_waveforms_raise():
    t, vin, vout = waveforms("negative_unate", *EDGES)
    with pytest.raises(nldm.MeasureError, match="one length"):
        nldm.measure(t, vin, vout[:-1], RAMP, "negative_unate", VDD, LEVELS)
    broken = vout.copy()
    broken[10] = np.nan
    with pytest.raises(nldm.MeasureError, match="not finite"):
        nldm.measure(t, vin, broken, RAMP, "negative_unate", VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="does not increase"):
        nldm.measure(t[::-1], vin, vout, RAMP, "negative_unate", VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="covers"):
        nldm.measure(t[:100], vin[:100], vout[:100], RAMP, "negative_unate", VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="starts at"):
        nldm.measure(t, vin, vout, RAMP, "positive_unate", VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="timing sense"):
        nldm.measure(t, vin, vout, RAMP, "non_unate", VDD, LEVELS)


def test_crossing_without_a_crossing_raises():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(nldm.MeasureError, match="no rising crossing of 0.9 V on the input"):
        nldm.crossing(t, np.array([0.0, 0.5, 0.8]), 0.9, "rise", 0.0, 2.0, "input")


def test_thresholds_missing_or_out_of_order_raise():
    thresholds = kit.thresholds(CORNER)
    del thresholds["slew_upper_threshold_pct_fall"]
    with pytest.raises(nldm.NldmError, match="slew_upper_threshold_pct_fall"):
        nldm.Levels.read(thresholds)
    thresholds = kit.thresholds(CORNER)
    thresholds["slew_lower_threshold_pct_rise"] = thresholds["slew_upper_threshold_pct_rise"]
    with pytest.raises(nldm.NldmError, match="out of order"):
        nldm.Levels.read(thresholds)


def test_ramp_scaled_to_the_slew_thresholds():
    for edge in ("rise", "fall"):
        full = LEVELS.ramp(0.3e-9, edge)
        assert full * (LEVELS.upper(edge) - LEVELS.lower(edge)) == pytest.approx(0.3e-9 * LEVELS.derate)


# interpolation

INDEX_1 = [0.01, 0.1, 1.0]
INDEX_2 = [0.001, 0.01, 0.1]
VALUES = [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [5.0, 13.0, 29.0]]


def test_interpolate_off_grid_in_the_last_interval():
    # dx1 = 2/3 and dx2 = 1/3 between corners 7, 13, 29 and 11
    assert nldm.interpolate(INDEX_1, INDEX_2, VALUES, 0.7, 0.04) == pytest.approx(15.0)


def test_interpolate_off_grid_in_the_first_interval():
    # dx1 = 0.5 and dx2 = 0.25 between corners 1, 3, 7 and 2
    value = 0.5 * 0.75 * 1.0 + 0.5 * 0.75 * 3.0 + 0.5 * 0.25 * 7.0 + 0.5 * 0.25 * 2.0
    assert nldm.interpolate(INDEX_1, INDEX_2, VALUES, 0.055, 0.00325) == pytest.approx(value)


def test_interpolate_on_grid_and_past_the_end():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert nldm.interpolate(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(VALUES[i][j])
    # OpenSTA extrapolates from the last interval: dx1 = 4/3 on the row through 7 and 13
    assert nldm.interpolate(INDEX_1, INDEX_2, VALUES, 1.3, 0.01) == pytest.approx(7.0 + 4 / 3 * 6.0)


def test_interpolate_refuses_a_table_that_does_not_fit():
    with pytest.raises(nldm.NldmError, match="does not fit"):
        nldm.interpolate(INDEX_1, INDEX_2[:2], VALUES, 0.5, 0.005)


# rules

def test_refinement_rule_just_past_four_percent():
    assert nldm.refine_needed(0.1, 0.1 + 0.00401)
    assert not nldm.refine_needed(0.1, 0.1 + 0.00399)
    assert nldm.refine_needed(0.1, 0.1 - 0.00401)


def test_refinement_rule_just_past_the_floor():
    assert nldm.refine_needed(0.02, 0.02 + 0.00161)
    assert not nldm.refine_needed(0.02, 0.02 + 0.00159)
    assert nldm.refine_needed(0.02, 0.02 - 0.00161)


def test_gate_just_past_five_percent_and_the_floor():
    assert not nldm.gate_met(0.1, 0.1 + 0.00501)
    assert nldm.gate_met(0.1, 0.1 + 0.00499)
    assert not nldm.gate_met(0.02, 0.02 - 0.00201)
    assert nldm.gate_met(0.02, 0.02 - 0.00199)


GATE_FROM_LIMITS = """
import sys
from flintcv import limits
read = limits.read
limits.read = lambda path=None: read(sys.argv[1])
from flintcv import nldm
print(nldm.GATE_SHARE, nldm.GATE_FLOOR, nldm.REFINE_SHARE, nldm.REFINE_FLOOR,
      nldm.gate_met(0.1, 0.1 + 0.0099), nldm.gate_met(0.1, 0.1 + 0.0101),
      nldm.refine_needed(0.02, 0.02 + 0.0023), nldm.refine_needed(0.02, 0.02 + 0.0025))
"""


def test_gate_and_refinement_follow_the_limits_file(tmp_path):
    # a fresh process imports nldm against a limits file of 10% and 3 ps
    path = tmp_path / "limits.toml"
    path.write_text("[limits]\nreference_plain_pct = 25\narc_error_pct = 10\narc_error_ps = 3\n")
    done = subprocess.run([sys.executable, "-c", GATE_FROM_LIMITS, str(path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    share, floor, refine_share, refine_floor, *rules = done.stdout.split()
    assert float(share) == pytest.approx(0.1) and float(floor) == pytest.approx(0.003)
    # four fifths of the gate: 8% and 2.4 ps
    assert float(refine_share) == pytest.approx(0.08) and float(refine_floor) == pytest.approx(0.0024)
    assert rules == ["True", "False", "False", "True"]


def test_worst_picks_the_largest_ratio_in_either_order():
    small = nldm.error_record(0.1, 0.01, 0.5, 0.51)
    large = nldm.error_record(0.2, 0.02, 0.03, 0.0315)
    assert large["ratio"] > small["ratio"]
    assert nldm.worst([small, large]) is large
    assert nldm.worst([large, small]) is large
    # the larger absolute error has the smaller share of its bound
    assert abs(small["error"]) > abs(large["error"])
    with pytest.raises(nldm.NldmError, match="no unseen points"):
        nldm.worst([])


def test_max_load_bisection_on_a_monotone_function():
    calls = []

    def transition(load):
        calls.append(load)
        return 0.03 + 4.5 * load

    found = nldm.max_load(transition, target=1.5, first=0.0005)
    exact = 1.47 / 4.5
    assert exact * (1 - 2e-4) <= found <= exact
    assert 0.03 + 4.5 * found < 1.5
    assert len(calls) == 1 + 5 + nldm.BISECTION_STEPS


def test_max_load_refuses_a_start_at_or_past_the_target():
    with pytest.raises(nldm.NldmError, match="already reaches"):
        nldm.max_load(lambda load: 1.5 + 1e-12 + load, target=1.5, first=0.0005)
    found = nldm.max_load(lambda load: 1.5 - 1e-12 + (load - 0.0005), target=1.5, first=0.0005)
    assert 0.0005 <= found < 0.0006


def test_max_load_that_never_reaches_the_target_raises():
    with pytest.raises(nldm.NldmError, match="stays below"):
        nldm.max_load(lambda load: 0.1, target=1.5, first=0.0005)


def test_index_points():
    slews = nldm.slew_index(1.5)
    assert len(slews) == nldm.SLEW_POINTS + nldm.SLEW_EXTRA
    assert slews[0] == nldm.SLEW_FIRST and slews[-1] == 1.5
    base = nldm.geometric(nldm.SLEW_FIRST, 1.5, nldm.SLEW_POINTS)
    assert len([s for s in slews if base[-2] * 1.0001 < s < base[-1]]) == nldm.SLEW_EXTRA
    loads = nldm.load_index(0.33)
    assert len(loads) == nldm.LOAD_POINTS and loads[0] == nldm.LOAD_FIRST and loads[-1] == 0.33
    with pytest.raises(nldm.NldmError, match="not above the first load"):
        nldm.load_index(0.0004)


def test_probes_and_unseen_points_differ():
    slews, loads = nldm.slew_index(1.5), nldm.load_index(0.33)
    probes = {(s, l) for s in nldm.centres(slews) for l in nldm.centres(loads)}
    unseen = {(s, l) for s in nldm.thirds(slews) for l in nldm.thirds(loads)}
    assert not probes & unseen
    assert nldm.thirds(slews)[-1] > slews[-2] and nldm.thirds(loads)[-1] > loads[-2]


# logic

def _cell(inputs, output="Y"):
    ports = inputs + ["VGND", "VNB", "VPB", "VPWR", output]
    directions = {p: "I" for p in ports if p != output}
    directions[output] = "O"
    return netlist.Cell("nokit", ports, directions, [])


def _logic(inputs, function):
    table = {}
    for n in range(2 ** len(inputs)):
        values = {p: (n >> (len(inputs) - 1 - k)) & 1 for k, p in enumerate(inputs)}
        table[logic.vector_key(inputs, values)] = {"Y": str(function(**values))}
    return logic.derive(_cell(inputs), table)


def test_one_arc_per_side_state_with_its_own_when():
    cell_logic = _logic(["A1", "A2", "B1"], lambda A1, A2, B1: int(not ((A1 and A2) or B1)))
    arc = nldm.find_arc(cell_logic, "B1", "Y")
    assert len(arc.side_states) == 3
    whens = [logic.when(s) for s in arc.side_states]
    assert len(set(whens)) == 3
    for side in arc.side_states:
        assert nldm.side_sense(cell_logic, "B1", "Y", side) == "negative_unate"
        matching = [w for w in whens if logic.evaluate(w, side)]
        assert matching == [logic.when(side)]


def test_side_sense_of_a_non_unate_arc():
    cell_logic = _logic(["A", "B"], lambda A, B: A ^ B)
    assert nldm.side_sense(cell_logic, "A", "Y", {"B": 0}) == "positive_unate"
    assert nldm.side_sense(cell_logic, "A", "Y", {"B": 1}) == "negative_unate"


def test_side_state_that_does_not_sensitise_raises():
    cell_logic = _logic(["A", "B"], lambda A, B: int(not (A or B)))
    with pytest.raises(nldm.NldmError, match="does not sensitise"):
        nldm.side_sense(cell_logic, "A", "Y", {"B": 1})
    with pytest.raises(nldm.NldmError, match="no arc from C"):
        nldm.find_arc(cell_logic, "C", "Y")


def test_three_state_output_without_its_arcs_or_an_unknown_kind_is_refused():
    cell_logic = logic.CellLogic("nokit", ["A", "TE_B"], ["Z"], {}, {"Z": "(A)"},
                                 {"Z": "(TE_B)"}, [logic.Arc("A", "Z", "positive_unate",
                                                             [{"TE_B": 0}])])
    with pytest.raises(nldm.NldmError, match="three-state output Z has no three_state_enable or "
                                             "three_state_disable arc in its logic"):
        nldm.refuse_unbuilt(cell_logic)
    cell_logic.arcs.append(logic.Arc("TE_B", "Z", "negative_unate", [{"A": 0}], "three_state_enable"))
    with pytest.raises(nldm.NldmError, match="has no three_state_disable arc"):
        nldm.refuse_unbuilt(cell_logic)
    cell_logic.arcs.append(logic.Arc("TE_B", "Z", "positive_unate", [{"A": 0}], "three_state_disable"))
    nldm.refuse_unbuilt(cell_logic)
    cell_logic.arcs.append(logic.Arc("TE_B", "Z", "positive_unate", [{"A": 0}], "setup_rising"))
    with pytest.raises(nldm.NldmError, match="of kind 'setup_rising', which is not built"):
        nldm.refuse_unbuilt(cell_logic)


# gate

def _result(error_ps=1.0):
    unseen = {name: nldm.error_record(0.1, 0.01, 0.02, 0.02 + error_ps * 1e-3) for name in nldm.TABLES}
    arc = {"pin": "A", "output": "Y", "when": "", "unseen_points": 48, "unseen": unseen}
    return {"cell": "nokit", "arcs": [arc]}


def test_misses_just_past_the_gate():
    assert nldm.misses(_result(1.99)) == []
    found = nldm.misses(_result(2.01))
    assert len(found) == len(nldm.TABLES)
    assert "cell_rise" in found[0]


def test_misses_on_missing_or_garbled_results():
    result = _result()
    del result["arcs"][0]["unseen"]["fall_transition"]
    assert nldm.misses(result) == ["nokit A to Y (no side inputs) fall_transition: "
                                   "no unseen-point error"]
    result = _result()
    result["arcs"][0]["unseen_points"] = 0
    assert "no unseen points were run" in nldm.misses(result)[0]
    assert nldm.misses({"cell": "nokit", "arcs": []}) == ["nokit: no NLDM arcs"]


def test_check_reports_a_missing_result(tmp_path):
    assert nldm.check(["nokit"], CORNER, build=tmp_path) == [
        f"nokit: no NLDM result at {nldm.result_path('nokit', CORNER, tmp_path)}"]


# second simulation

@pytest.mark.slow
def test_measurement_against_ngspice_meas(tmp_path):
    cell = "sky130_fd_sc_hd__inv_2"
    netlist.write(cell, build=tmp_path)
    job = jobs.Job("nldm-meas", nldm.meas_job,
                   (cell, CORNER, "A", "Y", {}, "negative_unate", 0.1, 0.01), {"build": str(tmp_path)})
    [result] = jobs.run([job], build=tmp_path, workers=1)
    for name in nldm.TABLES:
        ours, meas = result["same_run"][name], result["meas"][name]
        assert abs(ours - meas) <= 1e-5 * abs(meas), (name, ours, meas)
        assert result["ours"][name] == pytest.approx(ours, rel=1e-9)
        assert abs(result["half_step"][name] - ours) <= 0.005 * abs(ours), (name, result["half_step"])
    # a swapped edge would not pass: the two delays of this point differ by far more
    meas = result["meas"]
    assert abs(meas["cell_rise"] - meas["cell_fall"]) > 0.1 * meas["cell_fall"]


# bench deck

def test_deck_serves_every_arc_of_the_cell(tmp_path):
    cell = netlist.read_cell("sky130_fd_sc_hd__nor3_1")
    text = nldm.deck_text(cell, CORNER, tmp_path / "nor3_1.spice")
    lines = text.splitlines()
    assert lines[0] == f"* NLDM bench for sky130_fd_sc_hd__nor3_1 at {CORNER}, one input ramped and the others held"
    for pin in ("a", "b", "c"):
        assert (f"vin_{pin} {pin} 0 pwl(0 {{low_{pin}}} {nldm.START!r} {{low_{pin}}} "
                f"{{{nldm.START!r}+ramp_rise}} {{high_{pin}}} {{{nldm.START!r}+ramp_rise+hold}} "
                f"{{high_{pin}}} {{{nldm.START!r}+ramp_rise+hold+ramp_fall}} {{low_{pin}}})") in lines
    assert ".param low_a=0 high_a=0 low_b=0 high_b=0 low_c=0 high_c=0" in lines
    assert "cload_y y 0 {load_y}" in lines and ".param load_y=0" in lines
    assert f"xdut {' '.join(p.lower() for p in cell.ports)} sky130_fd_sc_hd__nor3_1" in lines
    # one deck a cell and kind, whatever the arc
    netlist.write("sky130_fd_sc_hd__nor3_1", tmp_path)
    assert nldm.deck("sky130_fd_sc_hd__nor3_1", CORNER, tmp_path).name == "nldm_sky130_fd_sc_hd__nor3_1"


def test_a_bench_sets_the_levels_of_its_arc(tmp_path):
    build = tmp_path / "build"
    netlist.write("sky130_fd_sc_hd__nor3_1", build)
    session = FakeSession()
    bench = nldm.Bench(session, "sky130_fd_sc_hd__nor3_1", CORNER, "B", "Y", build)
    bench.use({"A": 0, "C": 1}, "negative_unate")
    vdd = kit.corner(CORNER).vdd
    assert session.circuit.params == {"low_a": 0.0, "high_a": 0.0, "low_b": 0.0, "high_b": vdd,
                                      "low_c": vdd, "high_c": vdd}
    with pytest.raises(nldm.NldmError, match="no input Q"):
        nldm.Bench(session, "sky130_fd_sc_hd__nor3_1", CORNER, "Q", "Y", build)


class FakeCircuit:
    def __init__(self):
        self.params = {}

    def set(self, params=None, temp=None, sources=None):
        self.params.update(params or {})


class FakeSession:
    def load(self, name, text):
        self.circuit = FakeCircuit()
        return self.circuit


def test_side_state_missing_an_input_raises():
    cell_logic = _logic(["A", "B", "C"], lambda A, B, C: int(not (A or B or C)))
    with pytest.raises(nldm.NldmError, match="truth table has no row"):
        nldm.side_sense(cell_logic, "A", "Y", {"B": 0})


def test_faster_and_slower_transition_in_either_order():
    one = {"rise_transition": 0.3, "fall_transition": 0.2}
    other = {"rise_transition": 0.2, "fall_transition": 0.3}
    for values in (one, other):
        assert nldm.faster_transition(values) == 0.2
        assert nldm.slower_transition(values) == 0.3


def test_output_capacitance_is_the_least_over_arcs_in_either_order():
    arcs = [{"output": "Y", "max_capacitance": 0.2}, {"output": "Y", "max_capacitance": 0.15},
            {"output": "X", "max_capacitance": 0.4}]
    assert nldm.output_capacitance(arcs) == {"Y": 0.15, "X": 0.4}
    assert nldm.output_capacitance(arcs[::-1]) == {"Y": 0.15, "X": 0.4}


def test_nearest_point_on_log_axes_in_either_order():
    points = [(0.01, 0.001), (0.1, 0.01), (1.0, 0.1)]
    assert nldm.nearest(points, 0.05, 0.004) == (0.1, 0.01)
    assert nldm.nearest(points[::-1], 0.05, 0.004) == (0.1, 0.01)
    assert nldm.nearest(points, 0.02, 0.003) == (0.01, 0.001)
    assert nldm.nearest(points[::-1], 0.02, 0.003) == (0.01, 0.001)


def _limited(corner_slews, limits, max_transition=1.5):
    arcs = []
    for pin, (rise, fall), limit in zip("AB", corner_slews, limits):
        arcs.append({"pin": pin, "output": "Y", "when": "", "max_capacitance": limit,
                     "index_1": [0.005, max_transition], "index_2": [0.0005, limit],
                     "rise_transition": [[0.01, 0.1], [0.2, rise]],
                     "fall_transition": [[0.01, 0.1], [0.2, fall]]})
    return {"cell": "c", "arcs": arcs, "max_capacitance": {"Y": min(limits)},
            "thresholds": {**kit.thresholds(CORNER), "default_max_transition": max_transition}}


def test_max_capacitance_at_the_table_corner_just_past_one_percent():
    assert nldm.max_capacitance_misses(_limited([(1.4851, 0.5), (0.6, 1.5149)], [0.1, 0.2])) == []
    found = nldm.max_capacitance_misses(_limited([(1.4849, 0.5), (0.6, 1.5151)], [0.1, 0.2]))
    assert len(found) == 2 and "A to Y" in found[0] and "B to Y" in found[1]


def test_max_capacitance_of_the_pin_is_the_least_in_either_order():
    result = _limited([(1.5, 0.5), (0.5, 1.5)], [0.2, 0.1])
    assert nldm.max_capacitance_misses(result) == []
    result["max_capacitance"]["Y"] = 0.2
    assert "not the least" in nldm.max_capacitance_misses(result)[0]
    result["arcs"].reverse()
    assert "not the least" in nldm.max_capacitance_misses(result)[0]


def test_max_capacitance_against_the_stored_default_max_transition():
    result = _limited([(1.19, 0.5), (0.6, 1.2)], [0.1, 0.2], max_transition=1.2)
    assert nldm.max_capacitance_misses(result) == []
    result["thresholds"]["default_max_transition"] = 1.5
    found = nldm.max_capacitance_misses(result)
    assert len(found) == 4 and "does not end at (1.5 ns, max_capacitance)" in found[0]
    del result["thresholds"]["default_max_transition"]
    assert nldm.max_capacitance_misses(result) == [
        "c: max_capacitance cannot be checked, the result's thresholds lack default_max_transition"]


def test_max_capacitance_of_a_garbled_result():
    garbled = {"cell": "c", "thresholds": THRESHOLDS, "arcs": [{"pin": "A"}]}
    assert "garbled" in nldm.max_capacitance_misses(garbled)[0]


# default_max_transition from the kit header

NOKIT_CDL = """.SUBCKT nokit A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS nokit
"""


class Circuit:
    def __init__(self, name):
        self.deck_path = name

    def set(self, **state):
        pass


class Session:
    def load(self, name, text):
        return Circuit(name)


class PlaneBench(nldm.Bench):
    """A bench whose values are planes in slew and load, so interpolation never misses."""

    def point(self, slew, load):
        key = (nldm.significant(slew), nldm.significant(load))
        if key not in self.results:
            self.runs += 1
            s, c = key
            self.results[key] = {"cell_rise": 0.02 + 0.3 * s + 2.0 * c,
                                 "cell_fall": 0.015 + 0.25 * s + 1.5 * c,
                                 "rise_transition": 0.01 + 0.2 * s + 5.0 * c,
                                 "fall_transition": 0.01 + 0.1 * s + 4.0 * c}
        return self.results[key]


def test_index_and_max_capacitance_follow_the_header(fake_kit, tmp_path):
    place_header(fake_kit, {**THRESHOLDS, "default_max_transition": 1.2})
    place(fake_kit, f"libs.ref/{kit.LIBRARY}/cdl/{kit.LIBRARY}.cdl", NOKIT_CDL)
    place(fake_kit, "libs.tech/combined/sky130.lib.spice", "* models\n")
    build = tmp_path / "build"
    netlist.write("nokit", build)

    bench = PlaneBench(Session(), "nokit", CORNER, "A", "Y", build)
    bench.use({}, "negative_unate")
    result = nldm.characterise(bench)
    assert bench.max_transition == 1.2
    assert result["index_1"] == nldm.slew_index(1.2) and result["index_1"][-1] == 1.2
    # the slower edge at 1.2 ns is 0.01 + 0.24 + 5 C, which reaches 1.2 ns at C = 0.19 pF
    assert 0.19 * (1 - 1e-3) <= result["max_capacitance"] <= 0.19
    assert result["index_2"][-1] == result["max_capacitance"]
    assert result["rise_transition"][-1][-1] == pytest.approx(1.2, rel=1e-3)

    record = {"cell": "nokit", "thresholds": kit.thresholds(CORNER), "arcs": [result],
              "max_capacitance": nldm.output_capacitance([result])}
    assert nldm.misses(record) == [] and nldm.max_capacitance_misses(record) == []
    record["thresholds"] = THRESHOLDS
    assert len(nldm.max_capacitance_misses(record)) == 2


def test_slew_index_refuses_a_last_slew_below_the_first():
    assert nldm.slew_index(1.2)[-1] == 1.2
    with pytest.raises(nldm.NldmError, match="not above the first slew"):
        nldm.slew_index(nldm.SLEW_FIRST)
    with pytest.raises(nldm.NldmError, match="thresholds lack default_max_transition"):
        nldm.max_transition({k: v for k, v in THRESHOLDS.items() if k != "default_max_transition"})


# one failed cell

INV = "sky130_fd_sc_hd__inv_2"
NOR3 = "sky130_fd_sc_hd__nor3_1"
O21AI = "sky130_fd_sc_hd__o21ai_1"


def write_logic(cell_name, build, function):
    """The logic record a truth table from `function` gives, written as the logic stage does."""
    cell = netlist.load_cell(cell_name, build)
    table = {}
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, bits))
        table[logic.vector_key(cell.inputs, values)] = {"Y": str(function(*bits))}
    path = logic.logic_path(cell_name, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(logic.derive(cell, table).to_json())
    return path


@pytest.fixture
def three_cells(tmp_path):
    """inv_2 and nor3_1 with netlist and logic, o21ai_1 with its netlist only."""
    build = tmp_path / "build"
    for name in (INV, NOR3, O21AI):
        netlist.write(name, build)
    write_logic(INV, build, lambda a: 1 - a)
    write_logic(NOR3, build, lambda a, b, c: int(not (a or b or c)))
    return build


def record(cell_name, build):
    return json.loads(nldm.result_path(cell_name, CORNER, build).read_text())


def state_arc(job):
    """The plain arc record of one side-state job, with its own pin, output and side state."""
    _, _, pin, output, side_state = job.args
    return {**arc(), "pin": pin, "output": output, "side_state": side_state,
            "when": logic.when(side_state), "job_seconds": 2.0}


class FakeJobs:
    """Stands in for jobs.run: the named (cell, pin) jobs fail, the others give a plain arc.

    The jobs are called last first, as a pool may finish them, and the results are returned
    in job order, as jobs.run returns them.
    """

    def __init__(self, failing=(), during=None):
        self.failing, self.during = set(failing), during
        self.names = []

    def __call__(self, job_list, build="build", workers=None, desc="jobs", keep_going=False,
                 stream=None, summary=None):
        assert keep_going
        self.names += [job.name for job in job_list]
        if self.during:
            self.during()
        results = [None] * len(job_list)
        for i in reversed(range(len(job_list))):
            job = job_list[i]
            if (job.args[0], job.args[2]) in self.failing:
                results[i] = jobs.Failed(job.name, "NldmError: case failure")
            else:
                results[i] = state_arc(job)
        return results


def test_failed_arc_or_preparation_fails_only_its_cell(three_cells, monkeypatch, capsys):
    build = three_cells
    fake = FakeJobs(failing=[(NOR3, "B")])
    monkeypatch.setattr(jobs, "run", fake)
    path = nldm.result_path(NOR3, CORNER, build)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": NOR3, "corner": CORNER, "arcs": [arc()]}))

    written, failed = nldm.run([INV, NOR3, O21AI], CORNER, build, workers=1)
    assert fake.names == [f"nldm-{CORNER}-{INV}-A-Y", f"nldm-{CORNER}-{NOR3}-A-Y-B=0-C=0",
                          f"nldm-{CORNER}-{NOR3}-B-Y-A=0-C=0", f"nldm-{CORNER}-{NOR3}-C-Y-A=0-B=0"]
    assert written == [nldm.result_path(INV, CORNER, build)]
    assert record(INV, build)["arcs"] == [{**arc(), "job_seconds": 2.0}]
    assert failed == {NOR3: "B to Y (!A&!C): NldmError: case failure",
                      O21AI: f"LogicError: logic not derived yet: {logic.logic_path(O21AI, build)}"}
    for cell_name, error in failed.items():
        assert record(cell_name, build) == {"cell": cell_name, "corner": CORNER, "failed": error}
    out = capsys.readouterr().out
    assert f"nldm {CORNER}: {NOR3} failed: B to Y (!A&!C): NldmError: case failure" in out
    assert re.search(f"nldm {CORNER}: 1 of 3 cells written, 2 failed, 1 arcs, 12 runs; 4 jobs, 0 "
                     r"loads, [0-9.]+ s on 1 workers, busy [0-9]+%, 1 failed jobs not counted\n", out)


def test_three_state_cell_fails_alone(three_cells, monkeypatch):
    path = logic.logic_path(NOR3, three_cells)
    data = json.loads(path.read_text())
    data["three_state"] = {"Y": "(A)"}
    path.write_text(json.dumps(data))
    monkeypatch.setattr(jobs, "run", FakeJobs())
    written, failed = nldm.run([NOR3, INV], CORNER, three_cells)
    assert written == [nldm.result_path(INV, CORNER, three_cells)]
    assert list(failed) == [NOR3] and "three-state output Y has no" in failed[NOR3]


def test_input_changed_during_the_run_fails_only_that_cell(three_cells, monkeypatch):
    path = logic.logic_path(NOR3, three_cells)
    monkeypatch.setattr(jobs, "run", FakeJobs(during=lambda: path.write_text(path.read_text() + "\n")))
    written, failed = nldm.run([NOR3, INV], CORNER, three_cells)
    assert written == [nldm.result_path(INV, CORNER, three_cells)]
    assert failed == {NOR3: "an input file changed while its arcs were run"}
    assert record(NOR3, three_cells)["failed"] == failed[NOR3]


# one job per side state

NAND2 = "sky130_fd_sc_hd__nand2_1"


def write_earlier(build, cell_name, seconds):
    """An earlier result whose A to Y side states B = 0 and B = 1 took `seconds`."""
    arcs = [{"pin": "A", "output": "Y", "when": when, "seconds": s}
            for when, s in zip(("!B", "B"), seconds)]
    path = nldm.result_path(cell_name, CORNER, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell_name, "corner": CORNER, "arcs": arcs}))


@pytest.mark.parametrize("seconds", [(1.0, 5.0), (5.0, 1.0)])
def test_two_side_states_give_two_jobs_in_arc_order(tmp_path, monkeypatch, seconds):
    # Y = !A on nand2_1's netlist, so its one arc, A to Y, is sensitised at B = 0 and B = 1
    build = tmp_path / "build"
    netlist.write(NAND2, build)
    write_logic(NAND2, build, lambda a, b: 1 - a)
    write_earlier(build, NAND2, seconds)
    fake = FakeJobs()
    monkeypatch.setattr(jobs, "run", fake)

    written, failed = nldm.run([NAND2], CORNER, build, workers=2)
    names = [f"nldm-{CORNER}-{NAND2}-A-Y-B=0", f"nldm-{CORNER}-{NAND2}-A-Y-B=1"]
    assert fake.names == (names if seconds[0] > seconds[1] else names[::-1])
    assert failed == {} and written == [nldm.result_path(NAND2, CORNER, build)]
    arcs = record(NAND2, build)["arcs"]
    assert [(a["pin"], a["side_state"], a["when"]) for a in arcs] == [("A", {"B": 0}, "!B"),
                                                                      ("A", {"B": 1}, "B")]


def test_submission_order_is_longest_first_in_either_order():
    assert nldm.submission_order([1.0, 5.0, None, 3.0]) == [2, 1, 3, 0]
    assert nldm.submission_order([None, 3.0, 5.0, 1.0]) == [0, 2, 1, 3]
    assert nldm.submission_order([2.0, 2.0]) == [0, 1]
    assert nldm.submission_order([]) == []


def test_earlier_seconds_of_a_missing_failed_or_garbled_result(tmp_path):
    assert nldm.earlier_seconds(INV, CORNER, tmp_path) == {}
    write_earlier(tmp_path, INV, (1.5, 2.5))
    assert nldm.earlier_seconds(INV, CORNER, tmp_path) == {("A", "Y", "combinational", "!B"): 1.5,
                                                          ("A", "Y", "combinational", "B"): 2.5}
    path = nldm.result_path(INV, CORNER, tmp_path)
    for text in ('{"cell": "x", "failed": "NldmError"}', '{"arcs": [{"pin": "A"}]}', "{not json"):
        path.write_text(text)
        assert nldm.earlier_seconds(INV, CORNER, tmp_path) == {}


def test_arc_without_a_side_state_or_repeated_fails_its_cell(monkeypatch):
    # the made-up cell has no netlist to build its deck from
    monkeypatch.setattr(nldm, "deck", lambda *args: jobs.Deck("nldm_nokit", "* nokit bench\n"))
    cell_logic = _logic(["A", "B"], lambda A, B: int(not A))
    [only] = cell_logic.arcs
    assert [job.args[4] for job in nldm.side_state_jobs("nokit", cell_logic, CORNER)] == [
        {"B": 0}, {"B": 1}]
    cell_logic.arcs.append(only)
    with pytest.raises(nldm.NldmError, match="logic repeats an arc and side state"):
        nldm.side_state_jobs("nokit", cell_logic, CORNER)
    cell_logic.arcs = [logic.Arc("A", "Y", "negative_unate", [])]
    with pytest.raises(nldm.NldmError, match="arc A to Y has no side state"):
        nldm.side_state_jobs("nokit", cell_logic, CORNER)


def test_job_refuses_a_side_state_that_is_not_the_arcs(three_cells):
    with pytest.raises(nldm.NldmError, match="is not a side state of the arc A to Y"):
        nldm.arc_job(Session(), NOR3, CORNER, "A", "Y", {"B": 1, "C": 0}, build=three_cells)


# busy share

def test_busy_share_of_unequal_jobs_in_either_order():
    assert nldm.busy_share([30.0, 10.0], 25.0, 2) == pytest.approx(0.8)
    assert nldm.busy_share([10.0, 30.0], 25.0, 2) == pytest.approx(0.8)
    assert nldm.busy_share([], 25.0, 2) == 0.0
    assert nldm.busy_share([1e-9], 1e-9, 1) == pytest.approx(1.0)


def test_busy_share_refuses_a_wall_time_or_worker_count_that_is_not_positive():
    for wall in (0, 0.0, -1.0, float("nan"), None, True):
        with pytest.raises(nldm.NldmError, match="wall time must be positive"):
            nldm.busy_share([1.0], wall, 2)
    for workers in (0, -2, 1.5, None, True):
        with pytest.raises(nldm.NldmError, match="worker count must be a positive integer"):
            nldm.busy_share([1.0], 10.0, workers)


def test_busy_share_refuses_a_missing_job_time():
    for bad in (None, "3", -1.0, float("inf")):
        with pytest.raises(nldm.NldmError, match="job times missing"):
            nldm.busy_share([10.0, bad], 25.0, 2)
        with pytest.raises(nldm.NldmError, match="job times missing"):
            nldm.busy_share([bad, 10.0], 25.0, 2)


def test_stage_line_with_failed_untimed_or_no_jobs():
    timed = [{"runs": 10, "job_seconds": 30.0}, {"runs": 20, "job_seconds": 10.0}]
    assert nldm.stage_line("c", 1, 1, 0, 2, timed, 25.0, workers=4, loads=1) == (
        "nldm c: 1 of 1 cells written, 0 failed, 2 arcs, 30 runs; 2 jobs, 1 loads, 25.0 s on 2 "
        "workers, busy 80%")
    failed = timed + [jobs.Failed("j", "NldmError: case failure")]
    assert nldm.stage_line("c", 0, 1, 1, 0, failed, 25.0, workers=2, loads=2).endswith(
        "30 runs; 3 jobs, 2 loads, 25.0 s on 2 workers, busy 80%, 1 failed jobs not counted")
    untimed = [{"runs": 10, "job_seconds": 30.0}, {"runs": 20}]
    assert "busy share not known (job times missing or not times: [None])" in nldm.stage_line(
        "c", 1, 1, 0, 2, untimed, 25.0, workers=2)
    assert nldm.stage_line("c", 0, 1, 1, 0, [], 0.5) == (
        "nldm c: 0 of 1 cells written, 1 failed, 0 arcs, 0 runs; 0 jobs, 0 loads, 0.5 s, no jobs")


def test_failure_record_replaces_an_older_result(tmp_path):
    path = nldm.result_path(INV, CORNER, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": INV, "corner": CORNER, "arcs": [arc()]}))
    assert nldm.write_failure(INV, CORNER, nldm.NldmError("A to Y:\n no run"), tmp_path) == path
    assert record(INV, tmp_path) == {"cell": INV, "corner": CORNER, "failed": "NldmError: A to Y: no run"}
    assert not list(path.parent.glob("*.tmp"))
    assert nldm.check([INV], CORNER, tmp_path) == [
        f"{INV}: the NLDM run failed: NldmError: A to Y: no run"]


@pytest.mark.slow
def test_failed_arcs_leave_the_other_cell_written(three_cells):
    # nor3_1's row with every input low is turned to 0, so no arc of it is sensitised there
    path = logic.logic_path(NOR3, three_cells)
    data = json.loads(path.read_text())
    data["table"]["000"]["Y"] = "0"
    path.write_text(json.dumps(data))

    # inv_2's one arc takes the longest, so it goes first
    written, failed = nldm.run([INV, NOR3, O21AI], CORNER, three_cells, workers=2)
    assert written == [nldm.result_path(INV, CORNER, three_cells)]
    assert nldm.check([INV], CORNER, three_cells) == []
    (arc_record,) = record(INV, three_cells)["arcs"]
    assert arc_record["sense"] == "negative_unate" and arc_record["runs"] > 0

    assert list(failed) == [NOR3, O21AI]
    lines = failed[NOR3].split("; ")
    assert [line.split(":")[0] for line in lines] == ["A to Y (!B&!C)", "B to Y (!A&!C)",
                                                      "C to Y (!A&!B)"]
    assert all("NldmError" in line and "does not sensitise" in line for line in lines)
    assert failed[O21AI].startswith("LogicError: logic not derived yet")
    for cell_name in failed:
        assert record(cell_name, three_cells) == {"cell": cell_name, "corner": CORNER,
                                                  "failed": failed[cell_name]}
