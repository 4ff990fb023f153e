import shutil
import subprocess

import pytest

from flintcv import kit, liberty
from test_kit import place_header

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


@pytest.mark.parametrize("tool", ["sta", "yosys"])
def test_tools_read_it(tmp_path, tool):
    path = tmp_path / "x.lib"
    path.write_text(liberty.library_text(CORNER, kit.thresholds(CORNER), [_model(two_states=True)]))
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
