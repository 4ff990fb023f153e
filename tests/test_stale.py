"""A result whose input files are missing or changed is never used."""

import json
import re

import pytest

from flintcv import jobs, kit, liberty, logic, netlist, nldm, provenance, spice

CELL = "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"


def flip(path):
    """Change exactly one byte of a file."""
    data = bytearray(path.read_bytes())
    data[0] ^= 1
    path.write_bytes(bytes(data))


def arc():
    table = [[0.01, 0.1], [0.2, 1.5]]
    unseen = {name: nldm.error_record(0.1, 0.01, 0.05, 0.05) for name in nldm.TABLES}
    return {"pin": "A", "output": "Y", "sense": "negative_unate", "side_state": {}, "when": "",
            "max_capacitance": 0.2, "index_1": [0.005, 1.5], "index_2": [0.0005, 0.2],
            **{name: table for name in nldm.TABLES}, "refinement": [], "unseen_points": 1,
            "unseen": unseen, "runs": 4, "seconds": 0.1, "ngspice": "ngspice-45"}


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Netlist, logic, a device table and both results of inv_2, written as the stages do."""
    build = tmp_path / "build"
    netlist.write(CELL, build)
    cell = netlist.load_cell(CELL, build)
    truth = {logic.vector_key(["A"], {"A": a}): {"Y": str(1 - a)} for a in (0, 1)}
    path = logic.logic_path(CELL, build)
    path.parent.mkdir(parents=True)
    path.write_text(logic.derive(cell, truth).to_json())

    device_table = tmp_path / "tables" / "nfet_01v8.npz"
    device_table.parent.mkdir()
    device_table.write_bytes(bytes(range(256)))
    caps = {"cell": CELL, "corner": CORNER, "pins": {"A": {"liberty": 4.0e-15}},
            "inputs": provenance.hashes([netlist.netlist_path(CELL, build), device_table])}
    path = build / "pincap" / CORNER / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(caps))

    # the arcs are written here, the record is written by nldm.run itself
    monkeypatch.setattr(jobs, "run", lambda job_list, **options: [arc() for _ in job_list])
    nldm.run([CELL], CORNER, build, workers=1)
    return build


def result(build, stage):
    return build / stage / CORNER / f"{CELL}.json"


def test_nldm_result_records_its_inputs(build):
    inputs = json.loads(result(build, "nldm").read_text())["inputs"]
    files = [netlist.netlist_path(CELL, build), logic.logic_path(CELL, build), kit.liberty(CORNER)]
    assert set(inputs) == set(spice.model_hashes("tt")) | {str(f) for f in files}
    assert inputs == provenance.hashes(inputs)


def test_unchanged_results_are_accepted(build):
    model = liberty.cell_model(CELL, CORNER, build)
    assert [pin.name for pin in model.pins] == ["A", "Y"]
    assert model.pins[0].capacitance == pytest.approx(0.004)
    assert model.pins[1].max_capacitance == 0.2 and len(model.pins[1].timing) == 1
    assert nldm.check([CELL], CORNER, build) == []


def test_one_byte_of_the_netlist_is_refused(build):
    path = netlist.netlist_path(CELL, build)
    flip(path)
    with pytest.raises(liberty.LibertyError, match=f"{CELL}: .* is stale: {re.escape(str(path))} changed"):
        liberty.cell_model(CELL, CORNER, build)


def test_one_byte_of_a_device_table_is_refused(build):
    path = build.parent / "tables" / "nfet_01v8.npz"
    flip(path)
    with pytest.raises(liberty.LibertyError, match=f"{CELL}: .*pincap.* is stale: {re.escape(str(path))} changed"):
        liberty.cell_model(CELL, CORNER, build)
    path.unlink()
    with pytest.raises(liberty.LibertyError, match=f"{re.escape(str(path))} is gone"):
        liberty.cell_model(CELL, CORNER, build)


def test_one_byte_more_in_the_logic_is_refused(build):
    path = logic.logic_path(CELL, build)
    path.write_text(path.read_text() + "\n")
    with pytest.raises(liberty.LibertyError, match=f"{CELL}: .*nldm.* is stale: {re.escape(str(path))} changed"):
        liberty.cell_model(CELL, CORNER, build)
    (line,) = nldm.check([CELL], CORNER, build)
    assert line.startswith(f"{CELL}: ") and line.endswith(f"is stale, {path} changed")


@pytest.mark.parametrize("stage", ["pincap", "nldm"])
def test_result_without_inputs_is_refused(build, stage):
    path = result(build, stage)
    record = json.loads(path.read_text())
    del record["inputs"]
    path.write_text(json.dumps(record))
    with pytest.raises(liberty.LibertyError, match=f"{CELL}: .*{stage}.* is stale: no input hashes recorded"):
        liberty.cell_model(CELL, CORNER, build)
