from pathlib import Path

import pytest

from flintcv import cli, mapping, project

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "lib" / "flint_cv__tt_025C_1v80.lib"
SS = ROOT / "lib" / "flint_cv__ss_100C_1v60.lib"
ROW = "sdf-readback:chain/flint_cv__tt_025C_1v80"


def pending_with(tmp_path, monkeypatch, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key} {reason}\n" for key, reason in rows))
    monkeypatch.setattr(project, "PENDING", path)


@pytest.fixture
def tt_chain(tmp_path):
    (record,) = mapping.map_all([d for d in mapping.DESIGNS if d.name == "chain"], [TT], tmp_path)
    assert record.error is None, record.error
    return record


def test_three_state_ends_of_the_chain(tt_chain):
    assert cli.three_state_ends(tt_chain, "chain") == {
        "arcs": {"u_ebufn_2/TE_B -> u_ebufn_2/Z"}, "endpoints": {"ebufn_2_z"}}


def test_the_chain_fails_read_back_unless_its_row_stands(tt_chain, tmp_path, monkeypatch):
    sdc = mapping.DESIGNS[1].sdc
    entry, problem = cli.place_and_read_back(tt_chain, "chain", sdc, tmp_path, {})
    assert entry["readback"].startswith("fail: the SDF leaves 3 timing arcs unannotated")
    assert ROW in problem
    entry, problem = cli.place_and_read_back(tt_chain, "chain", sdc, tmp_path, {ROW: "tool: x"})
    assert problem is None and entry["readback"] == "pass"
    assert entry["left_out"] == ["ebufn_2_z"] and entry["worst_difference_ps"] <= 1.0


def test_the_designs_stage_with_its_rows(tmp_path, monkeypatch):
    pending_with(tmp_path, monkeypatch, [(ROW, "tool: OpenSTA's SDF writer")])
    build = tmp_path / "build"
    assert cli.stage_designs([TT, SS], build, tmp_path / "reports") == []
    text = (tmp_path / "reports" / "mapping.md").read_text()
    assert "| chain | flint_cv__tt_025C_1v80 |" in text and "| alu4 | flint_cv__ss_100C_1v60 |" in text
    assert f"ebufn_2_z ({ROW}: tool: OpenSTA's SDF writer)" in text
    assert text.count("| pass |") == 4


def test_a_row_that_no_design_needs_is_a_problem(tmp_path, monkeypatch):
    key = "sdf-readback:chain/flint_cv__ss_100C_1v60"
    pending_with(tmp_path, monkeypatch, [(key, "tool: not needed")])
    problems = cli.stage_designs([SS], tmp_path / "build", tmp_path / "reports")
    assert problems == [f"pending row {key} stands, but no endpoint of its design was left out"]


def test_no_library_is_a_problem(tmp_path):
    assert cli.stage_designs([], tmp_path, tmp_path) == [
        "designs: no merged library was written, so no design could be mapped"]


def test_a_user_design_without_constraints_fails_its_read_back(tmp_path, monkeypatch, capsys):
    pending_with(tmp_path, monkeypatch, [])
    design = tmp_path / "two.v"
    design.write_text("module two(input a, b, output y);\n  assign y = ~(a & b);\nendmodule\n")
    with pytest.raises(SystemExit, match="two with flint_cv__tt_025C_1v80: two has no SDC file "
                                         "beside it"):
        cli.main(["--build", str(tmp_path / "build"), "map", "--libs", str(TT), "--design",
                  str(design), "--top", "two", "--reports", str(tmp_path / "reports")])
    # with its constraints it passes
    sdc = tmp_path / "two.sdc"
    sdc.write_text(mapping.DESIGNS[0].sdc.read_text())
    assert cli.main(["--build", str(tmp_path / "build"), "map", "--libs", str(TT), "--design",
                     str(design), "--top", "two", "--sdc", str(sdc), "--reports",
                     str(tmp_path / "reports")]) == 0


def test_the_signoff_configuration_lists_every_cell_of_the_libraries():
    # signoff fails a library that holds a cell its configuration does not list
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "flint-cv.toml").read_text())
    listed = set(config["library"]["cells"])
    for corner in config["corner"]:
        for built in corner["lib"]:
            committed = ROOT / "lib" / Path(built).name
            assert set(mapping.library_cells(committed)) <= listed, committed
