import json

import numpy as np
import pytest

from conftest import CORNER
from flintcv import jobs, kit, logic, netlist, nldm

EBUFN = "sky130_fd_sc_hd__ebufn_2"
VDD = kit.corner(CORNER).vdd
THRESHOLDS = kit.thresholds(CORNER)
LEVELS = nldm.Levels.read(THRESHOLDS)
SHARE = nldm.DEPARTURE_SHARE
EDGE = nldm.Edge(ramp=150e-12, tail=2e-9)

ENABLE_RISE = nldm.Event("three_state_enable", "fall", "1")
ENABLE_FALL = nldm.Event("three_state_enable", "fall", "0")
DISABLE_FALL = nldm.Event("three_state_disable", "fall", "1")
DISABLE_RISE = nldm.Event("three_state_disable", "fall", "0")


# events

def test_events_of_an_enable_low_buffer():
    assert (ENABLE_RISE.input_edge, ENABLE_RISE.output_edge, ENABLE_RISE.sense,
            ENABLE_RISE.tables) == ("fall", "rise", "negative_unate",
                                    ("cell_rise", "rise_transition"))
    assert (ENABLE_FALL.input_edge, ENABLE_FALL.output_edge, ENABLE_FALL.tables) == (
        "fall", "fall", ("cell_fall", "fall_transition"))
    # Liberty reads a disable's cell_rise as 0 to Z and its cell_fall as 1 to Z
    assert (DISABLE_RISE.input_edge, DISABLE_RISE.output_edge, DISABLE_RISE.sense,
            DISABLE_RISE.tables) == ("rise", "rise", "positive_unate", ("cell_rise",))
    assert (DISABLE_FALL.input_edge, DISABLE_FALL.output_edge, DISABLE_FALL.tables) == (
        "rise", "fall", ("cell_fall",))


def test_events_of_an_enable_high_pin():
    enable = nldm.Event("three_state_enable", "rise", "0")
    disable = nldm.Event("three_state_disable", "rise", "0")
    assert (enable.input_edge, enable.sense, enable.output_edge) == ("rise", "positive_unate", "fall")
    assert (disable.input_edge, disable.sense, disable.output_edge) == (
        "fall", "negative_unate", "rise")


def ebufn_logic():
    cell = netlist.Cell("nokit", ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"],
                        {"A": "I", "TE_B": "I", "VGND": "I", "VNB": "I", "VPB": "I", "VPWR": "I",
                         "Z": "O"}, [])
    table = {"00": {"Z": "0"}, "10": {"Z": "1"}, "01": {"Z": "Z"}, "11": {"Z": "Z"}}
    return logic.derive(cell, table)


def test_event_from_the_truth_table():
    cell_logic = ebufn_logic()
    assert nldm.three_state_event(cell_logic, "TE_B", "Z", {"A": 1}, "three_state_enable") == ENABLE_RISE
    assert nldm.three_state_event(cell_logic, "TE_B", "Z", {"A": 0}, "three_state_disable") == DISABLE_RISE
    with pytest.raises(nldm.NldmError, match="does not move Z between a driven level and Z"):
        nldm.three_state_event(cell_logic, "A", "Z", {"TE_B": 0}, "three_state_enable")
    with pytest.raises(nldm.NldmError, match="'combinational' is not a three-state arc kind"):
        nldm.three_state_event(cell_logic, "TE_B", "Z", {"A": 1}, "combinational")
    assert nldm.find_arc(cell_logic, "TE_B", "Z", "three_state_disable").kind == "three_state_disable"
    with pytest.raises(nldm.NldmError, match="no arc from TE_B to Z"):
        nldm.find_arc(cell_logic, "TE_B", "Z")


# synthetic waveforms of one input edge

def one_edge(input_edge, corners_out, edge=EDGE):
    """A straight input ramp and an output through the given (time, volts) corners."""
    low, high = (0.0, VDD) if input_edge == "rise" else (VDD, 0.0)
    corners_in = [(0, low), (edge.start, low), (edge.start + edge.ramp, high), (edge.stop, high)]
    corners_out = [(0, corners_out[0][1])] + corners_out + [(edge.stop, corners_out[-1][1])]
    t = np.union1d(np.linspace(0, edge.stop, 4001), [c[0] for c in corners_in + corners_out])
    return t, np.interp(t, *zip(*corners_in)), np.interp(t, *zip(*corners_out))


def departure(driven, share_reached, offset=0.0, begin=100e-12, end=600e-12):
    """A disable output that holds `offset` of VDD off its driven rail and then moves away in a
    straight line until it has left the rail by `share_reached` of VDD."""
    sign = -1 if driven == "1" else 1
    rail = VDD if driven == "1" else 0.0
    return [(begin, rail + sign * offset * VDD), (end, rail + sign * share_reached * VDD)]


def crossing_time(corners, level):
    (t0, v0), (t1, v1) = corners
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


INPUT_UP = EDGE.start + LEVELS.input_rise * EDGE.ramp
INPUT_DOWN = EDGE.start + (1 - LEVELS.input_fall) * EDGE.ramp


@pytest.mark.parametrize("event, rail", [(DISABLE_FALL, VDD), (DISABLE_RISE, 0.0)])
def test_disable_just_past_the_share_on_either_edge(event, rail):
    corners = departure(event.driven, 1.01 * SHARE, offset=0.005)
    values, time_step_edge, offset = nldm.measure_disable(*one_edge("rise", corners), EDGE, event,
                                                          VDD, LEVELS)
    level = rail + (-1 if rail else 1) * SHARE * VDD
    half = rail + (-1 if rail else 1) * SHARE / 2 * VDD
    name = "cell_fall" if event.driven == "1" else "cell_rise"
    assert list(values) == [name]
    assert values[name] == pytest.approx(crossing_time(corners, level) - INPUT_UP, abs=1e-16)
    assert time_step_edge == pytest.approx(crossing_time(corners, level)
                                           - crossing_time(corners, half), abs=1e-16)
    assert offset == pytest.approx(0.005)


@pytest.mark.parametrize("event", [DISABLE_FALL, DISABLE_RISE])
def test_disable_just_short_of_the_share_never_leaves(event):
    waves = one_edge("rise", departure(event.driven, 0.99 * SHARE))
    with pytest.raises(nldm.NeverLeaves, match=r"output never leaves its .* rail by 10% of VDD"):
        nldm.measure_disable(*waves, EDGE, event, VDD, LEVELS)


def test_disable_output_that_stays_at_its_rail_fails_with_a_clear_message():
    t, vin, _ = one_edge("rise", departure("1", SHARE * 2))
    with pytest.raises(nldm.NeverLeaves, match="output never leaves its 1.8 V rail by 10% of VDD "
                                               r"\(1.62 V\) up to the end of the run"):
        nldm.measure_disable(t, vin, np.full_like(t, VDD), EDGE, DISABLE_FALL, VDD, LEVELS)


def test_disable_measured_as_the_other_edge_is_refused():
    # a 1 to Z waveform taken as 0 to Z starts a whole VDD from its rail
    waves = one_edge("rise", departure("1", 2 * SHARE))
    with pytest.raises(nldm.MeasureError, match="output starts 1800 mV from its 0 V rail"):
        nldm.measure_disable(*waves, EDGE, DISABLE_RISE, VDD, LEVELS)


@pytest.mark.parametrize("event", [DISABLE_FALL, DISABLE_RISE])
def test_disable_start_offset_just_past_its_limit(event):
    limit = nldm.OFFSET_LIMIT
    waves = one_edge("rise", departure(event.driven, 2 * SHARE, offset=0.99 * limit))
    assert nldm.measure_disable(*waves, EDGE, event, VDD, LEVELS)[2] == pytest.approx(0.99 * limit)
    waves = one_edge("rise", departure(event.driven, 2 * SHARE, offset=1.01 * limit))
    with pytest.raises(nldm.MeasureError, match="under the pull, past the limit of 36 mV"):
        nldm.measure_disable(*waves, EDGE, event, VDD, LEVELS)


def test_disable_output_moving_before_the_input_edge_is_refused():
    waves = one_edge("rise", departure("1", 2 * SHARE, begin=0.0, end=400e-12))
    with pytest.raises(nldm.MeasureError, match="moves by .* mV before the input edge"):
        nldm.measure_disable(*waves, EDGE, DISABLE_FALL, VDD, LEVELS)


def test_garbled_one_edge_waveforms_raise():
    t, vin, vout = one_edge("rise", departure("1", 2 * SHARE))
    with pytest.raises(nldm.MeasureError, match="one length"):
        nldm.measure_disable(t, vin, vout[:-1], EDGE, DISABLE_FALL, VDD, LEVELS)
    broken = vout.copy()
    broken[5] = np.inf
    with pytest.raises(nldm.MeasureError, match="not finite"):
        nldm.measure_disable(t, vin, broken, EDGE, DISABLE_FALL, VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="covers"):
        nldm.measure_disable(t[:50], vin[:50], vout[:50], EDGE, DISABLE_FALL, VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="not numeric"):
        nldm.measure_enable(t, vin, ["x"] * len(t), EDGE, ENABLE_RISE, VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="measure_disable is given a three_state_enable"):
        nldm.measure_disable(t, vin, vout, EDGE, ENABLE_RISE, VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="measure_enable is given a three_state_disable"):
        nldm.measure_enable(t, vin, vout, EDGE, DISABLE_FALL, VDD, LEVELS)
    with pytest.raises(nldm.MeasureError, match="driven level must be '0' or '1'"):
        nldm.departure_level("Z", VDD)


def enabled(event, begin=80e-12, end=380e-12, rest=None):
    """An output from the rail opposite its driven level to a straight edge that ends at `rest`."""
    start, far = (0.0, VDD) if event.output_edge == "rise" else (VDD, 0.0)
    return [(begin, start), (end, far if rest is None else rest)]


@pytest.mark.parametrize("event", [ENABLE_RISE, ENABLE_FALL])
def test_enable_delay_and_transition_on_either_edge(event):
    corners = enabled(event)
    values = nldm.measure_enable(*one_edge("fall", corners), EDGE, event, VDD, LEVELS)
    edge = event.output_edge
    assert sorted(values) == sorted(event.tables)
    middle = crossing_time(corners, LEVELS.output(edge) * VDD)
    assert values[f"cell_{edge}"] == pytest.approx(middle - INPUT_DOWN, abs=1e-16)
    span = LEVELS.upper(edge) - LEVELS.lower(edge)
    assert values[f"{edge}_transition"] == pytest.approx(span * 300e-12 / LEVELS.derate, abs=1e-16)


@pytest.mark.parametrize("event", [ENABLE_RISE, ENABLE_FALL])
def test_enable_that_starts_at_its_driven_rail_is_refused(event):
    other = ENABLE_FALL if event is ENABLE_RISE else ENABLE_RISE
    with pytest.raises(nldm.MeasureError, match="not at the .* rail opposite the level it is enabled to"):
        nldm.measure_enable(*one_edge("fall", enabled(other)), EDGE, event, VDD, LEVELS)


def test_enable_settle_limit_at_the_end_of_the_run():
    limit = nldm.SETTLE_SHARE * VDD
    nldm.measure_enable(*one_edge("fall", enabled(ENABLE_RISE, rest=VDD - 0.99 * limit)), EDGE,
                        ENABLE_RISE, VDD, LEVELS)
    with pytest.raises(nldm.Unsettled, match="end of the run") as caught:
        nldm.measure_enable(*one_edge("fall", enabled(ENABLE_RISE, rest=VDD - 1.01 * limit)), EDGE,
                            ENABLE_RISE, VDD, LEVELS)
    assert caught.value.window == "tail"


# second simulation statements

def test_meas_statements_of_each_event():
    disable_fall = nldm.three_state_meas_statements(DISABLE_FALL, "te_b", "z", 1.8, LEVELS)
    assert disable_fall == {"delay": "meas tran delay trig v(te_b) val=0.9 rise=1 "
                                     "targ v(z) val=1.62 fall=1"}
    disable_rise = nldm.three_state_meas_statements(DISABLE_RISE, "te_b", "z", 1.8, LEVELS)
    assert disable_rise == {"delay": "meas tran delay trig v(te_b) val=0.9 rise=1 "
                                     "targ v(z) val=0.18000000000000002 rise=1"}
    enable = nldm.three_state_meas_statements(ENABLE_FALL, "te_b", "z", 1.8, LEVELS)
    assert enable == {"delay": "meas tran delay trig v(te_b) val=0.9 fall=1 targ v(z) val=0.9 fall=1",
                      "slew": "meas tran slew trig v(z) val=1.4400000000000002 fall=1 "
                              "targ v(z) val=0.36000000000000004 fall=1"}


# worst start offset

def test_worst_offset_of_unequal_offsets_in_either_order():
    offsets = {(0.005, 0.0005): 0.002, (1.5, 0.1): 0.003, (0.1, 0.01): 0.001}
    assert nldm.worst_offset(offsets) == {"share": 0.003, "slew": 1.5, "load": 0.1}
    assert nldm.worst_offset(dict(reversed(offsets.items()))) == {"share": 0.003, "slew": 1.5,
                                                                  "load": 0.1}


def test_worst_offset_of_no_or_garbled_offsets_raises():
    with pytest.raises(nldm.NldmError, match="no disable runs"):
        nldm.worst_offset({})
    for bad in (None, float("nan"), "0.1", True):
        with pytest.raises(nldm.NldmError, match="has no start offset"):
            nldm.worst_offset({(0.1, 0.01): 0.001, (0.2, 0.01): bad})


# gate, max_capacitance and summaries of partial groups

def record(name, slew=0.1, load=0.01, direct=0.5, error_ps=1.0):
    return nldm.error_record(slew, load, direct, direct + error_ps * 1e-3)


def three_state_arc(kind, when, tables, limit, error_ps=1.0, corner_slew=1.5):
    values = [[0.01, 0.1], [0.2, corner_slew]]
    arc = {"pin": "TE_B", "output": "Z", "kind": kind, "sense": "negative_unate", "when": when,
           "side_state": {"A": int(when == "A")}, "tables": list(tables), "max_capacitance": limit,
           "index_1": [0.005, 1.5], "index_2": [0.0005, limit], "unseen_points": 1,
           "unseen": {name: record(name, error_ps=error_ps) for name in tables},
           **{name: values for name in tables}, "refinement": [], "runs": 4, "seconds": 0.1}
    if kind == "three_state_disable":
        arc.update(pull_ohms=nldm.PULL_OHMS, departure_share=SHARE,
                   offset={"share": 0.0079, "slew": 0.005, "load": 0.0005})
    if kind == "three_state_enable":
        arc.update(starts=list(nldm.ENABLE_STARTS),
                   grid_starts={name: {**record(name, error_ps=error_ps), "start": "settled"}
                                for name in tables})
    return arc


def ebufn_result(limits=(0.2, 0.3, 0.15), disable_limit=0.15):
    combinational = {**three_state_arc("combinational", "!TE_B", nldm.TABLES, limits[0]),
                     "pin": "A", "side_state": {"TE_B": 0}}
    arcs = [combinational,
            three_state_arc("three_state_enable", "!A", ("cell_fall", "fall_transition"), limits[1]),
            three_state_arc("three_state_enable", "A", ("cell_rise", "rise_transition"), limits[2]),
            three_state_arc("three_state_disable", "!A", ("cell_rise",), disable_limit),
            three_state_arc("three_state_disable", "A", ("cell_fall",), disable_limit)]
    return {"cell": "nokit", "thresholds": THRESHOLDS, "arcs": arcs,
            "max_capacitance": nldm.output_capacitance(arcs)}


def test_groups_with_only_their_own_tables_meet_the_gate():
    result = ebufn_result()
    assert result["max_capacitance"] == {"Z": 0.15}
    assert nldm.misses(result) == []
    assert nldm.max_capacitance_misses(result) == []
    lines = nldm.summary("nokit", {**result["arcs"][3], "deck_load_seconds": 1.0})
    assert lines.startswith("nokit TE_B to Z three_state_disable (!A, negative_unate): 4 runs")
    assert "pull 500 kohm, departure 10% of VDD, worst start offset 0.790% of VDD" in lines


def test_a_partial_group_missing_one_of_its_tables_misses():
    result = ebufn_result()
    del result["arcs"][2]["unseen"]["rise_transition"]
    assert nldm.misses(result) == ["nokit TE_B to Z three_state_enable (A) rise_transition: "
                                   "no unseen-point error"]
    result = ebufn_result()
    result["arcs"][3]["tables"] = ["cell_rise", "delay"]
    assert "arc tables ['cell_rise', 'delay'] are not among" in nldm.misses(result)[0]
    result = ebufn_result()
    del result["arcs"][4]["tables"]
    assert len(nldm.misses(result)) == 3


def test_a_disable_group_just_past_the_gate_misses():
    result = ebufn_result()
    result["arcs"][4]["unseen"]["cell_fall"] = record("cell_fall", direct=0.02, error_ps=2.01)
    assert nldm.misses(result) == ["nokit TE_B to Z three_state_disable (A) cell_fall: +2.010 ps "
                                   "against direct 0.02 ns at slew 0.1 ns, load 0.01 pF"]
    result["arcs"][4]["unseen"]["cell_fall"] = record("cell_fall", direct=0.02, error_ps=1.99)
    assert nldm.misses(result) == []


def test_an_enable_group_just_past_the_gate_at_a_grid_point_is_left_out_alone():
    result = ebufn_result()
    arc = result["arcs"][2]
    arc["grid_starts"]["cell_rise"] = {**record("cell_rise", direct=0.2, error_ps=10.01),
                                       "start": "history"}
    line = ("nokit TE_B to Z three_state_enable (A) cell_rise at a grid point: +10.010 ps against "
            "direct 0.2 ns from the history start at slew 0.1 ns, load 0.01 pF")
    assert nldm.misses(result) == [line]
    assert nldm.misses(result, groups=False) == []
    assert nldm.left_out_groups(result) == [(arc, [line])]
    arc["grid_starts"]["cell_rise"] = {**record("cell_rise", direct=0.2, error_ps=9.99),
                                       "start": "history"}
    assert nldm.misses(result) == [] and nldm.left_out_groups(result) == []


def test_an_enable_group_run_from_one_start_or_garbled_fails_the_cell():
    for change in ({"starts": ["history"]}, {"grid_starts": None}):
        result = ebufn_result()
        result["arcs"][2].update(change)
        result["arcs"][2]["unseen"]["cell_rise"] = record("cell_rise", direct=0.2, error_ps=11)
        assert nldm.left_out_groups(result) == []
        assert len(nldm.misses(result, groups=False)) >= 2, change


def test_a_combinational_or_disable_group_past_the_gate_is_never_left_out_alone():
    result = ebufn_result()
    result["arcs"][0]["unseen"]["cell_rise"] = record("cell_rise", direct=0.02, error_ps=2.01)
    result["arcs"][3]["unseen"]["cell_rise"] = record("cell_rise", direct=0.02, error_ps=2.01)
    assert nldm.left_out_groups(result) == []
    assert len(nldm.misses(result, groups=False)) == 2


def test_the_value_between_two_starts_misses_each_by_the_same_part_of_its_bound():
    # 185.7 and 203.9 ps: bounds 9.285 and 10.195 ps
    for values in ([0.1857, 0.2039], [0.2039, 0.1857]):
        value = nldm.between(values)
        assert value == pytest.approx(0.1857 + 0.0182 * 9.285 / 19.48, rel=1e-12)
        shares = [abs(value - v) / nldm.bound(v, nldm.GATE_SHARE, nldm.GATE_FLOOR) for v in values]
        assert shares[0] == pytest.approx(shares[1], rel=1e-12) and shares[0] < 1
    # on the 2 ps floor both bounds are equal, so the value is the midpoint
    assert nldm.between([0.010, 0.013]) == pytest.approx(0.0115, rel=1e-12)
    assert nldm.between([0.05]) == 0.05
    for bad in ([], [0.1, float("nan")], [None]):
        with pytest.raises((nldm.NldmError, TypeError)):
            nldm.between(bad)


def test_disable_arcs_do_not_set_max_capacitance_in_either_order():
    arcs = ebufn_result(disable_limit=0.01)["arcs"]
    assert nldm.output_capacitance(arcs) == {"Z": 0.15}
    assert nldm.output_capacitance(arcs[::-1]) == {"Z": 0.15}
    # the enable arcs do, whichever is the least
    arcs = ebufn_result(limits=(0.2, 0.12, 0.15))["arcs"]
    assert nldm.output_capacitance(arcs) == {"Z": 0.12}
    assert nldm.output_capacitance(arcs[::-1]) == {"Z": 0.12}


def test_a_disable_index_must_end_at_the_output_limit():
    result = ebufn_result(disable_limit=0.2)
    found = nldm.max_capacitance_misses(result)
    assert len(found) == 2 and all("the output's max_capacitance 0.15 pF" in line for line in found)
    result = ebufn_result()
    result["max_capacitance"]["Z"] = 0.2
    assert "is not the least over its driving arcs (0.15 pF)" in nldm.max_capacitance_misses(result)[-1]


def test_an_enable_group_slew_at_its_corner_just_past_one_percent():
    result = ebufn_result()
    result["arcs"][2] = three_state_arc("three_state_enable", "A", ("cell_rise", "rise_transition"),
                                        0.15, corner_slew=1.5 * 1.0099)
    assert nldm.max_capacitance_misses(result) == []
    result["arcs"][2] = three_state_arc("three_state_enable", "A", ("cell_rise", "rise_transition"),
                                        0.15, corner_slew=1.5 * 1.0101)
    assert "output slew 1.5151 ns at max_capacitance" in nldm.max_capacitance_misses(result)[0]


# characterise on benches that never miss

class Circuit:
    def __init__(self, name):
        self.deck_path = name
        self.state = {}

    def set(self, params=None, temp=None, sources=None):
        for key, value in (("params", params), ("sources", sources)):
            self.state.setdefault(key, {}).update(value or {})


class Session:
    def load(self, name, text):
        self.text = text
        return Circuit(name)


class PlaneThreeStateBench(nldm.ThreeStateBench):
    """A three-state bench whose values are planes in slew and load."""

    def point(self, slew, load):
        key = (nldm.significant(slew), nldm.significant(load))
        if key not in self.results:
            self.runs += 1
            s, c = key
            edge = self.event.output_edge
            values = {f"cell_{edge}": 0.02 + 0.3 * s + 2.0 * c,
                      f"{edge}_transition": 0.01 + 0.2 * s + 5.0 * c}
            self.results[key] = {k: values[k] for k in self.tables}
            self.offsets[key] = 0.001 + c
            if self.kind == "three_state_enable":
                # the settled start 2% slower than the history, and the table between
                self.starts[key] = {"history": self.results[key],
                                    "settled": {k: 1.02 * v for k, v in self.results[key].items()}}
                self.results[key] = {k: nldm.between([v, 1.02 * v])
                                     for k, v in self.results[key].items()}
        return self.results[key]


@pytest.fixture
def ebufn_build(tmp_path):
    build = tmp_path / "build"
    netlist.write(EBUFN, build)
    return build


def plane_bench(build, kind, event):
    session = Session()
    bench = PlaneThreeStateBench(session, EBUFN, CORNER, "TE_B", "Z", kind, build)
    history = {"A": 1 - int(event.driven)} if kind == "three_state_enable" else None
    bench.use({"A": int(event.driven)}, event, history)
    return bench, session


def test_three_state_deck_pulls_the_output_and_releases_it_before_the_edge(ebufn_build):
    bench, session = plane_bench(ebufn_build, "three_state_enable", ENABLE_RISE)
    lines = session.text.splitlines()
    assert lines[0] == f"* NLDM three-state bench for {EBUFN} at {CORNER}, one input edge a run"
    times = nldm.history_times("three_state_enable")
    assert times["history"] == nldm.ENABLE_HISTORY
    assert times["side"] == nldm.ENABLE_SIDE_CHANGE
    assert times["start"] - times["released"] > 0
    assert "vhold_on hold_on 0 pwl(0 {hold} {t_release} {hold} {t_released} 0)" in lines
    assert "spull z pull pull_on 0 pull_switch" in lines and "shold z pull hold_on 0 hold_switch" in lines
    for pin in ("a", "te_b"):
        assert (f"vin_{pin} {pin} 0 pwl(0 {{first_{pin}}} {{t_history}} {{first_{pin}}} "
                f"{{t_history_end}} {{second_{pin}}} {{t_side}} {{second_{pin}}} {{t_side_end}} "
                f"{{third_{pin}}} {{t_start}} {{third_{pin}}} {{t_start+ramp}} {{last_{pin}}})") in lines
    assert "cload_z z 0 {load_z}" in lines
    assert f".model pull_switch sw vt=0.5 vh=0 ron={nldm.PULL_OHMS!r} roff=1e12" in lines
    assert f".model hold_switch sw vt=0.5 vh=0 ron={nldm.HOLD_OHMS!r} roff=1e12" in lines
    # the enable starts with TE_B low and A low, Z held low; TE_B then disables, A rises, the
    # hold opens and TE_B falls
    state = bench.circuit.state
    enable_times = {f"t_{k}": v for k, v in times.items()}
    assert state["params"] == {"first_te_b": 0.0, "second_te_b": VDD, "third_te_b": VDD,
                               "last_te_b": 0.0, "keep_pull": 0, "hold": 1, "first_a": 0.0,
                               "second_a": 0.0, "third_a": VDD, "last_a": VDD, **enable_times}
    assert state["sources"] == {"vpull": 0.0}
    assert bench.edge(0.1).start == nldm.ENABLE_START
    disable, disable_session = plane_bench(ebufn_build, "three_state_disable", DISABLE_RISE)
    # the enable and disable arcs share one deck
    assert disable_session.text == session.text
    disable_times = {f"t_{k}": v for k, v in nldm.history_times("three_state_disable").items()}
    assert disable.circuit.state["params"] == {"first_te_b": 0.0, "second_te_b": 0.0,
                                               "third_te_b": 0.0, "last_te_b": VDD, "keep_pull": 1,
                                               "hold": 0, "first_a": 0.0, "second_a": 0.0,
                                               "third_a": 0.0, "last_a": 0.0, **disable_times}
    assert disable.circuit.state["sources"] == {"vpull": VDD}
    assert disable.edge(0.1).start == nldm.START
    # times rise through each deck
    for kind in ("three_state_enable", "three_state_disable"):
        order = ["history", "history_end", "side", "side_end", "release", "released", "start"]
        named = nldm.history_times(kind)
        assert [named[k] for k in order] == sorted(set(named[k] for k in order))


def test_enable_history_drives_the_opposite_rail_with_the_fewest_changes():
    table = {}
    inputs = ["A", "TE_B"]
    for a in (0, 1):
        for te in (0, 1):
            table[logic.vector_key(inputs, {"A": a, "TE_B": te})] = {"Z": "Z" if te else str(a)}
    cell_logic = logic.CellLogic(EBUFN, inputs, ["Z"], table, {"Z": "(A)"}, {"Z": "(TE_B)"}, [])
    assert nldm.history_state(cell_logic, "TE_B", "Z", {"A": 1}, ENABLE_RISE) == {"A": 0}
    assert nldm.history_state(cell_logic, "TE_B", "Z", {"A": 0}, ENABLE_FALL) == {"A": 1}
    # a cell whose output never reaches the opposite rail has no history
    for key in table:
        if table[key]["Z"] == "0":
            table[key]["Z"] = "1"
    with pytest.raises(nldm.NldmError, match="no side state drives Z to 0"):
        nldm.history_state(cell_logic, "TE_B", "Z", {"A": 1}, ENABLE_RISE)
    del table[logic.vector_key(inputs, {"A": 0, "TE_B": 0})]
    with pytest.raises(nldm.NldmError, match="truth table has no row"):
        nldm.history_state(cell_logic, "TE_B", "Z", {"A": 1}, ENABLE_RISE)


def test_three_state_bench_refuses_another_kind_or_event(ebufn_build):
    with pytest.raises(nldm.NldmError, match="a three-state bench takes"):
        PlaneThreeStateBench(Session(), EBUFN, CORNER, "TE_B", "Z", "combinational", ebufn_build)
    bench = PlaneThreeStateBench(Session(), EBUFN, CORNER, "TE_B", "Z", "three_state_enable",
                                 ebufn_build)
    with pytest.raises(nldm.NldmError, match="no side state set"):
        bench.tables
    with pytest.raises(nldm.NldmError, match="needs a three_state_enable event"):
        bench.use({"A": 1}, DISABLE_FALL)
    with pytest.raises(nldm.NldmError, match="must give exactly A"):
        bench.use({"A": 1, "TE_B": 0}, ENABLE_RISE, {"A": 0})
    with pytest.raises(nldm.NldmError, match="an enable run needs a history side state of A"):
        bench.use({"A": 1}, ENABLE_RISE)


def test_characterise_an_enable_and_a_disable_group(ebufn_build):
    enable, _ = plane_bench(ebufn_build, "three_state_enable", ENABLE_RISE)
    found = nldm.characterise(enable)
    assert found["kind"] == "three_state_enable" and found["tables"] == ["cell_rise", "rise_transition"]
    assert "cell_fall" not in found and "fall_transition" not in found["unseen"]
    # the rise edge at 1.5 ns is 0.01 + 0.3 + 5 C after the history and 2% more from the
    # settled start; the table's value between them reaches 1.5 ns at C = 0.23507 pF
    scale = nldm.between([1.0, 1.02])
    limit = (1.5 / scale - 0.31) / 5
    assert limit * (1 - 1e-3) <= found["max_capacitance"] <= limit
    assert found["starts"] == ["history", "settled"]
    assert sorted(found["grid_starts"]) == ["cell_rise", "rise_transition"]
    # 2% apart against bounds of 5% of each: a fifth of the bound from either
    assert found["grid_starts"]["cell_rise"]["ratio"] == pytest.approx(0.02 / 0.101, rel=1e-9)

    disable, _ = plane_bench(ebufn_build, "three_state_disable", DISABLE_FALL)
    with pytest.raises(nldm.NldmError, match="only a disable arc is given max_capacitance"):
        nldm.characterise(disable)
    with pytest.raises(nldm.NldmError, match="only a disable arc is given max_capacitance"):
        nldm.characterise(enable, 0.1)
    given = nldm.characterise(disable, found["max_capacitance"])
    assert given["tables"] == ["cell_fall"] and list(given["unseen"]) == ["cell_fall"]
    assert given["index_2"][-1] == found["max_capacitance"]
    assert given["pull_ohms"] == nldm.PULL_OHMS and given["departure_share"] == SHARE
    assert given["offset"]["load"] == found["max_capacitance"]

    result = {"cell": "nokit", "thresholds": THRESHOLDS, "arcs": [found, given],
              "max_capacitance": nldm.output_capacitance([found, given])}
    assert nldm.misses(result) == [] and nldm.max_capacitance_misses(result) == []


# the stage: driving arcs first, then the disable arcs

def write_ebufn_logic(build):
    cell = netlist.load_cell(EBUFN, build)
    table = {"00": {"Z": "0"}, "10": {"Z": "1"}, "01": {"Z": "Z"}, "11": {"Z": "Z"}}
    path = logic.logic_path(EBUFN, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(logic.derive(cell, table).to_json())


LIMITS = {("A", "combinational", 0): 0.2, ("TE_B", "three_state_enable", 0): 0.3,
          ("TE_B", "three_state_enable", 1): 0.15}


class StageJobs:
    """Stands in for jobs.run and records each call's jobs; the named jobs fail."""

    def __init__(self, failing=()):
        self.failing, self.calls = set(failing), []

    def __call__(self, job_list, build="build", workers=None, desc="jobs", keep_going=False,
                 stream=None, summary=None):
        self.calls.append([(job.name, dict(job.kwargs)) for job in job_list])
        results = []
        for job in job_list:
            _, _, pin, output, side_state = job.args
            kind = job.kwargs.get("kind", "combinational")
            if job.name in self.failing:
                results.append(jobs.Failed(job.name, "NldmError: case failure"))
                continue
            state = next(iter(side_state.values()))
            tables = (nldm.TABLES if kind == "combinational" else
                      nldm.Event(kind, "fall", str(state)).tables)
            limit = job.kwargs.get("max_capacitance", LIMITS.get((pin, kind, state)))
            arc = three_state_arc(kind, logic.when(side_state), tables, limit)
            results.append({**arc, "pin": pin, "side_state": side_state, "ngspice": "ngspice-45",
                            "job_seconds": 1.0})
        return results


def name(kind, bits):
    return f"nldm-{CORNER}-{EBUFN}-TE_B-Z-{kind}{bits}"


def test_disable_jobs_run_after_the_driving_arcs_with_their_limit(ebufn_build, monkeypatch):
    write_ebufn_logic(ebufn_build)
    fake = StageJobs()
    monkeypatch.setattr(jobs, "run", fake)
    written, failed = nldm.run([EBUFN], CORNER, ebufn_build)
    assert failed == {}
    first, second = fake.calls
    assert sorted(n for n, _ in first) == sorted([f"nldm-{CORNER}-{EBUFN}-A-Z-TE_B=0",
                                                  name("enable", "-A=0"), name("enable", "-A=1")])
    assert second == [(name("disable", "-A=0"), {"build": ebufn_build, "kind": "three_state_disable",
                                                 "max_capacitance": 0.15}),
                      (name("disable", "-A=1"), {"build": ebufn_build, "kind": "three_state_disable",
                                                 "max_capacitance": 0.15})]
    result = json.loads(written[0].read_text())
    assert [(a["pin"], a["kind"], a["when"]) for a in result["arcs"]] == [
        ("A", "combinational", "!TE_B"), ("TE_B", "three_state_enable", "!A"),
        ("TE_B", "three_state_enable", "A"), ("TE_B", "three_state_disable", "!A"),
        ("TE_B", "three_state_disable", "A")]
    assert result["max_capacitance"] == {"Z": 0.15}
    assert result["settings"]["pull_ohms"] == nldm.PULL_OHMS
    assert nldm.misses(result) == [] and nldm.max_capacitance_misses(result) == []


def test_a_failed_driving_arc_runs_no_disable_arc(ebufn_build, monkeypatch):
    write_ebufn_logic(ebufn_build)
    fake = StageJobs(failing=[name("enable", "-A=1")])
    monkeypatch.setattr(jobs, "run", fake)
    written, failed = nldm.run([EBUFN], CORNER, ebufn_build)
    assert written == [] and len(fake.calls) == 1
    assert failed == {EBUFN: "TE_B to Z three_state_enable (A): NldmError: case failure"}
    assert json.loads(nldm.result_path(EBUFN, CORNER, ebufn_build).read_text())["failed"] == failed[EBUFN]


# the real cell at tt, on a small grid

SLEWS = [0.005, 0.1]
LOADS = [0.0005, 0.01]
STATES = [("three_state_enable", 0), ("three_state_enable", 1), ("three_state_disable", 0),
          ("three_state_disable", 1)]


def small_grid_job(session, kind, a, build):
    cell_logic = logic.load(EBUFN, build)
    bench = nldm.make_bench(session, cell_logic, CORNER, "TE_B", "Z", {"A": a}, kind, build)
    grid = bench.table(SLEWS, LOADS)
    check = bench.meas_check(SLEWS[1], LOADS[1])
    return {"tables": list(bench.tables), "grid": {k: v.tolist() for k, v in grid.items()},
            "check": check, "offsets": list(bench.offsets.values()), "runs": bench.runs}


def logic_job(session, build):
    netlist.write(EBUFN, build)
    logic.analyse(session, EBUFN, CORNER, build)
    return True


@pytest.fixture(scope="module")
def ebufn_logic_build(tmp_path_factory):
    build = str(tmp_path_factory.mktemp("ebufn"))
    jobs.run([jobs.Job("ebufn-logic", logic_job, (build,))], build=build, workers=1)
    return build


def small_grid_jobs(build):
    """The four TE_B groups, each a job on the cell's one three-state deck."""
    deck = nldm.deck(EBUFN, CORNER, build, "three_state_enable")
    return [jobs.Job(f"ebufn-{kind}-{a}", small_grid_job, (kind, a, build), deck=deck)
            for kind, a in STATES]


@pytest.fixture(scope="module")
def small_grid(ebufn_logic_build):
    found = dict(zip(STATES, jobs.run(small_grid_jobs(ebufn_logic_build), build=ebufn_logic_build, workers=2,
                                      share=False)))
    found["loads"] = jobs.last_summary.loads
    return found


@pytest.mark.slow
def test_the_te_b_groups_give_the_same_tables_on_one_load_as_on_their_own(small_grid, ebufn_logic_build):
    shared = dict(zip(STATES, jobs.run(small_grid_jobs(ebufn_logic_build), build=ebufn_logic_build, workers=2)))
    assert jobs.last_summary.loads == 1 and small_grid["loads"] == len(STATES)
    for state in STATES:
        assert shared[state]["grid"] == small_grid[state]["grid"], state
        assert shared[state]["check"] == small_grid[state]["check"], state


@pytest.mark.slow
def test_ebufn_2_te_b_arcs_on_a_small_grid(small_grid):
    expected = {("three_state_enable", 0): ["cell_fall", "fall_transition"],
                ("three_state_enable", 1): ["cell_rise", "rise_transition"],
                ("three_state_disable", 0): ["cell_rise"],
                ("three_state_disable", 1): ["cell_fall"]}
    for state, tables in expected.items():
        found = small_grid[state]
        assert found["tables"] == tables, state
        assert sorted(found["grid"]) == sorted(tables)
        for values in found["grid"].values():
            assert np.all(np.asarray(values) > 0), (state, values)
            # a larger load is slower at either slew
            assert all(row[1] > row[0] for row in values), (state, values)
    # the enabled output under the pull sits well inside the start offset limit
    for kind, a in STATES[2:]:
        assert max(small_grid[(kind, a)]["offsets"]) < nldm.OFFSET_LIMIT / 2


@pytest.mark.slow
def test_ebufn_2_te_b_arcs_against_ngspice_meas(small_grid):
    for state in STATES:
        found = small_grid[state]
        check = found["check"]
        assert sorted(check["meas"]) == sorted(found["tables"]), state
        for name in found["tables"]:
            ours, meas = check["same_run"][name], check["meas"][name]
            assert abs(ours - meas) <= 1e-5 * abs(meas), (state, name, ours, meas)
            assert check["ours"][name] == pytest.approx(ours, rel=1e-9)
            assert abs(check["half_step"][name] - ours) <= 0.005 * abs(ours), (state, check)
    # the two enable edges differ by far more than the tolerance, so a swapped edge would not pass
    rise = small_grid[("three_state_enable", 1)]["check"]["meas"]["cell_rise"]
    fall = small_grid[("three_state_enable", 0)]["check"]["meas"]["cell_fall"]
    assert abs(rise - fall) > 0.05 * fall
