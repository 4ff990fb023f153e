"""The analytic calculator: the worked example, regions, junction forms, the comparison rule
and its refusals."""

import json
import math
import re

import numpy as np
import pytest

from flintcv import analytic, cli, jobs, junction, spice, tables

FF = 1e-15

# the 0.35 um example of the IISME laboratory, section I
EXAMPLE = analytic.Params(tox=8e-9, cgso=0.296e-9, cgdo=0.296e-9, cj=1.06e-3, cjsw=0.47e-9)
EXAMPLE_SIZE = analytic.Geometry(2e-6, 0.35e-6, 1e-12, 1e-12, 3e-6, 3e-6)

# the loaded bin of nfet_01v8 0.65/0.15 at tt, as showmod printed it
NFET_SHOWMOD = """\
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model    xm:nshort_model.40

       toxe             4.148e-09
     epsrox                   3.9
       cgso           2.44907e-10
       cgdo           2.44907e-10
       cgbo                 1e-13
        cjd               0.00135
      cjswd           3.67354e-11
     cjswgd           2.38233e-10
        mjd                  0.44
      mjswd                0.0009
     mjswgd                   0.8
        pbd                 0.729
      pbswd                   0.2
     pbswgd               0.95578
        dlc           9.87908e-09
        dwc                     0
        dwj                     0
         xl                     0
         xw                     0
     permod                     1
       tnom                303.15
        tcj              0.000792
      tcjsw                 1e-05
     tcjswg                     0
        tpb             0.0012287
      tpbsw                     0
     tpbswg                     0
"""


def test_worked_example():
    linear = analytic.gate(EXAMPLE, EXAMPLE_SIZE, "linear")
    saturation = analytic.gate(EXAMPLE, EXAMPLE_SIZE, "saturation")
    source = analytic.junction(EXAMPLE, 1e-12, 3e-6, 2e-6)
    printed = [(linear["cgs"], 2.10), (linear["cgs"] + linear["cgd"], 4.20),
               (saturation["cgs"], 2.60), (saturation["cgs"] + saturation["cgd"], 3.19),
               (source["total"], 2.47)]
    for value, expected in printed:
        assert abs(value / FF - expected) <= 0.02, (value / FF, expected)
    assert linear["cgd"] == pytest.approx(linear["cgs"])
    assert saturation["cgd"] == pytest.approx(0.296e-9 * 2e-6)


@pytest.mark.parametrize("vgs, vds, vt, expected", [
    (0.499, 0.0, 0.5, "cutoff"),
    (0.5, 0.0, 0.5, "cutoff"),
    (0.501, 0.0, 0.5, "linear"),
    (1.8, 1.299, 0.5, "linear"),
    (1.8, 1.3, 0.5, "saturation"),
    (1.8, 1.301, 0.5, "saturation"),
    (-0.3, 1.8, 0.5, "cutoff"),
])
def test_region_boundaries(vgs, vds, vt, expected):
    assert analytic.region(vgs, vds, vt) == expected


@pytest.mark.parametrize("vgs, vds, vt", [(1.0, -0.01, 0.5), (float("nan"), 0.0, 0.5),
                                          (1.0, 0.0, None), (1.0, "0.2", 0.5)])
def test_region_refuses(vgs, vds, vt):
    with pytest.raises(analytic.AnalyticError):
        analytic.region(vgs, vds, vt)


def test_meyer_shares_by_region():
    cox_wl = EXAMPLE.cox * 2e-6 * 0.35e-6
    cutoff = analytic.gate(EXAMPLE, EXAMPLE_SIZE, "cutoff")
    assert cutoff["cgcb"] == pytest.approx(cox_wl)
    assert cutoff["cgcs"] == cutoff["cgcd"] == 0
    saturation = analytic.gate(EXAMPLE, EXAMPLE_SIZE, "saturation")
    assert saturation["cgcs"] == pytest.approx(2 / 3 * cox_wl)
    assert saturation["cgcd"] == saturation["cgcb"] == 0
    with pytest.raises(analytic.AnalyticError, match="unknown region"):
        analytic.gate(EXAMPLE, EXAMPLE_SIZE, "subthreshold")


def test_terms_pick_region_from_vt():
    assert analytic.terms(EXAMPLE, EXAMPLE_SIZE, 0.49, 0.0, 0.5)["region"] == "cutoff"
    assert analytic.terms(EXAMPLE, EXAMPLE_SIZE, 1.8, 0.1, 0.5)["region"] == "linear"
    assert analytic.terms(EXAMPLE, EXAMPLE_SIZE, 1.8, 1.8, 0.5)["region"] == "saturation"


def test_showmod_parameters_and_the_bsim4_junction():
    params = analytic.parse_showmod(NFET_SHOWMOD.splitlines(), "nfet")
    assert params.permod == 1 and params.tnom == pytest.approx(30.0)
    size = analytic.single_finger(0.65, 0.15)
    assert size.ad == pytest.approx(0.1885e-12) and size.pd == pytest.approx(1.88e-6)
    # 1.35e-3 x 0.1885 + 3.67e-11 x 1.23 + 2.38e-10 x 0.65, at TNOM
    at_tnom = analytic.junction(params, size.ad, size.pd, size.w, 0.0, temp=30.0)
    hand = 1.35e-3 * 0.1885e-12 + 3.67354e-11 * 1.23e-6 + 2.38233e-10 * 0.65e-6
    assert at_tnom["total"] == pytest.approx(hand, rel=1e-9)
    assert hand / FF == pytest.approx(0.455, abs=0.001)
    # the lab's CJ AD + CJSW PD reads the same geometry 29% low
    lab = 1.35e-3 * 0.1885e-12 + 3.67354e-11 * 1.88e-6
    assert lab / FF == pytest.approx(0.324, abs=0.001)
    # 27 C is 3 K below TNOM
    at_27 = analytic.junction(params, size.ad, size.pd, size.w, 0.0, temp=27.0)
    bottom = 1.35e-3 * 0.1885e-12 * (1 - 3 * 0.000792)
    assert at_27["bottom"] == pytest.approx(bottom, rel=1e-12)
    # graded at 1 V reverse, built-in potential moved by TPB
    one_volt = analytic.junction(params, size.ad, size.pd, size.w, 1.0, temp=27.0)
    assert one_volt["bottom"] == pytest.approx(bottom * (1 + 1 / (0.729 + 3 * 0.0012287)) ** -0.44)


def test_permod_zero_keeps_the_whole_perimeter():
    params = analytic.Params(tox=4e-9, cgso=0, cgdo=0, cj=1e-3, cjsw=1e-10, cjswg=2e-10,
                             permod=0)
    found = analytic.junction(params, 1e-13, 2e-6, 0.5e-6)
    assert found["sidewall"] == pytest.approx(1e-10 * 2e-6)
    assert found["gate_edge"] == pytest.approx(2e-10 * 0.5e-6)


def test_perimeter_shorter_than_the_gate_edge_is_refused():
    params = analytic.parse_showmod(NFET_SHOWMOD.splitlines(), "nfet")
    with pytest.raises(analytic.AnalyticError, match="shorter than Weff"):
        analytic.junction(params, 0.1e-12, 0.6e-6, 0.65e-6)
    with pytest.raises(analytic.AnalyticError, match="reverse"):
        analytic.junction(params, 0.1e-12, 1.88e-6, 0.65e-6, -0.1)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("        cjd               0.00135\n", ""), "cjd not printed"),
    (lambda text: text.replace("0.00135", "?????????"), re.escape("cjd printed as '?????????'")),
    (lambda text: text.replace("4.148e-09", "4.1x8e-09"), "toxe printed as"),
    (lambda text: text.replace("4.148e-09", "nan"), "toxe printed as 'nan'"),
])
def test_missing_or_garbled_parameter_fails(edit, message):
    with pytest.raises(analytic.AnalyticError, match=message):
        analytic.parse_showmod(edit(NFET_SHOWMOD).splitlines(), "nfet")


@pytest.mark.parametrize("change, message", [
    ({"tox": 0.0}, "tox"), ({"tox": float("nan")}, "tox"), ({"cj": "1e-3"}, "cj"),
    ({"cgso": -1e-10}, "cgso"), ({"permod": 2}, "permod"), ({"pb": 0.0}, "pb"),
])
def test_params_refuse_bad_values(change, message):
    values = {"tox": 8e-9, "cgso": 0.3e-9, "cgdo": 0.3e-9, "cj": 1e-3, "cjsw": 0.5e-9}
    values.update(change)
    with pytest.raises(analytic.AnalyticError, match=message):
        analytic.Params(**values)


def test_geometry_refuses_bad_sizes():
    with pytest.raises(analytic.AnalyticError, match="size w"):
        analytic.Geometry(0.0, 1e-6, 0, 0, 0, 0)
    with pytest.raises(analytic.AnalyticError, match="size as"):
        analytic.Geometry(1e-6, 1e-6, 0, -1e-12, 0, 0)


def _calculated(cgg, junction_value):
    regions = ("cutoff", "linear", "saturation")
    points = [{"bias": b, "region": r, "cgg": c, "drain": {"total": junction_value}}
              for b, r, c in zip(([0, 0, 0], [1.8, 0, 0], [1.8, 1.8, 0]), regions, cgg)]
    return {"points": points}


@pytest.mark.parametrize("ratio, miss", [(1.1499, False), (1.1501, True), (0.8501, False),
                                         (0.8499, True)])
def test_linear_cgg_bound(ratio, miss):
    rows = analytic.compare(_calculated([1e-15, 1e-15, 1e-15], 1e-15),
                            {"cgg": [5e-15, ratio * 1e-15, 0.1e-15], "junction": 1e-15})
    linear = [r for r in rows if r["region"] == "linear"][0]
    assert linear["miss"] is miss
    # cutoff and saturation are printed, never gated
    assert not any(r["miss"] for r in rows if r["region"] in ("cutoff", "saturation"))


@pytest.mark.parametrize("ratio, miss", [(1.0299, False), (1.0301, True), (0.9701, False),
                                         (0.9699, True), (0.36, True)])
def test_junction_bound(ratio, miss):
    rows = analytic.compare(_calculated([1e-15] * 3, 0.45e-15),
                            {"cgg": [1e-15] * 3, "junction": ratio * 0.45e-15})
    assert rows[-1]["quantity"] == "junction" and rows[-1]["miss"] is miss


def test_capacitance_formula_at_one_point():
    # 1 fF at 1 MHz draws 2 pi 1e-9 A per volt
    assert float(spice.capacitance(2 * math.pi * 1e6 * 1e-15, 1e6)) == pytest.approx(1e-15, rel=1e-12)


def test_junction_frequency_rule():
    c = np.array([[1.0, 1.0, 1.0], [1.0, 1.0099, 1.0], [1.0101, 1.0, 1.0], [1.0, 1.0, 1.0101],
                  [-1.0, -1.0, -1.0]]) * 1e-15
    assert junction.failures(c).tolist() == [False, False, True, True, True]


def _written(tmp_path, flavour="sky130_fd_pr__nfet_01v8"):
    reverse = junction.axis(flavour)
    c = np.tile(np.linspace(0.45, 0.25, len(reverse))[:, None], (1, 3)) * 1e-15
    provenance = {"cache_key": "k", "models": {}, "ngspice": "45", "instance": "Xm d 0 0 b",
                  "bin": "nshort_model.40"}
    return junction.write(tmp_path, flavour, 0.65, 0.15, "tt", 27.0, reverse, c, provenance)


def test_junction_table_round_trip(tmp_path):
    _written(tmp_path)
    meta, reverse, values = junction.read("sky130_fd_pr__nfet_01v8", 0.65, 0.15, "tt", 27.0,
                                          tmp_path)
    assert reverse[0] == 0 and reverse[-1] == pytest.approx(2.0)
    assert values["junction"][0] == pytest.approx(0.45e-15)
    assert not values["failed"].any() and meta["bin"] == "nshort_model.40"


def test_junction_table_changed_after_writing_fails(tmp_path):
    path = _written(tmp_path)
    path.write_text(path.read_text().replace("4.5e-16", "4.6e-16", 1))
    with pytest.raises(junction.JunctionError, match="SHA-256"):
        junction.read("sky130_fd_pr__nfet_01v8", 0.65, 0.15, "tt", 27.0, tmp_path)


def test_junction_table_missing_fails(tmp_path):
    with pytest.raises(junction.JunctionError, match="not found"):
        junction.read("sky130_fd_pr__nfet_01v8", 0.65, 0.15, "tt", 27.0, tmp_path)


def test_junction_axis_reaches_the_supply():
    assert junction.axis("sky130_fd_pr__nfet_01v8")[-1] == pytest.approx(2.0)
    assert junction.axis("sky130_fd_pr__pfet_g5v0d10v5")[-1] == pytest.approx(5.5)
    assert np.diff(junction.axis("sky130_fd_pr__pfet_g5v0d10v5")).max() == pytest.approx(0.1)


def test_junction_grid_joins_the_table_jobs():
    work = jobs.table_jobs([("sky130_fd_pr__nfet_01v8", 0.65, 0.15)], ["tt_025C_1v80"],
                           grids=("junction",))
    assert [j.name for j in work] == ["tables_nfet_01v8_w0.65_l0.15_tt_junction"]
    with pytest.raises(tables.TableError, match="unknown grids"):
        jobs.table_jobs([("sky130_fd_pr__nfet_01v8", 0.65, 0.15)], ["tt_025C_1v80"],
                        grids=("cv",))


def test_command_prints_the_worked_example(capsys):
    status = cli.main(["analytic", "--w", "2", "--l", "0.35", "--tox", "8e-9", "--cgso",
                       "0.296e-9", "--cgdo", "0.296e-9", "--cj", "1.06e-3", "--cjsw", "0.47e-9",
                       "--ad", "1", "--as", "1", "--pd", "3", "--ps", "3", "--vgs", "1.8",
                       "--vds", "1.8", "--vt", "0.5"])
    out = capsys.readouterr().out
    assert status == 0
    assert "region saturation" in out
    assert "Cgs                       2.6063 fF" in out
    assert "source junction: bottom 1.0600, sidewall 1.4100, gate edge 0.0000, total 2.4700 fF" in out


def test_command_without_a_parameter_fails(capsys):
    status = cli.main(["analytic", "--w", "2", "--l", "0.35", "--tox", "8e-9", "--vt", "0.5"])
    err = capsys.readouterr().err
    assert status == 2
    assert "needs --cgso, --cgdo, --cj, --cjsw, --ad, --as, --pd, --ps" in err


def test_command_with_a_garbled_parameter_fails(capsys):
    status = cli.main(["analytic", "--w", "2", "--l", "0.35", "--tox=-8e-9", "--cgso", "1e-10",
                       "--cgdo", "1e-10", "--cj", "1e-3", "--cjsw", "1e-10", "--ad", "1", "--as",
                       "1", "--pd", "3", "--ps", "3", "--vt", "0.5"])
    assert status == 2
    assert "parameter tox is -8e-09, it must be above 0" in capsys.readouterr().err


def test_check_without_tables_fails(tmp_path, capsys):
    problems, record = analytic.check([("sky130_fd_pr__nfet_01v8", 0.65, 0.15, "tt", 27.0)],
                                      "tt_025C_1v80", tmp_path, workers=1)
    assert len(problems) == 1
    assert "analytic check of nfet_01v8 0.65/0.15 tt 27 C could not run" in problems[0]
    assert "table file not found" in problems[0]
    assert "failed" in record[0]
    with pytest.raises(analytic.AnalyticError, match="no devices"):
        analytic.check([], "tt_025C_1v80", tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("axis", "garbled", "axis is not a list of numbers"),
    ("axis", [0.0, 1.0], "differs from the sidecar's axis"),
    ("flavour", "sky130_fd_pr__nokit", "flavour is"),
    ("temperature", 125.0, "temperature is 125"),
])
def test_junction_sidecar_garbled_fails(tmp_path, key, value, message):
    path = _written(tmp_path)
    side = path.with_suffix(".json")
    meta = json.loads(side.read_text())
    meta[key] = value
    side.write_text(json.dumps(meta))
    with pytest.raises(junction.JunctionError, match=message):
        junction.read("sky130_fd_pr__nfet_01v8", 0.65, 0.15, "tt", 27.0, tmp_path)
