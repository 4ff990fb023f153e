import json

import pytest

from flintcv import gates, provenance


# pending list

def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\npart:paths   not built yet\nflint-cv:arcs:x  too slow\n")
    rows = gates.read_pending(path)
    assert rows == [("part:paths", "not built yet"), ("flint-cv:arcs:x", "too slow")]
    assert gates.accuracy_rows(rows) == [("flint-cv:arcs:x", "too slow")]


@pytest.mark.parametrize("key, accuracy", [
    ("flint-cv:arcs", True),
    ("flint-cv:arcs:sky130_fd_sc_hd__inv_2", True),
    ("flint-cv:reference:tt_025C_1v80", True),
    ("gate:pincap", True),
    ("accuracy:nldm", True),
    ("flint-cv:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present", False),
    ("part:paths", False),
    ("cell:sky130_fd_sc_hd__xor2_1", False),
])
def test_accuracy_keys(key, accuracy):
    assert bool(gates.accuracy_rows([(key, "reason")])) is accuracy


def test_pending_missing_or_garbled(tmp_path):
    with pytest.raises(gates.GateError, match="not found"):
        gates.read_pending(tmp_path / "absent")
    path = tmp_path / "pending"
    path.write_text("part:paths\n")
    with pytest.raises(gates.GateError, match="key and a reason"):
        gates.read_pending(path)


# whole check on written results

CELL = "sky130_fd_sc_hd__inv_2"
OTHER = "sky130_fd_sc_hd__nor3_1"
CORNER = "tt_025C_1v80"


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _results(build, cell, predicted=4.0e-15, unseen_model=0.1, kit=4.2e-15):
    source = build / "netlist" / f"{cell}.spice"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(f"* {cell}\n")
    inputs = provenance.hashes([source])
    pins = {"A": {"liberty": predicted, "capacitance": predicted, "states": [
        {"state": "", "direct": 4.0e-15, "predicted": predicted, "kit": {"capacitance": kit}}]}}
    (build / "pincap" / CORNER / f"{cell}.json").write_text(json.dumps(
        {"cell": cell, "pins": pins, "inputs": inputs}))
    unseen = {t: {"direct": 0.1, "model": 0.1, "slew": 0.01, "load": 0.001} for t in TABLES}
    unseen["cell_rise"]["model"] = unseen_model
    arc = {"pin": "A", "output": "Y", "when": "", "unseen_points": 48, "unseen": unseen,
           "max_capacitance": 0.3, "index_1": [0.005, 1.5], "index_2": [0.0005, 0.3],
           "rise_transition": [[0.01, 0.1], [0.2, 1.5]], "fall_transition": [[0.01, 0.1], [0.2, 0.9]]}
    (build / "nldm" / CORNER / f"{cell}.json").write_text(json.dumps(
        {"cell": cell, "arcs": [arc], "max_capacitance": {"Y": 0.3},
         "thresholds": {"default_max_transition": 1.5}, "inputs": inputs}))


def _build(tmp_path, predicted=4.0e-15, unseen_model=0.1, written=True, pending="", transient=4.0e-15,
           kit=4.2e-15, others=(), transient_cell=CELL):
    """Results of CELL as given, and of each of `others` clean and written."""
    build = tmp_path / "build"
    (build / "pincap" / CORNER).mkdir(parents=True)
    (build / "nldm" / CORNER).mkdir(parents=True)
    (build / "lib").mkdir(parents=True)
    _results(build, CELL, predicted, unseen_model, kit)
    for other in others:
        _results(build, other)
    if transient_cell:
        (build / "pincap" / CORNER / "transient.json").write_text(json.dumps(
            {"cell": transient_cell, "pin": "A", "direct": 4.0e-15, "rising": transient,
             "falling": 4.0e-15}))
    cells = ([CELL] if written else []) + list(others)
    text = "library (x) {\n" + "".join(f'  cell ("{c}") {{\n  }}\n' for c in cells) + "}\n"
    (build / "lib" / f"flint_cv__{CORNER}.lib").write_text(text)
    (tmp_path / "pending").write_text(pending or "part:paths  not built yet\n")
    return build, tmp_path / "pending"


def test_check_clean(tmp_path):
    build, pending = _build(tmp_path)
    assert gates.check([CELL], CORNER, build, pending) == []


def test_check_missed_gate_on_written_cell(tmp_path):
    build, pending = _build(tmp_path, predicted=4.3e-15)
    problems = gates.check([CELL], CORNER, build, pending)
    assert len(problems) == 1 and "pin A" in problems[0]
    build2, pending2 = _build(tmp_path / "b", unseen_model=0.106)
    problems = gates.check([CELL], CORNER, build2, pending2)
    assert len(problems) == 1 and "cell_rise" in problems[0]


def test_check_transient_charge(tmp_path):
    build, pending = _build(tmp_path, transient=8.0e-15)
    problems = gates.check([CELL], CORNER, build, pending)
    assert len(problems) == 1 and "transient charge" in problems[0]


@pytest.mark.parametrize("kit, ok", [(4.0e-15 / 1.2499, True), (4.0e-15 / 1.2501, False),
                                     (4.0e-15 / 0.7501, True), (4.0e-15 / 0.7499, False)])
def test_check_kit_median_just_past_its_bound(tmp_path, kit, ok):
    build, pending = _build(tmp_path, kit=kit)
    problems = gates.check([CELL], CORNER, build, pending)
    assert (problems == []) is ok
    if not ok:
        assert "median" in problems[0]


def test_check_left_out_and_listed(tmp_path):
    row = f"flint-cv:liberty:{CELL}/{CORNER}/present  pin A predicted 7.5% high\n"
    build, pending = _build(tmp_path, predicted=4.3e-15, written=False, pending=row, others=[OTHER])
    assert gates.check([CELL, OTHER], CORNER, build, pending) == []


def test_check_with_no_cell_written_has_nothing_to_judge(tmp_path):
    row = f"flint-cv:liberty:{CELL}/{CORNER}/present  pin A predicted 7.5% high\n"
    build, pending = _build(tmp_path, predicted=4.3e-15, written=False, pending=row)
    problems = gates.check([CELL], CORNER, build, pending)
    assert problems == [f"nothing to judge: no cell was written at {CORNER}, so the pin capacitance "
                        "median against the kit has no pins"]


def test_transient_check_that_did_not_run_fails(tmp_path):
    # a run without inv_2 once skipped the check without a word
    build, pending = _build(tmp_path, others=[OTHER], transient_cell=None)
    for cells in ([CELL, OTHER], [OTHER]):
        problems = gates.check(cells, CORNER, build, pending)
        assert len(problems) == 1 and problems[0].startswith("not run: the transient charge check")


def test_transient_check_on_a_cell_outside_the_run_fails(tmp_path):
    build, pending = _build(tmp_path, others=[OTHER])
    (problem,) = gates.check([OTHER], CORNER, build, pending)
    assert problem.startswith("not run:") and f"ran on {CELL}" in problem
    build, pending = _build(tmp_path / "b", others=[OTHER], transient_cell=OTHER)
    assert gates.check([CELL, OTHER], CORNER, build, pending) == []


def test_check_left_out_unlisted(tmp_path):
    build, pending = _build(tmp_path, predicted=4.3e-15, written=False)
    assert gates.check([CELL], CORNER, build, pending)


def test_check_passing_cell_left_out(tmp_path):
    build, pending = _build(tmp_path, written=False)
    problems = gates.check([CELL], CORNER, build, pending)
    assert problems and "missing from" in problems[0]


def test_check_accuracy_row_fails(tmp_path):
    build, pending = _build(tmp_path, pending="flint-cv:arcs:x  too slow\n")
    problems = gates.check([CELL], CORNER, build, pending)
    assert problems and "waives an accuracy figure" in problems[0]


def test_check_missing_or_garbled_results(tmp_path):
    build, pending = _build(tmp_path)
    (build / "nldm" / CORNER / f"{CELL}.json").write_text("{not json")
    with pytest.raises(gates.GateError, match="not readable"):
        gates.check([CELL], CORNER, build, pending)
    inputs = provenance.hashes([build / "netlist" / f"{CELL}.spice"])
    (build / "nldm" / CORNER / f"{CELL}.json").write_text(json.dumps({"arcs": [{"pin": "A"}],
                                                                      "inputs": inputs}))
    assert any("lacks its pin" in p for p in gates.check([CELL], CORNER, build, pending))
    (build / "pincap" / CORNER / f"{CELL}.json").write_text(json.dumps({"pins": {"A": {}}}))
    with pytest.raises(gates.GateError, match="garbled"):
        gates.check([CELL], CORNER, build, pending)
    (build / "lib" / f"flint_cv__{CORNER}.lib").unlink()
    with pytest.raises(gates.GateError, match="not written"):
        gates.check([CELL], CORNER, build, pending)


def test_check_stale_results(tmp_path):
    build, pending = _build(tmp_path)
    (build / "netlist" / f"{CELL}.spice").write_text(f"* {CELL} changed\n")
    problems = gates.check([CELL], CORNER, build, pending)
    assert [p.split(" result")[0] for p in problems] == [f"{CELL}: the pin capacitance",
                                                         f"{CELL}: the NLDM"]
    assert all("changed" in p for p in problems)
    record = json.loads((build / "nldm" / CORNER / f"{CELL}.json").read_text())
    del record["inputs"]
    (build / "nldm" / CORNER / f"{CELL}.json").write_text(json.dumps(record))
    assert "no input hashes recorded" in gates.check([CELL], CORNER, build, pending)[1]
