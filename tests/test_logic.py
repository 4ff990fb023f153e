import itertools
import random

import pytest

from conftest import CORNER
from flintcv import jobs, logic, netlist

INV = "sky130_fd_sc_hd__inv_2"
NOR = "sky130_fd_sc_hd__nor3_1"


# Boolean forms

def truth(inputs, rule):
    return [("".join(map(str, bits)), rule(dict(zip(inputs, bits))))
            for bits in itertools.product((0, 1), repeat=len(inputs))]


FUNCTIONS = {
    "and2": (["A", "B"], lambda v: v["A"] & v["B"]),
    "or3": (["A", "B", "C"], lambda v: v["A"] | v["B"] | v["C"]),
    "xor2": (["A", "B"], lambda v: v["A"] ^ v["B"]),
    "mux2": (["A0", "A1", "S"], lambda v: v["A1"] if v["S"] else v["A0"]),
    "majority": (["A", "B", "C"], lambda v: int(v["A"] + v["B"] + v["C"] >= 2)),
    "a21oi": (["A1", "A2", "B1"], lambda v: 1 - ((v["A1"] & v["A2"]) | v["B1"])),
    "zero": (["A", "B"], lambda v: 0),
    "one": (["A", "B"], lambda v: 1),
}


@pytest.mark.parametrize("name", FUNCTIONS)
def test_sum_of_products_against_brute_force(name):
    inputs, rule = FUNCTIONS[name]
    rows = truth(inputs, rule)
    expression = logic.sum_of_products(inputs, [key for key, value in rows if value])
    for key, value in rows:
        assert logic.evaluate(expression, dict(zip(inputs, map(int, key)))) == value, expression


def test_sum_of_products_is_minimal_on_known_functions():
    assert logic.sum_of_products(["A0", "A1", "S"], ["100", "110", "011", "111"]) == "(A1&S) | (A0&!S)"
    assert logic.sum_of_products(["A", "B", "C"], ["011", "101", "110", "111"]) == "(B&C) | (A&C) | (A&B)"
    assert logic.sum_of_products(["A", "B"], ["01", "10"]) == "(!A&B) | (A&!B)"


def test_sum_of_products_of_random_functions():
    generator = random.Random(130)
    inputs = ["A", "B", "C", "D"]
    keys = ["".join(map(str, bits)) for bits in itertools.product((0, 1), repeat=4)]
    for _ in range(200):
        ones = [key for key in keys if generator.random() < 0.5]
        expression = logic.sum_of_products(inputs, ones)
        for key in keys:
            assert logic.evaluate(expression, dict(zip(inputs, map(int, key)))) == (key in ones)


def test_dont_cares_are_free():
    expression = logic.sum_of_products(["A", "B"], ["10"], dont_care=["01", "11"])
    assert logic.evaluate(expression, {"A": 1, "B": 0}) == 1
    assert logic.evaluate(expression, {"A": 0, "B": 0}) == 0
    assert expression == "(A)"


# output levels

VDD = 1.8
LIMIT = logic.RAIL_SHARE * VDD
EPSILON = 1e-6


def test_classify_just_inside_the_rails():
    assert logic.classify(LIMIT - EPSILON, LIMIT - EPSILON, VDD) == "0"
    assert logic.classify(VDD - LIMIT + EPSILON, VDD - LIMIT + EPSILON, VDD) == "1"
    assert logic.classify(LIMIT - EPSILON, VDD - LIMIT + EPSILON, VDD) == "Z"


@pytest.mark.parametrize("low, high", [
    (LIMIT + EPSILON, LIMIT - EPSILON),
    (LIMIT - EPSILON, LIMIT + EPSILON),
    (VDD - LIMIT - EPSILON, VDD - LIMIT + EPSILON),
    (VDD - LIMIT + EPSILON, VDD - LIMIT - EPSILON),
    (LIMIT + EPSILON, VDD - LIMIT + EPSILON),
    (LIMIT - EPSILON, VDD - LIMIT - EPSILON),
    (VDD - LIMIT + EPSILON, LIMIT - EPSILON),
    (0.9, 0.9),
])
def test_classify_refuses_an_output_neither_driven_nor_floating(low, high):
    with pytest.raises(logic.LogicError, match="output neither driven nor floating"):
        logic.classify(low, high, VDD)


# derivation from a truth table

def cell_with(inputs, outputs):
    ports = inputs + ["VGND", "VNB", "VPB", "VPWR"] + outputs
    directions = {p: "I" for p in inputs + ["VGND", "VNB", "VPB", "VPWR"]}
    directions.update({o: "O" for o in outputs})
    return netlist.Cell("handmade", ports, directions, [])


def test_derive_three_state_buffer():
    cell = cell_with(["A", "TE_B"], ["Z"])
    table = {"00": {"Z": "0"}, "10": {"Z": "1"}, "01": {"Z": "Z"}, "11": {"Z": "Z"}}
    result = logic.derive(cell, table)
    assert logic.evaluate(result.function["Z"], {"A": 1, "TE_B": 0}) == 1
    assert logic.evaluate(result.function["Z"], {"A": 0, "TE_B": 0}) == 0
    assert result.three_state == {"Z": "(TE_B)"}
    arcs = {(a.pin, a.output): a for a in result.arcs}
    assert arcs[("A", "Z")].sense == "positive_unate"
    assert arcs[("A", "Z")].side_states == [{"TE_B": 0}]
    assert logic.when(arcs[("A", "Z")].side_states[0]) == "!TE_B"


EBUFN = {"00": {"Z": "0"}, "10": {"Z": "1"}, "01": {"Z": "Z"}, "11": {"Z": "Z"}}


def test_three_state_arcs_of_an_enable_low_buffer():
    cell = cell_with(["A", "TE_B"], ["Z"])
    found = [(a.pin, a.kind, a.sense, a.side_states) for a in logic.derive(cell, EBUFN).arcs]
    assert found == [
        ("A", "combinational", "positive_unate", [{"TE_B": 0}]),
        ("TE_B", "three_state_enable", "negative_unate", [{"A": 0}, {"A": 1}]),
        ("TE_B", "three_state_disable", "positive_unate", [{"A": 0}, {"A": 1}])]
    for a in (0, 1):
        assert logic.three_state_edge(["A", "TE_B"], EBUFN, "TE_B", "Z", {"A": a}) == ("fall", str(a))


def test_three_state_arcs_of_an_enable_high_inverter():
    # Y = !A when EN = 1, so EN rising enables and the senses turn over
    cell = cell_with(["A", "EN"], ["Y"])
    table = {"00": {"Y": "Z"}, "10": {"Y": "Z"}, "01": {"Y": "1"}, "11": {"Y": "0"}}
    result = logic.derive(cell, table)
    assert result.three_state == {"Y": "(!EN)"}
    found = [(a.pin, a.kind, a.sense, a.side_states) for a in result.arcs]
    assert found == [
        ("A", "combinational", "negative_unate", [{"EN": 1}]),
        ("EN", "three_state_enable", "positive_unate", [{"A": 0}, {"A": 1}]),
        ("EN", "three_state_disable", "negative_unate", [{"A": 0}, {"A": 1}])]
    assert logic.three_state_edge(["A", "EN"], table, "EN", "Y", {"A": 0}) == ("rise", "1")
    assert logic.three_state_edge(["A", "EN"], table, "EN", "Y", {"A": 1}) == ("rise", "0")


def test_three_state_arc_whose_enable_edge_differs_by_state_is_non_unate():
    # Z floats at EA = 01 and 10, so A enables by rising at E = 0 and by falling at E = 1
    cell = cell_with(["A", "E"], ["Z"])
    table = {"00": {"Z": "0"}, "01": {"Z": "Z"}, "10": {"Z": "Z"}, "11": {"Z": "1"}}
    arcs = {(a.pin, a.kind): a for a in logic.derive(cell, table).arcs}
    assert arcs[("A", "three_state_enable")].sense == "non_unate"
    assert arcs[("A", "three_state_enable")].side_states == [{"E": 0}, {"E": 1}]
    assert logic.three_state_edge(["A", "E"], table, "A", "Z", {"E": 0}) == ("fall", "0")
    assert logic.three_state_edge(["A", "E"], table, "A", "Z", {"E": 1}) == ("rise", "1")


def test_a_combinational_cell_has_no_three_state_arcs():
    cell = cell_with(["A", "B"], ["Y"])
    table = {key: {"Y": str(1 - (int(key[0]) & int(key[1])))} for key in ("00", "01", "10", "11")}
    assert {a.kind for a in logic.derive(cell, table).arcs} == {"combinational"}


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("01"), "no row 01"),
    (lambda t: t["10"].pop("Z"), "row 10 gives output Z None"),
    (lambda t: t["11"].update(Z="X"), "row 11 gives output Z 'X'"),
    (lambda t: t.update({"2": {"Z": "0"}}), "rows 2 that are not input vectors"),
])
def test_derive_refuses_a_missing_or_garbled_table(change, message):
    table = {key: dict(row) for key, row in EBUFN.items()}
    change(table)
    with pytest.raises(logic.LogicError, match=message):
        logic.derive(cell_with(["A", "TE_B"], ["Z"]), table)


def test_three_state_edge_refuses_a_state_that_does_not_float_the_output():
    with pytest.raises(logic.LogicError, match="does not move Z between a driven level and Z"):
        logic.three_state_edge(["A", "TE_B"], EBUFN, "A", "Z", {"TE_B": 0})
    with pytest.raises(logic.LogicError, match="does not move Z between a driven level and Z"):
        logic.three_state_edge(["A", "TE_B"], EBUFN, "A", "Z", {"TE_B": 1})
    with pytest.raises(logic.LogicError, match="no row"):
        logic.three_state_edge(["A", "TE_B"], EBUFN, "TE_B", "Z", {})


def test_three_state_sense_of_each_kind_and_edge():
    assert logic.three_state_sense("three_state_enable", "fall") == "negative_unate"
    assert logic.three_state_sense("three_state_enable", "rise") == "positive_unate"
    assert logic.three_state_sense("three_state_disable", "fall") == "positive_unate"
    assert logic.three_state_sense("three_state_disable", "rise") == "negative_unate"
    with pytest.raises(logic.LogicError, match="no three-state arc of kind 'combinational'"):
        logic.three_state_sense("combinational", "rise")
    with pytest.raises(logic.LogicError, match="enable edge 'up'"):
        logic.three_state_sense("three_state_enable", "up")


def test_derive_non_unate_arc():
    cell = cell_with(["A", "B"], ["X"])
    table = {key: {"X": str(int(key[0]) ^ int(key[1]))} for key in ("00", "01", "10", "11")}
    arcs = {a.pin: a for a in logic.derive(cell, table).arcs}
    assert arcs["A"].sense == "non_unate"
    assert arcs["A"].side_states == [{"B": 0}, {"B": 1}]


def test_load_refuses_missing_or_garbled_record(tmp_path):
    with pytest.raises(logic.LogicError, match="logic not derived yet"):
        logic.load(INV, build=tmp_path)
    path = logic.logic_path(INV, build=tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_2", "inputs": ')
    with pytest.raises(logic.LogicError, match="not a logic record"):
        logic.load(INV, build=tmp_path)
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_2"}')
    with pytest.raises(logic.LogicError, match="not a logic record"):
        logic.load(INV, build=tmp_path)


# truth tables from ngspice

def analyse_job(session, cell_name, build):
    netlist.write(cell_name, build=build)
    return logic.analyse(session, cell_name, CORNER, build=build).to_json()


@pytest.fixture(scope="module")
def analysed(tmp_path_factory):
    build = tmp_path_factory.mktemp("logic")
    work = [jobs.Job(cell, analyse_job, (cell, str(build))) for cell in (INV, NOR)]
    results = jobs.run(work, build=build, workers=2)
    return build, {cell: logic.CellLogic.from_json(text) for cell, text in zip((INV, NOR), results)}


@pytest.mark.slow
def test_inv_2_truth_table(analysed):
    build, found = analysed
    result = found[INV]
    assert result.table == {"0": {"Y": "1"}, "1": {"Y": "0"}}
    assert result.function == {"Y": "(!A)"}
    assert result.three_state == {}
    assert [(a.pin, a.output, a.sense, a.side_states) for a in result.arcs] == [
        ("A", "Y", "negative_unate", [{}])]
    assert logic.load(INV, build=build) == result


@pytest.mark.slow
def test_nor3_1_truth_table(analysed):
    _, found = analysed
    result = found[NOR]
    expected = {"".join(map(str, bits)): {"Y": "1" if bits == (0, 0, 0) else "0"}
                for bits in itertools.product((0, 1), repeat=3)}
    assert result.table == expected
    assert result.function == {"Y": "(!A&!B&!C)"}
    assert result.three_state == {}
    arcs = {a.pin: a for a in result.arcs}
    assert sorted(arcs) == ["A", "B", "C"]
    assert all(a.sense == "negative_unate" for a in arcs.values())
    assert arcs["B"].side_states == [{"A": 0, "C": 0}]
