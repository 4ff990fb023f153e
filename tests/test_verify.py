import numpy as np
import pytest

from flintcv import jobs, kit, tables, verify
from flintcv.verify import VerifyError

FF = 1e-15


# point sets

def test_one_thirds_and_centres_cover_every_interval_the_last_included():
    axis = np.array([0.0, 0.01, 0.025, 0.05, 1.95])
    assert verify.one_thirds(axis) == pytest.approx([0.01 / 3, 0.015, 0.025 + 0.025 / 3,
                                                     0.05 + 1.9 / 3])
    assert verify.centres(axis) == pytest.approx([0.005, 0.0175, 0.0375, 1.0])


@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
@pytest.mark.parametrize("grid", tables.GRIDS)
def test_no_gate_point_is_in_the_final_grid(flavour, grid):
    final = tables.axes(flavour, grid)
    # Vt anywhere on the axis, on a grid line included
    for vt in (final[0][len(final[0]) // 2], 0.4321, 0.7):
        gate = verify.gate_axes(final, vt)
        assert verify.on_grid(gate, final) == [[], [], []]
        assert all(len(g) == len(f) - 1 for g, f in zip(gate[1:], final[1:]))
        assert gate[1][-1] > final[1][-2] and gate[2][-1] > final[2][-2]


def test_on_grid_names_a_gate_point_that_falls_on_the_grid():
    grid = (np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    assert verify.on_grid((np.array([0.5, 1.0]), np.array([0.3]), np.array([0.0])), grid) == \
        [[1.0], [], [0.0]]


def test_near_vt_points_lie_within_0_1_v_and_off_the_grid_lines():
    axis = np.round(np.arange(-0.3, 1.95001, 0.05), 9)
    points = verify.near_vt(0.51, axis)
    assert len(points) == len(verify.VT_OFFSETS)
    assert np.all(np.abs(points - 0.51) <= 0.1)
    assert min(np.min(np.abs(axis - p)) for p in points) >= verify.VT_CLEARANCE - 1e-12
    # 0.51 - 0.01 = 0.5 sits on a grid line and is moved 2 mV up
    assert 0.502 == pytest.approx(sorted(points)[2])


def test_temperature_gates_and_centres():
    assert verify.temperature_gates([27, -40, 125]) == pytest.approx([-40 + 67 / 3, 27 + 98 / 3])
    # the centre in 1/T of -40 and 27 C: 2 / (1/233.15 + 1/300.15) = 262.45 K
    assert verify.temperature_centre(-40, 27) == pytest.approx(-10.7)
    assert verify.temperature_centre(27, 125) == pytest.approx(69.1)


def test_width_gate_is_one_third_into_the_pair_in_either_order():
    assert verify.width_gate((0.65, 0.9)) == 0.73
    assert verify.width_gate((2.0, 1.0)) == 1.33


# bounds

@pytest.mark.parametrize("direct, looked, inside", [
    (1e-6, 1.0299e-6, True), (1e-6, 1.0301e-6, False),
    (1e-6, 0.9701e-6, True), (1e-6, 0.9699e-6, False),
    # below the 1 pA floor the bound is 3% of 1 pA
    (1e-15, 1e-15 + 0.0299e-12, True), (1e-15, 1e-15 + 0.0301e-12, False)])
def test_current_bound_just_inside_and_just_past(direct, looked, inside):
    assert (verify.current_share(direct, looked) <= 1) == inside


@pytest.mark.parametrize("direct, looked, inside", [
    (2.0 * FF, 2.099 * FF, True), (2.0 * FF, 2.101 * FF, False),
    (2.0 * FF, 1.901 * FF, True), (2.0 * FF, 1.899 * FF, False),
    # below 1 fF the 0.05 fF floor is the larger bound
    (0.2 * FF, 0.2499 * FF, True), (0.2 * FF, 0.2501 * FF, False),
    (-0.2 * FF, -0.1501 * FF, True), (-0.2 * FF, -0.1499 * FF, False)])
def test_capacitance_bound_just_inside_and_just_past(direct, looked, inside):
    assert (verify.capacitance_share(direct, looked) <= 1) == inside


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_larger_error_in_both_orders(order):
    points = np.array([[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]])
    direct = np.array([1e-6, 1e-6])[list(order)]
    looked = np.array([1.01e-6, 0.96e-6])[list(order)]
    row = verify.worst("id", points[list(order)], direct, looked)
    assert row["error"] == pytest.approx(-0.04)
    # the -4% error belongs to the second point whichever comes first
    assert row["point"] == pytest.approx([0.4, 0.5, 0.6])
    assert row["misses"] == 1 and row["points"] == 2


@pytest.mark.parametrize("looked", [np.array([np.nan]), np.array([np.inf])])
def test_a_missing_or_garbled_value_fails(looked):
    with pytest.raises(VerifyError, match="not a number"):
        verify.worst("id", np.zeros((1, 3)), np.array([1e-6]), looked)


def test_no_points_fails():
    with pytest.raises(VerifyError, match="no points"):
        verify.worst("cgg", np.zeros((0, 3)), np.array([]), np.array([]))


def test_compare_reads_the_gate_row_with_its_signs():
    c = np.zeros((1, 4, 4))
    c[0, 1] = [-0.3, 1.0, -0.5, -0.2]
    c[0, 0, 0] = 0.7
    looked = c.copy()
    looked[0, 1, 0] = -0.33
    rows = {r["quantity"]: r for r in verify.compare("ac", np.zeros((1, 3)), {"c": c * FF},
                                                      {"c": looked * FF})}
    assert rows["cgd"]["direct"] == pytest.approx(0.3 * FF)
    assert rows["cgd"]["error"] == pytest.approx(0.1)
    assert rows["cgs"]["direct"] == pytest.approx(0.5 * FF)
    assert rows["cgb"]["direct"] == pytest.approx(0.2 * FF)
    assert rows["cdd"]["direct"] == pytest.approx(0.7 * FF)
    assert rows["cgg"]["share"] == 0


# verdicts

def result(flavour, grid, kinds=verify.KINDS, share=0.5):
    return {"flavour": flavour, "grid": grid,
            "rows": [{"kind": kind, "quantity": q, "share": share, "error": 0.01, "direct": 1.0,
                      "looked": 1.01, "point": [0.1, 0.2, 0.3], "temp": 27.0, "w": 1.0,
                      "points": 10, "misses": int(share > 1)}
                     for kind in kinds for q in verify.QUANTITIES[grid]]}


PAIRS = [jobs.Pair("sky130_fd_pr__nfet_01v8", (0.65, 0.9), 0.15),
         jobs.Pair("sky130_fd_pr__pfet_01v8", (1.0, 2.0), 0.15)]


def test_every_row_met_gives_no_problem():
    results = [result(p.flavour, g) for p in PAIRS for g in tables.GRIDS]
    rows, problems = verify.verdicts(PAIRS, results)
    assert problems == [] and len(rows) == 2 * 3 * (5 + 1)


def test_a_flavour_whose_gate_did_not_run_fails():
    results = [result(PAIRS[0].flavour, g) for g in tables.GRIDS]
    _, problems = verify.verdicts(PAIRS, results)
    assert len(problems) == 6 and all("pfet_01v8: the" in p for p in problems)


def test_a_missing_kind_of_row_fails():
    results = [result(p.flavour, g, kinds=("voltage", "temperature") if p is PAIRS[1] else
                      verify.KINDS) for p in PAIRS for g in tables.GRIDS]
    _, problems = verify.verdicts(PAIRS, results)
    assert problems == ["pfet_01v8: the width gate on the ac grid did not run for "
                        "cdd, cgb, cgd, cgg, cgs",
                        "pfet_01v8: the width gate on the dc grid did not run for id"]


def test_a_row_past_its_bound_and_a_failed_job_fail():
    results = [result(p.flavour, g, share=1.001 if (p is PAIRS[1] and g == "dc") else 0.9)
               for p in PAIRS for g in tables.GRIDS]
    results.append(jobs.Failed("verify_width_nfet_01v8_dc", "SpiceError: boom"))
    _, problems = verify.verdicts(PAIRS, results)
    assert problems[0] == "verify job verify_width_nfet_01v8_dc failed: SpiceError: boom"
    assert len(problems) == 4 and all("pfet_01v8" in p for p in problems[1:])


# refinement

def test_held_insert_keeps_the_axis_rising_and_the_planes_in_place():
    axes = (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    values = np.arange(12.0).reshape(3, 2, 2)
    held = verify.Held("sky130_fd_pr__nfet_01v8", "dc", axes, {"id": values})
    held.insert(0, np.array([1.5, 0.5]), {"id": np.stack([np.full((2, 2), 15.0),
                                                         np.full((2, 2), 5.0)])})
    assert held.axes[0].tolist() == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert held.data["id"][:, 0, 0].tolist() == [0.0, 5.0, 4.0, 15.0, 8.0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_plane_shares_take_the_worst_of_each_plane_in_both_orders(order):
    probe = (np.array([0.5, 1.5]), np.array([0.1, 0.2, 0.3]), np.array([0.0]))
    direct = np.full((2, 3, 1), 1e-6)
    looked = direct.copy()
    looked[order[0], 1, 0] = 1.05e-6
    looked[order[1], 2, 0] = 1.01e-6
    share, failed = verify.plane_shares("dc", probe, 0, {"id": direct}, {"id": looked})
    assert share[order[0]] == pytest.approx(5 / 3)
    assert share[order[1]] == pytest.approx(1 / 3)
    assert not failed.any()


def test_refined_file_garbled_or_missing_is_refused(tmp_path):
    missing = tmp_path / "none.toml"
    with pytest.raises(tables.TableError, match="refinement file not found"):
        tables.refined("nfet_01v8", missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[sky130_fd_pr__nfet_01v8]\ntemperatures = ["cold"]\n'
                       '[sky130_fd_pr__nfet_01v8.ac]\ngs = []\nds = []\nsb = []\n'
                       '[sky130_fd_pr__nfet_01v8.dc]\ngs = []\nds = []\nsb = []\n')
    with pytest.raises(tables.TableError, match="garbled"):
        tables.refined("nfet_01v8", garbled)
    broken = tmp_path / "broken.toml"
    broken.write_text("[sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(tables.TableError, match="not TOML"):
        tables.refined("nfet_01v8", broken)


def test_written_refinement_reads_back_into_the_axes(tmp_path, monkeypatch):
    path = tmp_path / "refined.toml"
    grid = {"gs": [-1.05], "ds": [0.15, 0.25], "sb": [], "probes": 7, "passes": 2,
            "refused": []}
    record = {"sky130_fd_pr__nfet_01v8": {"w": 0.65, "l": 0.15, "temperatures": [-10.7],
                                          "temperature_probes": 2, "ac": grid,
                                          "dc": {**grid, "ds": []}}}
    verify.write_refined(record, path, "test", "abc1234")
    monkeypatch.setattr(tables, "REFINED", path)
    tables.refined_file.cache_clear()
    try:
        base = tables.base_axes("nfet_01v8", "ac")
        final = tables.axes("nfet_01v8", "ac")
        assert len(final[0]) == len(base[0]) + 1 and len(final[1]) == len(base[1]) + 2
        assert -1.05 in final[0] and 0.15 in final[1] and 0.25 in final[1]
        assert len(tables.axes("nfet_01v8", "dc")[1]) == len(tables.base_axes("nfet_01v8", "dc")[1])
        assert jobs.pair_temps("nfet_01v8") == (-40.0, -10.7, 27.0, 125.0)
        assert tables.axes("pfet_01v8", "ac")[0].tolist() == tables.base_axes("pfet_01v8", "ac")[0].tolist()
    finally:
        tables.refined_file.cache_clear()


def test_a_refined_point_outside_the_axis_is_refused(tmp_path, monkeypatch):
    path = tmp_path / "refined.toml"
    grid = {"gs": [2.5], "ds": [], "sb": [], "probes": 1, "passes": 1, "refused": []}
    verify.write_refined({"sky130_fd_pr__nfet_01v8": {"w": 0.65, "l": 0.15, "temperatures": [],
                                                      "temperature_probes": 0, "ac": grid,
                                                      "dc": grid}}, path, "test", "abc1234")
    monkeypatch.setattr(tables, "REFINED", path)
    tables.refined_file.cache_clear()
    try:
        with pytest.raises(tables.TableError, match="outside the axis"):
            tables.axes("nfet_01v8", "ac")
    finally:
        tables.refined_file.cache_clear()


# DC runs on any axes

def test_even_runs_split_an_axis_into_stepped_runs_and_single_points():
    axis = np.array([0.0, 0.01, 0.025, 0.05, 0.075, 0.1, 0.1234, 0.2, 0.3, 0.4])
    runs = [(r, s) for r, s in tables.even_runs(axis)]
    assert runs == [([0], None), ([1], None), ([2, 3, 4, 5], 0.025), ([6], None),
                    ([7, 8, 9], 0.1)]


def test_dc_range_pads_the_stop_and_writes_a_single_point():
    assert tables.dc_range(0.0, 1.0, 0.25) == "0 1.00025 0.25"
    assert tables.dc_range(0.5123, 0.5123, None) == "0.5123 0.5123 1"


def test_gs_runs_keep_the_base_pieces_and_split_the_rest():
    base = tables.base_axes("nfet_01v8", "dc")[0]
    added = np.sort(np.concatenate([base, [-1.05, 0.5123]]))
    runs = tables._gs_runs("sky130_fd_pr__nfet_01v8", added)
    covered = sorted(i for rows, _ in runs for i in rows)
    assert covered == list(range(len(added)))
    assert len(runs) == 4
    assert runs[0][1] == tables.dc_range(-1.95 - 0.05, -0.4, 0.1) or runs[0][1].endswith(" 0.1")


class FakeDirect:
    """Stands in for the direct runs: Id = Vds exp(f(Vgs)) with a bend at Vgs = 0.55 V, where
    ln Id turns from slope 10 to slope 30 per volt, so splines miss near it."""

    runs = []

    def __init__(self, session, flavour, w, l, process, grid, build="build"):
        self.grid = grid

    def sweep(self, temp, point_axes, purpose):
        FakeDirect.runs.append((purpose, tuple(len(a) for a in point_axes)))
        gs, ds, sb = np.meshgrid(*point_axes, indexing="ij")
        exponent = 10 * gs + 20 * np.maximum(gs - 0.55, 0) - 0.5 * sb
        return {"id": np.maximum(ds, 0) * np.exp(exponent) * 1e-6 + 0.0 * ds,
                "gm": 0 * gs, "gds": 0 * gs + 1e-6, "gmb": 0 * gs}


def test_refinement_adds_the_centres_that_miss_and_only_those(monkeypatch):
    axes = (np.round(np.arange(0.0, 1.01, 0.1), 9), np.array([0.0, 0.05, 0.1, 0.2, 0.4]),
            np.array([0.0, 0.5, 1.0, 1.5]))
    monkeypatch.setattr(verify, "Direct", FakeDirect)
    monkeypatch.setattr(tables, "base_axes", lambda flavour, grid: axes)
    FakeDirect.runs = []
    found = verify.refine_job(None, "sky130_fd_pr__nfet_01v8", 0.65, 0.15, "dc")
    added = found["added"]
    # only Vgs gains points, and only within the two intervals each side of the bend at
    # 0.55 V that the cubic's ringing reaches
    assert added["ds"] == [] and added["sb"] == []
    assert 0.55 in added["gs"] and all(0.3 < x < 0.8 for x in added["gs"])
    assert 1 <= found["passes"] <= verify.PASSES
    # the first pass probes every interval of each axis, later passes only the new halves
    assert FakeDirect.runs[0] == ("refinement base", (11, 5, 4))
    assert FakeDirect.runs[1] == ("refinement probe", (10, 5, 4))
    later = [shape for purpose, shape in FakeDirect.runs[4:] if purpose == "refinement probe"]
    assert all(shape[0] <= 2 * len(added["gs"]) for shape in later)
    # with a smooth device nothing is added
    monkeypatch.setattr(FakeDirect, "sweep", lambda self, temp, point_axes, purpose: {
        "id": np.meshgrid(*point_axes, indexing="ij")[1] * 1e-6})
    smooth = verify.refine_job(None, "sky130_fd_pr__nfet_01v8", 0.65, 0.15, "dc")
    assert smooth["added"] == {"gs": [], "ds": [], "sb": []} and smooth["passes"] == 1


def test_gate_jobs_put_the_5_v_flavours_and_the_most_temperatures_first():
    names = [job.name for job in verify.gate_jobs(jobs.pairs())]
    assert len(names) == 4 * len(kit.FLAVOURS) and len(set(names)) == len(names)
    first = [n for n in names if "g5v0d10v5" in n]
    assert names[:len(first)] == first
    short = [n.split("_", 1)[1].rsplit("_", 1)[0].replace("width_", "") for n in names]
    temps = [len(jobs.pair_temps(kit.flavour(s).name)) for s in short[len(first):]]
    assert temps == sorted(temps, reverse=True)
