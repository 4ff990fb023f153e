"""Cgg plots of written tables: the PNG, the panels of processes outside the job, the first
size of a flavour, and a claimed table that is missing."""

import numpy as np
import pytest
from test_invariants import AC_AXES, FLAVOUR, L, VT, W, bias, gate_row, matrices, provenance

from flintcv import report, tables
from flintcv.report import ReportError

PNG = b"\x89PNG\r\n\x1a\n"


def write_processes(build, processes, c=None):
    for process in processes:
        c = matrices(*gate_row()) if c is None else c
        tables.write_grid(build, FLAVOUR, W, L, process, 27.0, "ac", AC_AXES, {"c": c, "g": 0 * c},
                          provenance(FLAVOUR, "ac", W, L))


def texts(figure):
    found = [figure.get_suptitle()]
    for panel in figure.axes:
        found.append(panel.get_title())
        found += [t.get_text() for t in panel.texts]
        legend = panel.get_legend()
        if legend is not None:
            found += [t.get_text() for t in legend.get_texts()]
    return found


def test_a_png_a_flavour_with_the_processes_of_the_job(tmp_path):
    build = tmp_path / "build"
    write_processes(build, ("tt", "ss"))
    # a second size of the same flavour is not drawn, so its missing tables do not matter
    devices = [(FLAVOUR, W, L, ["tt", "ss"]), (FLAVOUR, 0.9, L, ["tt", "ss", "ff"])]
    paths = report.cgg_plots(devices, build, tmp_path / "out")
    assert paths == [tmp_path / "out" / "cgg_nfet_01v8.png"]
    assert paths[0].read_bytes()[:8] == PNG

    found = texts(report.cgg_figure(FLAVOUR, W, L, {"tt", "ss"}, build))
    assert found[0] == "nfet_01v8, W = 0.65 um, L = 0.15 um: Cgg against Vgs at Vsb = 0 and 27 C"
    assert "not in this job\n(no ff table at 27 C)" in found
    assert found.count("Vds = 0") == 2 and found.count("Vds = 1.8 V") == 2
    assert ["tt, 27 C", "ss, 27 C", "ff, 27 C"] == [t for t in found if t.endswith(", 27 C")]


def test_the_curves_are_cgg_at_both_ends_of_vds_with_failed_biases_left_out(tmp_path):
    c = matrices(*gate_row())
    # a 5% spread over the frequencies fails one bias at Vds = 1.8 V
    c[bias(1.4, 1.8, 0.0) + (0, 1, 1)] *= 1.05
    write_processes(tmp_path, ("tt",), c)
    gs, low, top, failed = report.cgg_curves(FLAVOUR, W, L, "tt", tmp_path)
    on = gs > VT + 0.2
    assert failed == 1
    assert low[on] == pytest.approx(np.full(on.sum(), 0.75e-15), rel=1e-6)
    assert np.isnan(top[list(gs).index(1.4)])
    assert top[on & (gs != 1.4)] == pytest.approx(np.full(on.sum() - 1, 0.65e-15), rel=1e-6)


def test_a_claimed_table_that_is_missing_fails(tmp_path):
    build = tmp_path / "build"
    write_processes(build, ("tt",))
    path = tables.table_path(FLAVOUR, W, L, "ss", 27.0, "ac", build)
    with pytest.raises(ReportError, match=f"Cgg plot of nfet_01v8 0.65/0.15 ss: table file not "
                                          f"found: {path}"):
        report.cgg_plots([(FLAVOUR, W, L, ["tt", "ss"])], build, tmp_path / "out")


def test_no_devices_or_an_unknown_process_fail(tmp_path):
    with pytest.raises(ReportError, match="no devices"):
        report.cgg_plots([], tmp_path, tmp_path)
    with pytest.raises(ReportError, match="unknown process nokit"):
        report.cgg_plots([(FLAVOUR, W, L, ["tt", "nokit"])], tmp_path, tmp_path)
