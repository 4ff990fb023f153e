"""The comparison report: a hand-worked case, the pin capacitance gate at its bound, the worst
arc, and the inputs that are missing or garbled."""

import json
import shutil
import sys
from pathlib import Path

import pytest
from conftest import place

from flintcv import cli, compare, liberty, nldm, pincap

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
CORNER = "tt_025C_1v80"
INV, NOR = "case__inv", "case__nor"
FF = 1e-15
PNG = b"\x89PNG\r\n\x1a\n"
KIT_LIB = f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{CORNER}.lib"


def write_pincap(build, cell, pins, corner=CORNER):
    """A pin capacitance result with one side state a pin; the stored kit column is not read."""
    rows = {pin: {"liberty": c, "capacitance": c, "rise_capacitance": c, "fall_capacitance": c,
                  "states": [{"pin": pin, "state": "", "direct": c, "predicted": c,
                              "kit": {"capacitance": 1 * FF}}]}
            for pin, c in pins.items()}
    path = pincap.result_path(cell, corner, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "pins": rows, "misses": []}))


def write_nldm(build, cell, arcs, corner=CORNER):
    """An NLDM result of (pin, output, when, {table: (direct, model)}) arcs, in ns; a table not
    given has no error."""
    records = []
    for pin, output, when, given in arcs:
        unseen = {}
        for table in nldm.TABLES:
            direct, model = given.get(table, (0.1, 0.1))
            unseen[table] = {"slew": 0.05, "load": 0.002, "direct": direct, "model": model}
        records.append({"pin": pin, "output": output, "when": when, "unseen": unseen})
    path = nldm.result_path(cell, corner, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "arcs": records}))


def write_library(build, cells, corner=CORNER):
    """A merged library that holds the cells, as the liberty stage leaves it."""
    path = liberty.merged_path(corner, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'library ("flint_cv__{corner}") {{\n'
                    + "".join(f'  cell ("{cell}") {{\n  }}\n' for cell in cells) + "}\n")


@pytest.fixture
def build(tmp_path, fake_kit):
    """The hand-worked case: signoff's outputs, our results and the kit's tt Liberty."""
    folder = tmp_path / "build"
    signoff = folder / "signoff" / "flint-cv"
    (signoff / "models").mkdir(parents=True)
    shutil.copy(CASES / "compare_reference.csv", signoff / "models" / f"reference.{CORNER}.csv")
    shutil.copy(CASES / "compare_report.json", signoff / "report.json")
    place(fake_kit, KIT_LIB, (CASES / "compare_kit.lib").read_text())
    write_pincap(folder, INV, {"A": 4.4 * FF})
    write_pincap(folder, NOR, {"A": 1.7 * FF, "B": 2.0 * FF})
    write_nldm(folder, INV, [("A", "Y", "", {"cell_rise": (0.100, 0.102),
                                             "cell_fall": (0.100, 0.097),
                                             "rise_transition": (0.050, 0.0505)})])
    write_nldm(folder, NOR, [("A", "Y", "!B", {t: (0.2, 0.202) for t in nldm.TABLES}),
                             ("B", "Y", "!A", {"rise_transition": (0.05, 0.052)})])
    write_library(folder, [INV, NOR])
    return folder


def run(build, *extra):
    return cli.main(["compare", INV, NOR, "--build", str(build), *extra])


def report(build, corner=CORNER):
    return (build / "reports" / f"compare_{corner}.md").read_text()


def error_line(capsys, build, *extra):
    assert run(build, *extra) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("flint-cv compare: "), lines
    assert not (build / "reports" / f"compare_{CORNER}.md").exists()
    return lines[0]


# hand-worked case

def test_hand_worked_errors_and_medians(build, monkeypatch):
    # the report names the command from sys.argv, as the other stages do
    monkeypatch.setattr(sys, "argv", ["flint-cv", "compare", INV, NOR, "--build", str(build)])
    # delay: 11/10, 19/20 and 51/50 give +10%, -5% and +2%, median 5%; slew: 30/25 and 24/25
    # give +20% and -4%, median 12%; all five: 2, 4, 5, 10 and 20%, median 5%; pins: 4.4/4.0,
    # 1.7/2.0 and 2.0/2.5 give +10%, -15% and -20%, median 15%
    assert run(build) == 0
    text = report(build)
    assert "| delay | 3 | 5.00% | - |" in text
    assert "| slew | 2 | 12.00% | - |" in text
    assert "| delay and slew | 5 | 5.00% | 5.00% (kit_median_error_tt_025C_1v80_plain_pct) |" in text
    assert "| pin capacitance | 3 pins | 15.00% | - |" in text
    assert "| case__inv | A | 4.400 | 4.000 | 4.200 | 3.800 | +10.00% |" in text
    assert "| case__nor | B | 2.000 | 2.500 | 2.600 | 2.400 | -20.00% |" in text
    assert "against a bound of 25%, so the gate is met" in text
    assert "compared with the kit's shipped tt_025C_1v80 Liberty, as the specification states" in text

    # worst arcs: -3% beats +2% and +1% on inv; +4% on nor; signoff's 190 ps against the
    # greatest of 180 and 200 ps is -5%, and against the least +5.56%
    assert "| case__inv | A to Y (no side inputs) cell_fall | -3.00% | 97.00 | 100.00 |" in text
    assert "| case__nor | B to Y (!A) rise_transition | +4.00% | 52.00 | 50.00 |" in text
    assert "| case__inv slew A-Y rise, between | +2.00% |" in text
    assert "| case__nor delay A-Y rise, between | -5.00% |" in text
    assert "| case__nor delay A-Y rise, between | 190.00 | 180.00 to 200.00 | +5.56% | -5.00% |" in text

    command = f"flint-cv compare {INV} {NOR} --build {build}"
    assert f"Made by `{command}` at commit " in text
    for name in ("kit_tables", "pincap", "unseen"):
        path = build / "reports" / f"compare_{CORNER}_{name}.png"
        assert path.read_bytes()[:8] == PNG
        assert f"compare_{CORNER}_{name}.png" in text


def test_figures_name_the_command_and_commit(build):
    comparison = compare.gather([INV, NOR], CORNER, build)
    for _, draw in compare.FIGURES:
        figure = draw(comparison, "flint-cv compare at commit abc1234")
        assert "flint-cv compare at commit abc1234" in [t.get_text() for t in figure.texts]


def test_report_folder_apart_from_the_figures(build, tmp_path):
    assert run(build, "--reports", str(tmp_path / "out")) == 0
    assert (tmp_path / "out" / f"compare_{CORNER}.md").exists()
    assert not (build / "reports" / f"compare_{CORNER}.md").exists()
    assert (build / "reports" / f"compare_{CORNER}_unseen.png").exists()


# pin capacitance gate

def summaries(errors):
    """One summary a pin, each pin's kit value 1 fF and ours off it by the error given."""
    return [{"cell": f"case__{i}", "pins": {"A": {"capacitance": (1 + e) * FF,
                                                 "states": [{"kit": {"capacitance": 1 * FF}}]}}}
            for i, e in enumerate(errors)]


@pytest.mark.parametrize("middle, missed", [(-0.2501, True), (0.2501, True), (-0.2499, False),
                                            (0.2499, False)])
def test_pincap_median_at_the_bound(middle, missed):
    assert pincap.KIT_MEDIAN_BOUND == pytest.approx(0.25)
    median, pairs, problems = compare.pincap_gate(summaries([0.1, middle, -0.4]))
    assert median == pytest.approx(abs(middle))
    assert len(pairs) == 3
    if missed:
        assert problems == [f"pin capacitance median {abs(middle):.2%} from the kit's {CORNER} "
                            "Liberty over 3 pins, bound 25%"]
    else:
        assert problems == []


def test_a_median_past_the_bound_fails_the_command_with_the_report_written(build, capsys):
    write_pincap(build, NOR, {"A": 1.2 * FF, "B": 1.5 * FF})
    assert run(build) == 1
    # +10%, -40% and -40%, median 40%
    assert "pin capacitance median 40.00% from the kit's" in capsys.readouterr().out
    assert "is 40.00% over 3 pins, against a bound of 25%, so the gate is missed" in report(build)


def test_every_corner_is_held_against_the_tt_liberty(build, fake_kit):
    # an ss Liberty of other values is there, and is not read
    place(fake_kit, KIT_LIB.replace(CORNER, "ss_100C_1v60"),
          (CASES / "compare_kit.lib").read_text().replace("0.0040000000", "0.0080000000"))
    ss = "ss_100C_1v60"
    signoff = build / "signoff" / "flint-cv"
    shutil.copy(signoff / "models" / f"reference.{CORNER}.csv", signoff / "models" / f"reference.{ss}.csv")
    data = json.loads((signoff / "report.json").read_text())
    for item in list(data["checks"]["arcs"]["items"]):
        data["checks"]["arcs"]["items"].append({**item, "name": item["name"].replace(CORNER, ss)})
    (signoff / "report.json").write_text(json.dumps(data))
    for cell in (INV, NOR):
        for stage in ("pincap", "nldm"):
            source = build / stage / CORNER / f"{cell}.json"
            (build / stage / ss).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, build / stage / ss / f"{cell}.json")
    write_library(build, [INV, NOR], ss)
    assert run(build, "--corners", CORNER, ss) == 0
    assert "| case__inv | A | 4.400 | 4.000 | 4.200 | 3.800 | +10.00% |" in report(build, ss)
    assert f"signoff's report gives no kit median at {ss}." in report(build, ss)


# worst arc

def record(table, error):
    return compare.Unseen(INV, "A", "Y", "", table, 0.05, 0.002, 0.1, 0.1 * (1 + error))


def test_worst_arc_is_the_largest_magnitude_in_either_order():
    small, large = record("cell_rise", +0.02), record("cell_fall", -0.03)
    assert compare.worst_arc([small, large]) is large
    assert compare.worst_arc([large, small]) is large


def test_worst_arc_of_unequal_positive_errors_in_both_orders():
    low, high = record("cell_rise", 0.01), record("rise_transition", 0.04)
    assert compare.worst_arc([low, high]) is high
    assert compare.worst_arc([high, low]) is high


def test_worst_arc_needs_a_record():
    with pytest.raises(compare.CompareError, match="no unseen-point records"):
        compare.worst_arc([])


# missing and garbled inputs

def test_missing_reference_table(build, capsys):
    path = build / "signoff" / "flint-cv" / "models" / f"reference.{CORNER}.csv"
    path.unlink()
    assert f"signoff's reference table not found: {path}" in error_line(capsys, build)


@pytest.mark.parametrize("row, says", [
    ("case__inv,A-Y,combinational,cell_rise,0 0,11", "does not have the header's 7 fields"),
    ("case__inv,A-Y,combinational,cell_rise,0 0,11,10,9", "does not have the header's 7 fields"),
    ("case__inv,A-Y,combinational,cell_rise,0 0,11,ten", "is not a number"),
    ("case__inv,A-Y,combinational,cell_rise,0 0,11,0", "kit_ps is zero"),
    ("case__inv,A-Y,combinational,rise_power,0 0,11,10", "table 'rise_power' is not one of"),
])
def test_garbled_reference_row(build, capsys, row, says):
    path = build / "signoff" / "flint-cv" / "models" / f"reference.{CORNER}.csv"
    lines = path.read_text().splitlines()
    lines.insert(2, row)
    path.write_text("\n".join(lines) + "\n")
    line = error_line(capsys, build)
    assert f"{path} line 3: " in line and says in line


def test_reference_without_a_column_or_a_cell(build, capsys):
    path = build / "signoff" / "flint-cv" / "models" / f"reference.{CORNER}.csv"
    text = path.read_text()
    path.write_text(text.replace("kit_ps", "kit"))
    assert "no column kit_ps in the header" in error_line(capsys, build)
    path.write_text("\n".join(line for line in text.splitlines() if NOR not in line) + "\n")
    assert f"no rows of {NOR}" in error_line(capsys, build)


def test_report_without_the_arcs_section(build, capsys):
    path = build / "signoff" / "flint-cv" / "report.json"
    data = json.loads(path.read_text())
    del data["checks"]["arcs"]
    path.write_text(json.dumps(data))
    assert "has no arcs section with items (checks.arcs.items)" in error_line(capsys, build)


@pytest.mark.parametrize("change, says", [
    (lambda item: item.update(ngspice_ps=[]), "not a list of figures"),
    (lambda item: item.update(ngspice_ps=["fast"]), "'fast' is not a finite number"),
    (lambda item: item.pop("table_ps"), "table_ps of 'case__inv/tt_025C_1v80/delay/A-Y/fall': None"),
    (lambda item: item.update(name="case__inv/tt_025C_1v80/delay/A-Y"), "is not CELL/CORNER/"),
])
def test_garbled_arcs_item(build, capsys, change, says):
    path = build / "signoff" / "flint-cv" / "report.json"
    data = json.loads(path.read_text())
    change(data["checks"]["arcs"]["items"][1])
    path.write_text(json.dumps(data))
    assert says in error_line(capsys, build)


def test_unreadable_report(build, capsys):
    (build / "signoff" / "flint-cv" / "report.json").write_text('{"checks": ')
    assert "not readable JSON" in error_line(capsys, build)


def test_empty_pin_capacitance_result(build, capsys):
    path = pincap.result_path(NOR, CORNER, build)
    path.write_text(json.dumps({"cell": NOR, "corner": CORNER, "pins": {}, "misses": []}))
    assert f"{path}: no pins, so {NOR} has no pin capacitance figures" in error_line(capsys, build)
    path.write_text(json.dumps({"cell": NOR, "corner": CORNER, "failed": "PinCapError: no band"}))
    assert f"{NOR}: the pincap run at {CORNER} failed" in error_line(capsys, build)
    path.unlink()
    assert (f"pin capacitance results not found: {path}; run `flint-cv pincap {NOR} --corner "
            f"{CORNER}` first") in error_line(capsys, build)


def test_a_cell_with_no_unseen_figures(build, capsys):
    path = nldm.result_path(INV, CORNER, build)
    path.write_text(json.dumps({"cell": INV, "corner": CORNER, "arcs": []}))
    assert f"no NLDM arcs, so {INV} has no unseen-point figures" in error_line(capsys, build)
    write_nldm(build, INV, [("A", "Y", "", {"cell_rise": (0.0, 0.1)})])
    assert "the direct value is zero" in error_line(capsys, build)


def test_a_cell_with_no_signoff_items(build, capsys):
    path = build / "signoff" / "flint-cv" / "report.json"
    data = json.loads(path.read_text())
    data["checks"]["arcs"]["items"] = [i for i in data["checks"]["arcs"]["items"]
                                       if not i["name"].startswith(f"{NOR}/")]
    path.write_text(json.dumps(data))
    assert f"no arcs item with table_ps and ngspice_ps of {NOR} at {CORNER}" in error_line(capsys, build)


def test_a_missing_corner_writes_no_report_of_any_corner(build, capsys):
    write_library(build, [INV, NOR], "ss_100C_1v60")
    line = error_line(capsys, build, "--corners", CORNER, "ss_100C_1v60")
    assert "reference.ss_100C_1v60.csv" in line
    assert not (build / "reports").exists()


def test_a_pin_missing_from_the_kit_liberty(build, capsys):
    write_pincap(build, NOR, {"A": 1.7 * FF, "C": 2.0 * FF})
    assert f"cell {NOR} has no pin C" in error_line(capsys, build)


# readers

def test_kit_liberty_gives_an_output_no_rise_or_fall(tmp_path):
    kit_liberty = compare.KitLiberty(path=CASES / "compare_kit.lib")
    assert kit_liberty.pin("case__ebuf", "Z") == {"capacitance": pytest.approx(3 * FF),
                                                  "rise_capacitance": None, "fall_capacitance": None}
    assert kit_liberty.pin(INV, "A")["rise_capacitance"] == pytest.approx(4.2 * FF)
    with pytest.raises(compare.CompareError, match="has no capacitance"):
        kit_liberty.pin(INV, "Y")
    with pytest.raises(compare.CompareError, match="no cell nokit__inv"):
        kit_liberty.pin("nokit__inv", "A")


def test_signoff_report_of_a_ci_run():
    # cut from signoff's report.json of the CI sample at commit cc26fbf
    path = FIXTURES / "signoff_report_tt_025C_1v80.json"
    report_data = compare.read_signoff_report(path)
    cells = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor3_1"]
    items = compare.arc_items(report_data, CORNER, cells)
    assert [(compare._short(i.cell), i.pin, i.output, i.table, i.between) for i in items] == [
        ("inv_2", "A", "Y", "cell_fall", False),
        ("inv_2", "A", "Y", "rise_transition", True),
        ("nor3_1", "A", "Y", "cell_rise", True),
        ("nor3_1", "A", "Y", "rise_transition", True)]
    spread = items[2]
    assert spread.spread and spread.direct == max(spread.ngspice_ps)
    assert spread.error == pytest.approx(spread.table_ps / spread.ngspice_ps[1] - 1)
    figures = compare.signoff_figures(report_data, CORNER)
    assert list(figures) == [f"kit_median_error_{CORNER}_plain_pct"]
    assert compare.signoff_figures(report_data, "ss_100C_1v60") == {}


# cells left out of the written library

def test_a_left_out_cell_is_named_and_not_compared(build, capsys):
    write_library(build, [INV])
    # its results and signoff's rows are gone with it in a real run; here they stay and are not read
    (build / "nldm" / CORNER / f"{NOR}.json").write_text("garbled")
    assert run(build) == 0
    text = report(build)
    short = compare._short(NOR)
    assert f"Left out of the written library at {CORNER}, and so not compared here: {short}." in text
    assert f"| {short} |" not in text


def test_no_written_library_or_none_of_the_cells_in_it_fails(build, capsys):
    liberty.merged_path(CORNER, build).unlink()
    assert run(build) == 2
    assert "no written library at tt_025C_1v80" in capsys.readouterr().err
    write_library(build, ["case__other"])
    assert run(build) == 2
    assert "none of the cells is in the written library" in capsys.readouterr().err


def test_a_three_state_group_gives_only_its_own_tables(build):
    path = nldm.result_path(INV, CORNER, build)
    data = json.loads(path.read_text())
    unseen = {"slew": 0.05, "load": 0.002, "direct": 0.1, "model": 0.103}
    data["arcs"].append({"pin": "A", "output": "Y", "when": "B", "kind": "three_state_enable",
                         "tables": ["cell_rise", "rise_transition"],
                         "unseen": {"cell_rise": unseen, "rise_transition": unseen}})
    path.write_text(json.dumps(data))
    found = [r for r in compare.unseen_records(INV, CORNER, build) if r.kind != "combinational"]
    assert [r.table for r in found] == ["cell_rise", "rise_transition"]
    assert found[0].arc == "A to Y three_state_enable (B) cell_rise"
    # an enable group that misses against one of its starts is left out of the Liberty, and so
    # of the comparison
    grid = {"slew": 1.5, "load": 0.0005, "direct": 0.2, "model": 0.2101, "start": "settled"}
    data["arcs"][-1].update(unseen_points=48, starts=["history", "settled"],
                            grid_starts={"cell_rise": grid, "rise_transition": unseen})
    path.write_text(json.dumps(data))
    assert [r for r in compare.unseen_records(INV, CORNER, build) if r.kind != "combinational"] == []
    grid["model"] = 0.2099
    path.write_text(json.dumps(data))
    assert len([r for r in compare.unseen_records(INV, CORNER, build)
                if r.kind != "combinational"]) == 2
    for tables in (["cell_rise", "nokit"], [], "cell_rise"):
        data["arcs"][-1]["tables"] = tables
        path.write_text(json.dumps(data))
        with pytest.raises(compare.CompareError, match="arc 1 is garbled, kind"):
            compare.unseen_records(INV, CORNER, build)
