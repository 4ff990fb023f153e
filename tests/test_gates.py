import json

import pytest

from flintcv import charge, gates, liberty, project, provenance


# pending list

def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\npart:paths   not built yet\nflint-cv:arcs:x  too slow\n")
    rows = project.read_pending(path)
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
    with pytest.raises(project.ProjectError, match="not found"):
        project.read_pending(tmp_path / "absent")
    path = tmp_path / "pending"
    path.write_text("part:paths\n")
    with pytest.raises(project.ProjectError, match="key and a reason"):
        project.read_pending(path)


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


def _charge(build, cell, written, rising, falling=None):
    """The cell's own Liberty file with pin A at `written`, and a charge record of its check."""
    lib = liberty.cell_path(cell, CORNER, build)
    lib.parent.mkdir(parents=True, exist_ok=True)
    value = written * 1e12
    lib.write_text(f'library (x) {{\n capacitive_load_unit (1, "pf");\n cell ("{cell}") {{\n'
                   f'  pin ("A") {{\n   capacitance : {value};\n   rise_capacitance : {value};\n'
                   f'   fall_capacitance : {value};\n  }}\n }}\n}}\n')
    row = {"state": "", "side_state": {}, "direct": 4.0e-15, "rise_capacitance": written,
           "fall_capacitance": written, "rising": rising,
           "falling": written if falling is None else falling, "points": 5200}
    provenance.write_record(charge.record_path(cell, CORNER, build), {
        "cell": cell, "corner": CORNER, "pins": {"A": row}, "misses": [],
        "inputs": provenance.hashes([build / "netlist" / f"{cell}.spice"]),
        "liberty": {"path": str(lib), "sha256": provenance.sha256(lib)}})


def _build(tmp_path, predicted=4.0e-15, unseen_model=0.1, written=True, pending="", transient=None,
           kit=4.2e-15, others=(), checked=None):
    """Results of CELL as given, and of each of `others` clean and written. The cells in
    `checked` (default: all) have a charge record; CELL's rising edge gives `transient`."""
    build = tmp_path / "build"
    (build / "pincap" / CORNER).mkdir(parents=True)
    (build / "nldm" / CORNER).mkdir(parents=True)
    (build / "lib").mkdir(parents=True)
    _results(build, CELL, predicted, unseen_model, kit)
    for other in others:
        _results(build, other)
    for cell in [CELL, *others] if checked is None else checked:
        written_value = predicted if cell == CELL else 4.0e-15
        rising = transient if cell == CELL and transient is not None else written_value
        _charge(build, cell, written_value, rising)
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


def test_transient_check_that_did_not_run_fails_its_own_cell(tmp_path):
    # a run without inv_2 once skipped the check without a word
    build, pending = _build(tmp_path, others=[OTHER], checked=[OTHER])
    (problem,) = gates.check([CELL, OTHER], CORNER, build, pending)
    assert problem.startswith(f"{CELL}: the transient charge check has not run")
    assert gates.check([OTHER], CORNER, build, pending) == []


def test_each_cell_is_judged_on_its_own_record(tmp_path):
    # the record of one cell says nothing about another, whatever the order
    build, pending = _build(tmp_path, others=[OTHER], transient=4.0e-15 * 1.05)
    for cells in ([CELL, OTHER], [OTHER, CELL]):
        good, left_out = gates.sort(cells, CORNER, build)
        assert good == [OTHER] and list(left_out) == [CELL]
    assert gates.judge(OTHER, CORNER, build) == []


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


# left-out cells and their rows

OUTSIDE = "sky130_fd_sc_hd__a2bb2o_1"


def _config(tmp_path, cells):
    path = tmp_path / "flint-cv.toml"
    path.write_text("[library]\ncells = [" + ", ".join(f'"{c}"' for c in cells) + "]\n")
    return path


def test_pending_key_follows_the_signoff_configuration(tmp_path):
    config = _config(tmp_path, [CELL])
    assert gates.pending_key(CELL, CORNER, config) == f"flint-cv:liberty:{CELL}/{CORNER}/present"
    assert gates.pending_key(OUTSIDE, CORNER, config) == f"left-out:{OUTSIDE}/{CORNER}"
    # the project's own configuration judges the CI sample's cells
    assert gates.pending_key(CELL, CORNER).startswith("flint-cv:liberty:")
    assert gates.pending_key(OUTSIDE, CORNER).startswith("left-out:")


def test_pending_key_without_a_readable_configuration_fails(tmp_path):
    with pytest.raises(gates.GateError, match="not found"):
        gates.pending_key(CELL, CORNER, tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = 3\n")
    with pytest.raises(gates.GateError, match="no readable"):
        gates.pending_key(CELL, CORNER, garbled)
    garbled.write_text("[library]\nnetlist = 'x'\n")
    with pytest.raises(gates.GateError, match="no readable"):
        gates.pending_key(CELL, CORNER, garbled)


def _fail(build, cell, stage, text):
    folder = "pincap" if stage == "pincap" else "nldm"
    (build / folder / CORNER / f"{cell}.json").write_text(json.dumps(
        {"cell": cell, "corner": CORNER, "failed": text}))


def test_failed_run_is_left_out_and_needs_its_own_row(tmp_path):
    figure = "pin B1 at !A1_N&A2_N&B2: the three frequencies disagree by 1.003% (limit 1%)"
    build, pending = _build(tmp_path, written=False, others=[OTHER])
    config = _config(tmp_path, [OTHER])
    _fail(build, CELL, "pincap", figure)
    problems = gates.check([CELL, OTHER], CORNER, build, pending, config)
    assert len(problems) == 1
    assert f"left-out:{CELL}/{CORNER}" in problems[0] and "1.003%" in problems[0]
    pending.write_text(f"left-out:{CELL}/{CORNER}  {figure}\n")
    assert gates.check([CELL, OTHER], CORNER, build, pending, config) == []
    # signoff's key does not stand for a cell that signoff does not judge
    pending.write_text(f"flint-cv:liberty:{CELL}/{CORNER}/present  {figure}\n")
    assert len(gates.check([CELL, OTHER], CORNER, build, pending, config)) == 1


def test_failed_nldm_run_is_a_miss_of_a_written_cell(tmp_path):
    build, pending = _build(tmp_path)
    _fail(build, CELL, "nldm", "arc A to Y: NldmError: meas tpd printed no value")
    (problem,) = gates.check([CELL], CORNER, build, pending)
    assert problem == f"{CELL}: the NLDM run failed: arc A to Y: NldmError: meas tpd printed no value"


def test_row_with_nothing_under_it_must_go(tmp_path):
    row = f"flint-cv:liberty:{CELL}/{CORNER}/present  pin A predicted 7.5% high\n"
    build, pending = _build(tmp_path, pending=row)
    (problem,) = gates.check([CELL], CORNER, build, pending, sample={(CELL, CORNER)})
    assert "nothing stands under the pending row" in problem
    # a cell that the CI sample does not write at the corner keeps its row in a wider run
    assert gates.check([CELL], CORNER, build, pending, sample={(CELL, "ss_100C_1v60")}) == []


def test_the_ci_sample_writes_nine_cells_at_tt_and_a_nand_and_buffer_at_ss_and_ff():
    found = gates.sample_libraries()
    nine = ("inv_2", "nor3_1", "a21oi_2", "mux2i_1", "xor2_1", "ebufn_2", "nand2_1", "nor2_1",
            "buf_2")
    assert found == ({(f"sky130_fd_sc_hd__{c}", "tt_025C_1v80") for c in nine}
                     | {(f"sky130_fd_sc_hd__{c}", corner) for c in ("inv_2", "nand2_1", "buf_2")
                        for corner in ("ss_100C_1v60", "ff_n40C_1v95")})


def test_failed_transient_check_is_a_problem_of_its_cell(tmp_path):
    build, pending = _build(tmp_path, others=[OTHER])
    charge.write_failure(CELL, CORNER, "ChargeError: time axis has no point at 1e-06 s", build)
    (problem,) = gates.check([CELL, OTHER], CORNER, build, pending)
    assert problem == (f"{CELL}: the transient charge check failed: ChargeError: time axis has no "
                       "point at 1e-06 s")


@pytest.mark.parametrize("order", [(CELL, OTHER), (OTHER, CELL)])
def test_sort_keeps_the_order_and_names_each_miss(tmp_path, order):
    build, pending = _build(tmp_path, predicted=4.3e-15, others=[OTHER])
    good, left_out = gates.sort(list(order), CORNER, build)
    assert good == [OTHER]
    assert list(left_out) == [CELL] and "pin A" in left_out[CELL][0]


def test_missing_result_names_the_stage_to_run(tmp_path):
    build, pending = _build(tmp_path)
    (build / "pincap" / CORNER / f"{CELL}.json").unlink()
    with pytest.raises(gates.GateError, match=rf"run `flint-cv pincap {CELL} --corner {CORNER}` first"):
        gates.sort([CELL], CORNER, build)


def test_pending_list_is_found_from_the_project_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    rows = project.read_pending()
    assert project.PENDING.is_absolute() and project.PENDING.parent.name == "signoff"
    assert any(key.startswith("part:") for key, _ in rows)


def test_transient_miss_leaves_its_cell_out(tmp_path):
    build, pending = _build(tmp_path, transient=4.0e-15 * 0.942, written=False, others=[OTHER])
    good, left_out = gates.sort([CELL, OTHER], CORNER, build)
    assert good == [OTHER]
    assert left_out[CELL] == [f"the transient charge check on {CELL} A missed: rising at no side "
                              "inputs gives 3.7680 fF by charge against rise_capacitance 4.0000 fF "
                              "in the written Liberty (-5.80%, bound 2%)"]
    problems = gates.check([CELL, OTHER], CORNER, build, pending)
    assert len(problems) == 1 and "has no row" in problems[0]
    pending.write_text(f"flint-cv:liberty:{CELL}/{CORNER}/present  A rising -5.8% by charge\n")
    assert gates.check([CELL, OTHER], CORNER, build, pending) == []
    # the other cell never carries the miss
    assert gates.judge(OTHER, CORNER, build) == []


def test_garbled_transient_record_fails_its_cell(tmp_path):
    build, pending = _build(tmp_path)
    path = charge.record_path(CELL, CORNER, build)
    record = json.loads(path.read_text())
    record["pins"]["A"]["rising"] = "x"
    for text in (json.dumps(record), "[1, 2]"):
        path.write_text(text)
        (problem,) = gates.check([CELL], CORNER, build, pending)
        assert problem.startswith(f"{CELL}: the transient charge record") and "garbled" in problem


def test_charge_gate_waits_for_the_other_gates(tmp_path):
    # a cell that misses pin capacitance is left out for that, with no charge line beside it
    build, pending = _build(tmp_path, predicted=4.3e-15, checked=[])
    (line,) = gates.judge(CELL, CORNER, build)
    assert "pin A" in line
    assert gates.judge(CELL, CORNER, build, charge_check=False) == [line]
    build, pending = _build(tmp_path / "b", checked=[])
    assert gates.judge(CELL, CORNER, build, charge_check=False) == []
    assert "has not run" in gates.judge(CELL, CORNER, build)[0]


# an enable group left out alone

def _with_enable_group(build, error_ps, group_in_library):
    """CELL's NLDM result with a three_state_enable group of Y from B at A whose grid point
    against the settled start misses by `error_ps` at 0.2 ns, and the library text."""
    path = build / "nldm" / CORNER / f"{CELL}.json"
    result = json.loads(path.read_text())
    record = {"direct": 0.2, "model": 0.2 + error_ps * 1e-3, "slew": 1.5, "load": 0.0005,
              "start": "settled"}
    result["arcs"].append({
        "pin": "B", "output": "Y", "kind": "three_state_enable", "when": "A",
        "sense": "negative_unate", "tables": ["cell_rise", "rise_transition"],
        "unseen_points": 48, "starts": ["history", "settled"], "max_capacitance": 0.3,
        "index_1": [0.005, 1.5], "index_2": [0.0005, 0.3], "cell_rise": [[0.01, 0.1], [0.2, 1.2]],
        "rise_transition": [[0.01, 0.1], [0.2, 1.5]],
        "unseen": {t: dict(record, model=0.2) for t in ("cell_rise", "rise_transition")},
        "grid_starts": {"cell_rise": record, "rise_transition": dict(record, model=0.2)}})
    path.write_text(json.dumps(result))
    group = ('    pin ("Y") {\n      timing () {\n        related_pin : "B";\n'
             '        timing_type : "three_state_enable";\n        when : "A";\n      }\n    }\n')
    text = (f'library (x) {{\n  cell ("{CELL}") {{\n{group if group_in_library else ""}  }}\n}}\n')
    (build / "lib" / f"flint_cv__{CORNER}.lib").write_text(text)


GROUP_KEY = f"left-out:{CELL}/B/Y/three_state_enable/A/{CORNER}"


def test_an_enable_group_just_past_the_gate_needs_its_row(tmp_path):
    build, pending = _build(tmp_path)
    _with_enable_group(build, 10.01, group_in_library=False)
    (problem,) = gates.check([CELL], CORNER, build, pending)
    assert problem.startswith(f"{CELL}: the three_state_enable group of Y from B when A is left "
                              f"out at {CORNER} (")
    assert problem.endswith(f"the pending list has no row {GROUP_KEY}; add it with the figure "
                            "as its reason")
    assert "+10.010 ps against direct 0.2 ns from the settled start" in problem
    pending.write_text(f"{GROUP_KEY}  +10.01 ps at a grid point\n")
    assert gates.check([CELL], CORNER, build, pending) == []
    assert gates.left_out_groups(CELL, CORNER, build)[0][0] == GROUP_KEY


def test_a_left_out_group_still_in_the_library_is_a_problem(tmp_path):
    build, pending = _build(tmp_path, pending=f"{GROUP_KEY}  +10.01 ps at a grid point\n")
    _with_enable_group(build, 10.01, group_in_library=True)
    (problem,) = gates.check([CELL], CORNER, build, pending)
    assert problem.endswith("misses its gate (" + problem.split(" (", 1)[1].rsplit(")", 1)[0]
                            + ") but is written")


def test_a_group_row_with_nothing_under_it_must_go(tmp_path):
    build, pending = _build(tmp_path, pending=f"{GROUP_KEY}  +10.01 ps at a grid point\n")
    _with_enable_group(build, 9.99, group_in_library=True)
    (problem,) = gates.check([CELL], CORNER, build, pending, sample={(CELL, CORNER)})
    assert problem == f"{CELL}: nothing is left out under the pending row {GROUP_KEY}; remove the row"
    assert gates.check([CELL], CORNER, build, pending, sample=set()) == []
