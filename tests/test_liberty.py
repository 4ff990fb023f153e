import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from flintcv import kit, liberty, logic, netlist, provenance
from test_kit import place_header
from test_three_state import ebufn_result

CORNER = "tt_025C_1v80"
THRESHOLDS = kit.thresholds(CORNER)


def _table(scale):
    slews = [0.005, 0.05, 1.5]
    loads = [0.0005, 0.01, 0.2]
    values = [[scale * (1 + i + 10 * j) / 1000 for j in range(3)] for i in range(3)]
    return liberty.Table(slews, loads, values)


def _model(two_states=False):
    timing = []
    states = ["!B", "B"] if two_states else [""]
    for k, when in enumerate(states):
        tables = {kind: _table(n + 1 + k) for n, kind in enumerate(liberty.TABLES)}
        timing.append(liberty.Timing("A", "negative_unate", when, tables))
    pins = [liberty.Pin("A", "input", 0.0045, 0.0045, 0.0045),
            liberty.Pin("B", "input", 0.0031, 0.0031, 0.0031),
            liberty.Pin("Y", "output", function="(!A)", max_capacitance=0.3, timing=timing)]
    return liberty.CellModel("sky130_fd_sc_hd__inv_2", 3.7536, ["VGND", "VNB", "VPB", "VPWR"], pins)


def test_text_holds_values_and_index():
    text = liberty.library_text(CORNER, kit.thresholds(CORNER), [_model()])
    assert 'library ("flint_cv__tt_025C_1v80")' in text
    assert "area : 3.7536;" in text
    assert "capacitance : 0.0045;" in text
    assert 'index_1 ("0.005, 0.05, 1.5");' in text
    assert "slew_lower_threshold_pct_rise : 20;" in text
    assert "when" not in text


def test_max_transition_from_the_kit_header(fake_kit):
    place_header(fake_kit, {**THRESHOLDS, "default_max_transition": 1.2})
    lines = liberty.library_text(CORNER, kit.thresholds(CORNER), [_model()]).splitlines()
    assert [line.strip() for line in lines if "max_transition" in line] == (
        ["default_max_transition : 1.2;"] + ["max_transition : 1.2;"] * 3)


def test_thresholds_without_default_max_transition_fail():
    thresholds = {k: v for k, v in THRESHOLDS.items() if k != "default_max_transition"}
    with pytest.raises(liberty.LibertyError, match="lack default_max_transition"):
        liberty.library_text(CORNER, thresholds, [_model()])


def test_side_states_get_their_own_groups():
    text = liberty.library_text(CORNER, kit.thresholds(CORNER), [_model(two_states=True)])
    assert text.count("timing ()") == 2
    assert 'when : "!B";' in text and 'when : "B";' in text


def _sized_table(n1, n2):
    return liberty.Table([0.005 * (k + 1) for k in range(n1)], [0.001 * (k + 1) for k in range(n2)],
                         [[0.01 * (i + j + 1) for j in range(n2)] for i in range(n1)])


def templates_and_tables(text):
    """{template name: (index_1 count, index_2 count)}, and (template named, counts) of each table."""
    templates = {}
    for m in re.finditer(r'lu_table_template \("([^"]+)"\) \{(.*?)\}', text, re.S):
        counts = [len(re.search(rf'index_{k} \("([^"]*)"\)', m.group(2)).group(1).split(","))
                  for k in (1, 2)]
        templates[m.group(1)] = tuple(counts)
    tables = []
    for m in re.finditer(r'^\s*(?:cell_rise|cell_fall|rise_transition|fall_transition) \("([^"]+)"\) '
                         r'\{(.*?)\}', text, re.S | re.M):
        if m.group(1) == "scalar":
            continue
        counts = [len(re.search(rf'index_{k} \("([^"]*)"\)', m.group(2)).group(1).split(","))
                  for k in (1, 2)]
        tables.append((m.group(1), tuple(counts)))
    return templates, tables


def test_one_template_for_each_table_size_with_the_tables_index_counts():
    # ABC's Liberty reader asserts that a table has the index counts of its template
    model = _model(two_states=True)
    first, second = model.pins[-1].timing
    first.tables["cell_rise"] = _sized_table(7, 9)
    second.tables["cell_fall"] = _sized_table(11, 7)
    second.tables["fall_transition"] = _sized_table(7, 9)
    text = liberty.library_text(CORNER, THRESHOLDS, [model])
    templates, tables = templates_and_tables(text)
    assert templates == {"flint_delay_3x3": (3, 3), "flint_delay_7x9": (7, 9),
                         "flint_delay_11x7": (11, 7)}
    assert len(tables) == 8
    for name, counts in tables:
        assert templates[name] == counts, name
    assert list(templates) == sorted(templates, key=lambda n: templates[n])


def test_a_table_with_one_index_is_refused():
    model = _model()
    model.pins[-1].timing[0].tables["cell_rise"] = liberty.Table([0.01, 0.1], None, [[1.0, 2.0]])
    with pytest.raises(liberty.LibertyError, match="one index"):
        liberty.library_text(CORNER, THRESHOLDS, [model])


# a three-state buffer

EBUFN = "sky130_fd_sc_hd__ebufn_2"
COMMENT = ("three_state_disable of Z: delay from the related pin's input threshold to Z leaving "
           "its driven rail by 10% of VDD, with Z pulled through 500 kohm to the opposite rail; "
           "its rise_transition and fall_transition are a scalar zero, Liberty's convention for "
           "an output that goes to high impedance and drives no edge, as in the kit's library, "
           "and not a measurement")


def _three_state_model():
    groups = [("A", "positive_unate", "", "combinational", liberty.TABLES),
              ("TE_B", "negative_unate", "!A", "three_state_enable", ("cell_fall", "fall_transition")),
              ("TE_B", "negative_unate", "A", "three_state_enable", ("cell_rise", "rise_transition")),
              ("TE_B", "positive_unate", "!A", "three_state_disable", ("cell_rise",)),
              ("TE_B", "positive_unate", "A", "three_state_disable", ("cell_fall",))]
    timing = []
    for n, (pin, sense, when, kind, names) in enumerate(groups):
        tables = {name: _table(n + k + 1) for k, name in enumerate(names)}
        if kind == "three_state_disable":
            tables.update({f"{name[5:]}_transition": liberty.DISABLE_TRANSITION for name in names})
        timing.append(liberty.Timing(pin, sense, when, tables, kind))
    pins = [liberty.Pin("A", "input", 0.0013, 0.0013, 0.0013),
            liberty.Pin("TE_B", "input", 0.0033, 0.0033, 0.0033),
            liberty.Pin("Z", "output", 0.0052, 0.0052, 0.0052, function="(A)", three_state="(TE_B)",
                        max_capacitance=0.15, timing=timing)]
    return liberty.CellModel(EBUFN, 10.0, ["VGND", "VNB", "VPB", "VPWR"], pins, [COMMENT])


def groups(text):
    """(timing_type, when, the tables named in the group) of every timing group, in order."""
    found = []
    start = 0
    while (body := liberty.block(text, r"timing\s*\(\s*\)", start)) is not None:
        start = text.index(body, start) + len(body)
        kind = re.search(r'timing_type : "(\w+)"', body).group(1)
        when = re.search(r'when : "([^"]*)"', body)
        tables = re.findall(r"^\s*(\w+) \(\"(?:flint_delay_\d+x\d+|scalar)\"\)", body, re.M)
        found.append((kind, when.group(1) if when else "", tables))
    return found


def test_three_state_output_has_both_timing_types_its_capacitance_and_partial_groups(tmp_path):
    text = liberty.library_text(CORNER, THRESHOLDS, [_three_state_model()])
    z = liberty.block(text, r'pin \("Z"\)')
    assert 'three_state : "(TE_B)";' in z
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert f"      {key} : 0.0052;" in z.splitlines()
    assert groups(text) == [
        ("combinational", "", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
        ("three_state_enable", "!A", ["cell_fall", "fall_transition"]),
        ("three_state_enable", "A", ["cell_rise", "rise_transition"]),
        ("three_state_disable", "!A", ["cell_rise", "rise_transition"]),
        ("three_state_disable", "A", ["cell_fall", "fall_transition"])]
    assert text.count('_transition ("scalar") {\n          values ("0");') == 2
    assert f"    /* {COMMENT} */" in text.splitlines()
    path = tmp_path / "ebufn.lib"
    path.write_text(text)
    read = liberty.read_pin_capacitance(path, EBUFN)
    assert sorted(read) == ["A", "TE_B", "Z"]
    assert read["Z"]["fall_capacitance"] == pytest.approx(5.2e-15)


def test_an_unknown_timing_type_is_not_written():
    model = _three_state_model()
    model.pins[2].timing[0].kind = "setup_rising"
    with pytest.raises(liberty.LibertyError, match="timing_type 'setup_rising' is not written"):
        liberty.library_text(CORNER, THRESHOLDS, [model])


@pytest.mark.parametrize("tool", ["sta", "yosys"])
@pytest.mark.parametrize("model", [lambda: _model(two_states=True), _three_state_model])
def test_tools_read_it(tmp_path, tool, model):
    path = tmp_path / "x.lib"
    path.write_text(liberty.library_text(CORNER, kit.thresholds(CORNER), [model()]))
    assert shutil.which(tool), f"{tool} not on PATH"
    if tool == "sta":
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nputs read-done\nexit\n")
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=120)
    else:
        done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                              capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(Exception, match="not written yet|not found"):
        liberty.cell_model("sky130_fd_sc_hd__inv_2", CORNER, tmp_path)


# the three-state cell from its written results

@pytest.fixture
def ebufn_build(tmp_path):
    """Netlist, logic, pin capacitance and NLDM results of ebufn_2, written as the stages do."""
    build = tmp_path / "build"
    netlist.write(EBUFN, build)
    cell = netlist.load_cell(EBUFN, build)
    table = {"00": {"Z": "0"}, "10": {"Z": "1"}, "01": {"Z": "Z"}, "11": {"Z": "Z"}}
    path = logic.logic_path(EBUFN, build)
    path.parent.mkdir(parents=True)
    path.write_text(logic.derive(cell, table).to_json())
    inputs = provenance.hashes([netlist.netlist_path(EBUFN, build)])
    caps = {"cell": EBUFN, "corner": CORNER, "inputs": inputs,
            "pins": {"A": {"liberty": 1.3e-15}, "TE_B": {"liberty": 3.3e-15}, "Z": {"liberty": 5.2e-15}}}
    timing = {**ebufn_result(), "cell": EBUFN, "inputs": inputs}
    for name, record in (("pincap", caps), ("nldm", timing)):
        path = build / name / CORNER / f"{EBUFN}.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(record))
    return build


def rewrite(build, stage, change):
    path = build / stage / CORNER / f"{EBUFN}.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def test_three_state_cell_from_its_results(ebufn_build):
    model = liberty.cell_model(EBUFN, CORNER, ebufn_build)
    z = model.pins[2]
    assert (z.name, z.three_state, z.max_capacitance) == ("Z", "(TE_B)", 0.15)
    # Z's capacitance with its driver off is stated in a comment, not written on the pin
    assert z.capacitance is z.rise_capacitance is z.fall_capacitance is None
    assert [(t.related_pin, t.kind, t.sense, t.when, list(t.tables)) for t in z.timing] == [
        # an arc's only side state is written as its when too
        ("A", "combinational", "negative_unate", "!TE_B",
         ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]),
        ("TE_B", "three_state_enable", "negative_unate", "!A", ["cell_fall", "fall_transition"]),
        ("TE_B", "three_state_enable", "negative_unate", "A", ["cell_rise", "rise_transition"]),
        ("TE_B", "three_state_disable", "negative_unate", "!A", ["cell_rise", "rise_transition"]),
        ("TE_B", "three_state_disable", "negative_unate", "A", ["cell_fall", "fall_transition"])]
    assert z.timing[3].tables["rise_transition"] is liberty.DISABLE_TRANSITION
    assert model.comments[0] == COMMENT and len(model.comments) == 2
    assert model.comments[1].startswith("Z with its driver off holds 5.2 fF (pin capacitance")
    text = liberty.library_text(CORNER, THRESHOLDS, [model])
    z_lines = liberty.block(text, r'pin \("Z"\)').split("timing")[0].splitlines()
    assert not [line for line in z_lines if re.match(r"\s*(rise_|fall_)?capacitance :", line)]
    assert "      max_capacitance : 0.15;" in z_lines


def disable_transitions(text, cell):
    """{(when, table): (template, values)} of the transitions of a cell's disable groups."""
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[:body.index("\n    cell (", 1)] if "\n    cell (" in body[1:] else body
    found = {}
    for group in re.split(r"\btiming \(\)", body)[1:]:
        if '"three_state_disable"' not in group:
            continue
        when = re.search(r'when : "([^"]*)"', group)
        for name, template, values in re.findall(
                r'(rise_transition|fall_transition) \("?(\w+)"?\) \{\s*values\s*\("([^"]*)"\)', group):
            found[(when.group(1) if when else None, name)] = (template, float(values))
    return found


def test_disable_transitions_are_the_kit_s_scalar_zero_and_stated_as_a_convention():
    # the kit's own library writes a scalar zero in each disable group of ebufn_2
    kit_text = kit.liberty(CORNER).read_text()
    assert set(disable_transitions(kit_text, EBUFN).values()) == {("scalar", 0.0)}
    ours = disable_transitions(liberty.library_text(CORNER, kit.thresholds(CORNER),
                                                    [_three_state_model()]), EBUFN)
    assert ours == {("!A", "rise_transition"): ("scalar", 0.0), ("A", "fall_transition"): ("scalar", 0.0)}
    assert "a scalar zero, Liberty's convention" in COMMENT and "not a measurement" in COMMENT
    # the method says so beside the pull
    method = (Path(__file__).parents[1] / "doc" / "method.rst").read_text()
    paragraph = next(p for p in method.split("\n\n") if "scalar zero" in p and "format convention" in p)
    assert "not a measurement" in paragraph and "500 kohm" in paragraph


def test_three_state_output_without_its_capacitance_fails(ebufn_build):
    rewrite(ebufn_build, "pincap", lambda r: r["pins"].pop("Z"))
    with pytest.raises(liberty.LibertyError, match="no pin capacitance for Z"):
        liberty.cell_model(EBUFN, CORNER, ebufn_build)
    rewrite(ebufn_build, "pincap", lambda r: r["pins"].update(Z={"liberty": "5 fF"}))
    with pytest.raises(liberty.LibertyError, match="pin capacitance of Z is '5 fF'"):
        liberty.cell_model(EBUFN, CORNER, ebufn_build)


def test_an_enable_group_past_the_gate_is_left_out_with_a_comment(ebufn_build):
    def miss(record):
        record["arcs"][2]["grid_starts"]["rise_transition"].update(model=0.5 + 0.02501,
                                                                   start="history")
    rewrite(ebufn_build, "nldm", miss)
    model = liberty.cell_model(EBUFN, CORNER, ebufn_build)
    z = model.pins[2]
    assert [(t.kind, t.when) for t in z.timing] == [
        ("combinational", "!TE_B"), ("three_state_enable", "!A"), ("three_state_disable", "!A"),
        ("three_state_disable", "A")]
    assert z.max_capacitance == 0.15
    assert model.comments[2] == (
        "three_state_enable of Z from TE_B when A is left out: no single table holds within the "
        "gate against both the enable run after a short disable and the run from the settled "
        f"disabled state ({EBUFN} TE_B to Z three_state_enable (A) rise_transition at a grid point: "
        "+25.010 ps against direct 0.5 ns from the history start at slew 0.1 ns, load 0.01 pF)")
    # just inside the gate it is written
    rewrite(ebufn_build, "nldm", lambda r: r["arcs"][2]["grid_starts"]["rise_transition"].update(
        model=0.5 + 0.02499))
    assert len(liberty.cell_model(EBUFN, CORNER, ebufn_build).pins[2].timing) == 5


def test_three_state_output_without_its_disable_arcs_fails(ebufn_build):
    rewrite(ebufn_build, "nldm", lambda r: r.update(arcs=r["arcs"][:3]))
    with pytest.raises(liberty.LibertyError, match="three-state output Z has no three_state_disable arc"):
        liberty.cell_model(EBUFN, CORNER, ebufn_build)


def test_disable_arcs_that_disagree_on_their_pull_fail(ebufn_build):
    rewrite(ebufn_build, "nldm", lambda r: r["arcs"][4].update(pull_ohms=200e3))
    with pytest.raises(liberty.LibertyError, match="do not state one pull and one departure share"):
        liberty.cell_model(EBUFN, CORNER, ebufn_build)
    rewrite(ebufn_build, "nldm", lambda r: [a.pop("pull_ohms") for a in r["arcs"][3:]])
    with pytest.raises(liberty.LibertyError, match="give pull_ohms None"):
        liberty.cell_model(EBUFN, CORNER, ebufn_build)


def test_disable_arc_holding_a_transition_fails(ebufn_build):
    rewrite(ebufn_build, "nldm", lambda r: r["arcs"][3].update(
        tables=["cell_rise", "rise_transition"], rise_transition=r["arcs"][3]["cell_rise"]))
    with pytest.raises(liberty.LibertyError, match="holds rise_transition; a disable arc holds only"):
        liberty.cell_model(EBUFN, CORNER, ebufn_build)


def test_cell_names_of_the_merged_library(tmp_path):
    path = liberty.merged_path(CORNER, tmp_path)
    with pytest.raises(liberty.LibertyError, match="no written library at"):
        liberty.cell_names(CORNER, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('library ("x") {\n  cell ("b_cell") {\n  }\n  cell (a_cell) {\n  }\n}\n')
    assert liberty.cell_names(CORNER, tmp_path) == ["b_cell", "a_cell"]
    path.write_text('library ("x") {\n}\n')
    with pytest.raises(liberty.LibertyError, match="holds no cell"):
        liberty.cell_names(CORNER, tmp_path)
