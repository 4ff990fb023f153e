import subprocess
import sys

import pytest

from flintcv import cli, gates, jobs, netlist, project

INV = "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"


# arguments

@pytest.mark.parametrize("argv", [
    ["--build", "b", "--workers", "3", "pincap", INV],
    ["pincap", INV, "--build", "b", "--workers", "3"],
    ["--build", "a", "pincap", "--build", "b", INV, "--workers", "3"],
])
def test_build_and_workers_before_or_after_the_subcommand(argv):
    args = cli.parser().parse_args(argv)
    assert (args.build, args.workers, args.cells) == ("b", 3, [INV])


def test_defaults_without_build_or_workers():
    args = cli.parser().parse_args(["run", "--cells", INV])
    assert (args.build, args.workers, args.corners, args.scheduler) == ("build", None, None, None)


@pytest.mark.parametrize("argv, expected", [
    (["run", "--cells", INV], ((INV,), ("tt_025C_1v80",), (), False)),
    (["run", "--cells", INV, "--corners", "ss_100C_1v60"], ((INV,), ("ss_100C_1v60",), (), False)),
    (["run"], ("default", True)),
    (["sample"], ("sample", False)),
    (["sample", "--corners", "ff_n40C_1v95"], ("sample", False)),
])
def test_run_and_sample_take_their_job(monkeypatch, argv, expected):
    seen = []
    monkeypatch.setattr(cli, "characterise", lambda cells, corners, build, workers, sets=(),
                        reports=None, stale=False, pincap_cells=(), pincap_corners=(),
                        corner_cells=None, path_corners=():
                        seen.append((tuple(cells), tuple(corners), tuple(sets), stale,
                                     corner_cells, path_corners)))
    assert cli.main(argv) == 0
    cells, corners, sets, stale, corner_cells, path_corners = seen[0]
    if isinstance(expected[0], tuple):
        assert (cells, corners, sets, stale) == expected
        assert not corner_cells
        return
    plan = jobs.plan(expected[0])
    assert (cells, sets, stale) == (plan.cells, plan.sets, expected[1])
    assert corners == (tuple(argv[-1:]) if "--corners" in argv else plan.corners)
    # corners given on the command line replace the job's own, those of corner_cells too
    assert corner_cells == ({} if "--corners" in argv else dict(plan.corner_cells))
    assert path_corners == (() if "--corners" in argv else plan.path_corners)


def test_netlist_refuses_a_corner(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.parser().parse_args(["netlist", INV, "--corner", CORNER])
    assert stop.value.code == 2
    assert "unrecognized arguments: --corner" in capsys.readouterr().err


# one-line errors

def _error_line(capsys, argv):
    assert cli.main(argv) == 2
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith(f"flint-cv {argv[0]}: ")
    return lines[0]


def test_mistyped_cell_name(tmp_path, capsys):
    line = _error_line(capsys, ["netlist", "sky130_fd_sc_hd__nand2_9", "--build", str(tmp_path)])
    assert "sky130_fd_sc_hd__nand2_9" in line and "cell name" in line


def test_cell_with_a_device_outside_the_flavours(tmp_path, capsys):
    line = _error_line(capsys, ["netlist", INV, "sky130_fd_sc_hd__dfrtp_1", "--build", str(tmp_path)])
    assert "sky130_fd_sc_hd__dfrtp_1" in line and "special_nfet_01v8" in line
    assert not (tmp_path / "netlist").exists()


def test_missing_table(tmp_path, capsys):
    netlist.write(INV, tmp_path)
    line = _error_line(capsys, ["pincap", INV, "--build", str(tmp_path)])
    assert "table file not found" in line and f"run `flint-cv tables {INV} --corners {CORNER}` first" in line


def test_missing_logic(tmp_path, capsys):
    netlist.write(INV, tmp_path)
    line = _error_line(capsys, ["nldm", INV, "--build", str(tmp_path)])
    assert "logic not derived yet" in line and f"run `flint-cv logic {INV} --corner {CORNER}` first" in line


def test_missing_netlist(tmp_path, capsys):
    line = _error_line(capsys, ["logic", INV, "--build", str(tmp_path)])
    assert "netlist not written yet" in line and f"run `flint-cv netlist {INV}` first" in line


def test_missing_pin_capacitance_result(tmp_path, capsys):
    line = _error_line(capsys, ["liberty", INV, "--build", str(tmp_path)])
    assert "pin capacitance results not found" in line
    assert f"run `flint-cv pincap {INV} --corner {CORNER}` first" in line


def test_missing_pending_list(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(project, "PENDING", tmp_path / "signoff" / "pending")
    line = _error_line(capsys, ["check", INV, "--build", str(tmp_path)])
    assert f"pending list not found: {tmp_path / 'signoff' / 'pending'}" in line


def test_an_error_that_is_not_the_package_s_keeps_its_traceback(tmp_path, monkeypatch):
    def broken(*args):
        raise ZeroDivisionError("a fault of ours")
    monkeypatch.setattr(cli, "stage_netlist", broken)
    with pytest.raises(ZeroDivisionError):
        cli.main(["netlist", INV, "--build", str(tmp_path)])


def test_the_command_prints_no_traceback(tmp_path):
    done = subprocess.run([sys.executable, "-m", "flintcv.cli", "netlist", "sky130_fd_sc_hd__nand2_9",
                           "--build", str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert "Traceback" not in done.stderr and len(done.stderr.splitlines()) == 1


# liberty stage

def test_liberty_stage_leaves_out_and_names_what_it_did_not_merge(tmp_path, monkeypatch, capsys):
    from flintcv import charge, liberty
    other, failing = "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__a2bb2o_1"
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    for cell in (other, failing, "sky130_fd_sc_hd__nand2_1"):
        (folder / f"{cell}.lib").write_text("library (x) { }\n")
    judged = {INV: [], other: [], failing: [f"{failing}: the pin capacitance run failed: 1.003%"]}
    monkeypatch.setattr(gates, "judge", lambda cell, corner, build, charge_check=True: judged[cell])
    group = (f"left-out:{INV}/A/Y/three_state_enable/B/{CORNER}", ["A to Y (B) cell_rise: +1 ps"])
    monkeypatch.setattr(gates, "left_out_groups",
                        lambda cell, corner, build: [group] if cell == INV else [])
    written, checked, merged = [], [], []

    def fake_write_cells(cells, corner, build):
        written.append(list(cells))
        for c in cells:
            (folder / f"{c}.lib").write_text("library (x) { }\n")
        return {c: folder / f"{c}.lib" for c in cells}

    def fake_write_merged(cells, corner, build):
        merged.append(list(cells))
        return tmp_path / "lib" / "merged.lib"

    monkeypatch.setattr(liberty, "write_cells", fake_write_cells)
    monkeypatch.setattr(liberty, "write_merged", fake_write_merged)
    monkeypatch.setattr(charge, "run",
                        lambda cells, corner, build, workers, reports: checked.append(list(cells)))
    left_out = cli.stage_liberty([failing, INV], CORNER, tmp_path)
    assert written == [[INV]] and checked == [[INV]] and merged == [[INV]]
    assert list(left_out) == [failing]
    assert not (folder / f"{failing}.lib").exists()
    out = capsys.readouterr().out
    assert f"left out {failing}: {failing}: the pin capacitance run failed: 1.003%" in out
    assert f"left out of {INV}: A to Y (B) cell_rise: +1 ps (pending row {group[0]})" in out
    assert (f"the merged library holds only {INV}; the per-cell files of "
            f"sky130_fd_sc_hd__nand2_1, {other} in {tmp_path}/lib/{CORNER} are not in it") in out


def test_liberty_stage_leaves_out_a_cell_whose_file_cannot_be_written(tmp_path, monkeypatch, capsys):
    from flintcv import charge, liberty
    monkeypatch.setattr(gates, "judge", lambda cell, corner, build, charge_check=True: [])
    monkeypatch.setattr(liberty, "write_cells", lambda cells, corner, build: {
        c: liberty.LibertyError(f"{c}: no pin capacitance for Z") for c in cells})
    monkeypatch.setattr(charge, "run", lambda *args: pytest.fail("nothing to check"))
    assert cli.main(["liberty", INV, "--build", str(tmp_path)]) == 1
    assert "left out" in capsys.readouterr().out


def test_liberty_stage_with_no_cell_to_write_removes_the_old_library(tmp_path, monkeypatch, capsys):
    from flintcv import liberty
    merged = tmp_path / "lib" / f"flint_cv__{CORNER}.lib"
    merged.parent.mkdir(parents=True)
    merged.write_text("library (old) { }\n")
    monkeypatch.setattr(gates, "judge", lambda cell, corner, build, charge_check=True: ["planted miss"])
    assert cli.main(["liberty", INV, "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "no cell of" in out and "removed" in out
    assert not merged.exists()
    assert liberty.not_merged([], CORNER, tmp_path) == []
