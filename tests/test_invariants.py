"""Invariants of written device tables: each rule at its limit, the worst bias and size, the
threshold, refused tables, the pending list, the report, and one real sweep."""

import hashlib
import json

import numpy as np
import pytest

from conftest import link_tables
from flintcv import devices, invariants, jobs, kit, tables
from flintcv.invariants import InvariantError

FLAVOUR, W, L, PROCESS, TEMP = "nfet_01v8", 0.65, 0.15, "tt", 27.0
FF = 1e-15
VT = 0.4873
SLOPE = 0.09

AC_AXES = (np.array([-1.95, -1.0, -0.3, 0.0, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.8, 1.95]),
           np.array([0.0, 0.05, 0.3, 0.6, 1.0, 1.5, 1.8, 1.95]), np.array([-0.1, 0.0, 0.8, 1.95]))
DC_AXES = (np.round(np.arange(-1.95, 1.95 + 1e-9, 0.05), 9), np.array([0.0, 0.01, 0.05, 0.5, 1.8]),
           np.array([-0.1, 0.0, 0.8]))
PROVENANCE = {"cache_key": "synthetic", "models": {}, "ngspice": "none", "bin": "synthetic"}

# pair capacitances away from the gate, in fF
OTHER_PAIRS = {(0, 2): 0.05, (0, 3): 0.3, (2, 3): 0.3}


def index(axis, value):
    return int(np.flatnonzero(np.isclose(axis, value))[0])


def bias(vgs, vds, vsb):
    return tuple(index(a, v) for a, v in zip(AC_AXES, (vgs, vds, vsb)))


def gate_row():
    """Cgs, Cgd and Cgb in fF on the AC grid of a device with Vt = VT: overlap and body
    below threshold, the channel split evenly in the linear region and to the source in
    saturation. Every rule holds with room."""
    gs, ds, _ = np.meshgrid(*AC_AXES, indexing="ij")
    on = gs > VT
    saturated = on & (ds > gs - VT)
    cgs = np.where(gs < VT - 0.3, 0.1, 0.15)
    cgd = cgs.copy()
    cgb = np.where(gs < VT - 0.3, 0.4, 0.2)
    cgs = np.where(on, np.where(saturated, 0.5, 0.35), cgs)
    cgd = np.where(on, np.where(saturated, 0.1, 0.35), cgd)
    cgb = np.where(on, 0.05, cgb)
    return cgs, cgd, cgb


def matrices(cgs, cgd, cgb):
    """Capacitance matrices (gs, ds, sb, 3, 4, 4) in farads from pair capacitances, each row
    summing to zero, the same at the three frequencies."""
    pairs = {(0, 1): cgd, (1, 2): cgs, (1, 3): cgb}
    pairs.update({k: np.full(cgs.shape, v) for k, v in OTHER_PAIRS.items()})
    c = np.zeros(cgs.shape + (4, 4))
    for (i, j), value in pairs.items():
        c[..., i, j] = c[..., j, i] = -value
    for i in range(4):
        c[..., i, i] = -c[..., i, :].sum(axis=-1)
    return np.repeat(c[..., None, :, :], 3, axis=-3) * FF


def current(gs, ds, w=W, l=L, vt=VT):
    """Id of an exponential device that carries 100 nA x W/L at Vgs = vt and Vds = 50 mV."""
    shape = 1 - np.exp(-ds / 0.02585)
    return 100e-9 * w / l * np.exp((gs - vt) / SLOPE) * shape / (1 - np.exp(-0.05 / 0.02585))


def provenance(flavour, grid, w, l):
    name, nodes = ("d0", ("d_0_d", "g_0_d", "s_0_d", "b_0_d")) if grid == "ac" else ("m", "dg0b")
    return {**PROVENANCE, "instance": devices.instance(name, *nodes, flavour, w, l)}


def write(build, c=None, w=W, l=L, temp=TEMP, dc_current=None):
    """Both grids of a synthetic table; the AC grid from `c` or the clean gate row."""
    if c is None:
        c = matrices(*gate_row())
    tables.write_grid(build, FLAVOUR, w, l, PROCESS, temp, "ac", AC_AXES,
                      {"c": c, "g": np.zeros_like(c)}, provenance(FLAVOUR, "ac", w, l))
    gs, ds, _ = np.meshgrid(*DC_AXES, indexing="ij")
    id_ = current(gs, ds, w, l) if dc_current is None else dc_current(gs, ds)
    dc = {"id": id_, "gm": id_ / SLOPE + 1e-12, "gds": 1e-6 + 0 * gs, "gmb": 0.2 * id_ / SLOPE}
    tables.write_grid(build, FLAVOUR, w, l, PROCESS, temp, "dc", DC_AXES, dc,
                      provenance(FLAVOUR, "dc", w, l))


def records_of(build, w=W, l=L, temp=TEMP):
    return {r["rule"]: r for r in invariants.check([(FLAVOUR, w, l, PROCESS, temp)], build)}


# spoils: each moves one bias by `share` of its rule's limit past (share > 1) or short of it

def spoil_frequency(share):
    c = matrices(*gate_row())
    at = bias(1.0, 1.0, 0.0)
    cgg = c[at + (1, 1, 1)]
    c[at + (0, 1, 2)] -= share * 0.01 * cgg
    return c, at


def spoil_charge(share):
    c = matrices(*gate_row())
    at = bias(1.0, 1.0, 0.8)
    # Cgg above the sum by the share of the limit, as a share of Cgg
    c[at + (slice(None), 1, 1)] /= 1 - share * 0.001
    return c, at


def spoil_saturation(share):
    cgs, cgd, cgb = gate_row()
    at = bias(1.0, 1.0, 0.0)
    cgd[at] = cgd[bias(0.0, 1.0, 0.0)] * (1 - share * 0.10)
    return matrices(cgs, cgd, cgb), at


def spoil_cutoff(share):
    cgs, cgd, cgb = gate_row()
    at = bias(0.0, 0.6, 0.0)
    # Cgb short of Cgs by a share of a thousandth
    cgs[at] = cgb[at] * (1 + (share - 1) * 1e-3)
    return matrices(cgs, cgd, cgb), at


def spoil_linear(share):
    cgs, cgd, cgb = gate_row()
    at = bias(1.2, 1.8, 0.0)
    low = bias(1.2, 0.0, 0.0)
    target = (cgs[at] + cgd[at] + cgb[at]) * (1 - (share - 1) * 1e-3)
    factor = target / (cgs[low] + cgd[low] + cgb[low])
    for row in (cgs, cgd, cgb):
        row[low] *= factor
    return matrices(cgs, cgd, cgb), at


SPOILS = {"frequency": spoil_frequency, "charge": spoil_charge, "saturation": spoil_saturation,
          "cutoff": spoil_cutoff, "linear-against-saturation": spoil_linear}


# threshold

def test_threshold_of_an_exponential_current_is_the_hand_value():
    gs, ds, _ = np.meshgrid(*DC_AXES, indexing="ij")
    assert invariants.threshold(DC_AXES, current(gs, ds), W, L, "here") == pytest.approx(VT, abs=1e-9)
    # W/L sets the target: twice as wide at the same current reaches it SLOPE ln 2 later
    assert invariants.threshold(DC_AXES, current(gs, ds), 2 * W, L, "here") == pytest.approx(
        VT + SLOPE * np.log(2), abs=1e-9)


def test_threshold_interpolates_ln_id_between_its_neighbours():
    axes = (np.array([0.0, 0.1, 0.2, 0.3]), np.array([0.0, 0.05]), np.array([0.0, 0.5]))
    column = np.array([1e-9, 1e-8, 1e-6, 1e-5])
    id_ = np.broadcast_to(column[:, None, None], (4, 2, 2))
    # 100 nA lies halfway in ln between 10 nA and 1 uA
    assert invariants.threshold(axes, id_, 1.0, 1.0, "here") == pytest.approx(0.15, abs=1e-12)


@pytest.mark.parametrize("column, message", [
    ([1e-9, 2e-9, 3e-9, 4e-9], "stays below the threshold current 100 nA from 0 to 0.3 V, so it "
                               "never crosses it"),
    ([1e-6, 2e-6, 3e-6, 4e-6], "stays at or above the threshold current"),
    ([1e-9, 1e-6, 1e-9, 1e-6], "does not rise through the threshold current 100 nA once"),
    ([1e-6, 1e-9, 1e-9, 1e-9], "does not rise through"),
])
def test_threshold_refuses_a_current_that_does_not_cross_once(column, message):
    axes = (np.array([0.0, 0.1, 0.2, 0.3]), np.array([0.0, 0.05]), np.array([0.0, 0.5]))
    id_ = np.broadcast_to(np.array(column)[:, None, None], (4, 2, 2))
    with pytest.raises(InvariantError, match=f"here: .*{message}"):
        invariants.threshold(axes, id_, 1.0, 1.0, "here")


def test_threshold_needs_50_mv_and_zero_body_bias_on_the_dc_axes():
    axes = (np.array([0.0, 0.1]), np.array([0.0, 0.1]), np.array([0.0, 0.5]))
    with pytest.raises(InvariantError, match="the DC Vds axis has no point at 0.05 V"):
        invariants.threshold(axes, np.ones((2, 2, 2)), 1.0, 1.0, "here")


def test_a_written_table_whose_current_never_reaches_the_target_fails(tmp_path):
    write(tmp_path, dc_current=lambda gs, ds: 1e-9 * (1 - np.exp(-ds / 0.02585)) + 0 * gs)
    dc = tables.table_path(FLAVOUR, W, L, PROCESS, TEMP, "dc", tmp_path)
    with pytest.raises(InvariantError, match=rf"nfet_01v8 0.65/0.15 tt 27 C \({dc}\): Id at Vds = "
                                             r"50 mV, Vsb = 0 stays below .* never crosses it"):
        invariants.check([(FLAVOUR, W, L, PROCESS, TEMP)], tmp_path)


# the rules at their limits

def test_the_clean_table_meets_every_rule(tmp_path):
    write(tmp_path)
    found = records_of(tmp_path)
    assert list(found) == list(invariants.RULES)
    assert all(r["met"] for r in found.values())
    assert found["frequency"]["margin"] == pytest.approx(1.0)
    assert found["cutoff"]["margin"] == pytest.approx(100 * 0.3 / 0.6, rel=1e-5)
    assert found["linear-against-saturation"]["margin"] == pytest.approx(100 * (0.75 / 0.65 - 1),
                                                                         rel=1e-5)
    assert found["cutoff"]["vt"] == pytest.approx(VT, abs=1e-5)
    assert invariants.problems(found.values(), []) == []


@pytest.mark.parametrize("rule", invariants.RULES)
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_each_rule_just_inside_and_just_past_its_limit(tmp_path, rule, share):
    c, at = SPOILS[rule](share)
    write(tmp_path, c)
    found = records_of(tmp_path)
    record = found[rule]
    inside = share < 1
    assert record["met"] is inside
    assert (record["margin"] > 0) is inside
    assert record["bias"] == [float(a[i]) for a, i in zip(AC_AXES, at)]
    limit = {"frequency": 1.0, "charge": 0.1, "saturation": 10.0}.get(rule)
    if limit is not None:
        assert record["margin"] == pytest.approx(limit * (1 - share), rel=0.05)
    assert all(r["met"] for name, r in found.items() if name != rule)

    lines = invariants.problems(found.values(), [])
    if inside:
        assert lines == []
    else:
        assert len(lines) == 1
        assert lines[0].startswith(f"MISS {rule} of nfet_01v8 0.65/0.15 tt 27 C: ")
        assert lines[0].endswith(f"the pending list has no row invariant:{rule}:nfet_01v8")


def test_a_frequency_miss_leaves_its_bias_out_of_the_other_rules(tmp_path):
    c, at = spoil_frequency(1.01)
    # the same bias also breaks the charge rule, which must not count it
    c[at + (slice(None), 1, 1)] *= 1.01
    c[at + (0, 1, 2)] -= 0.02 * c[at + (1, 1, 1)]
    write(tmp_path, c)
    found = records_of(tmp_path)
    assert not found["frequency"]["met"] and found["frequency"]["failed"] == 1
    assert found["charge"]["met"]


def test_equal_cgg_at_both_ends_of_vds_misses(tmp_path):
    c, _ = spoil_linear(1.0)
    write(tmp_path, c)
    record = records_of(tmp_path)["linear-against-saturation"]
    assert record["margin"] == pytest.approx(0, abs=1e-4)
    # written to seven figures, so the tie itself is built in memory
    cgs, cgd, cgb = gate_row()
    low, top = bias(1.2, 0.0, 0.0), bias(1.2, 1.8, 0.0)
    for row in (cgs, cgd, cgb):
        row[low] = row[top]
    margin, _, _ = invariants.margins("linear-against-saturation", matrices(cgs, cgd, cgb),
                                      np.zeros(cgs.shape, bool), AC_AXES, VT, 1.8, "here")
    assert margin[top] == 0 and not invariants.meets("linear-against-saturation", margin[top])
    assert invariants.meets("cutoff", 0.0) and not invariants.meets("cutoff", None)


def test_body_biased_planes_are_reported_and_do_not_gate(tmp_path):
    cgs, cgd, cgb = gate_row()
    # cutoff broken by 20% of Cgg at Vsb = 1.95 V, saturation by 30% at Vsb = 0.8 V
    at_cutoff, at_saturation = bias(0.0, 0.6, 1.95), bias(1.0, 1.0, 0.8)
    cgs[at_cutoff] = cgb[at_cutoff] + 0.12
    cgd[at_saturation] = 0.13
    write(tmp_path, matrices(cgs, cgd, cgb))
    found = records_of(tmp_path)
    assert all(r["met"] for r in found.values())
    cutoff, saturation = found["cutoff"], found["saturation"]
    assert not cutoff["body"]["met"] and cutoff["body"]["bias"] == [0.0, 0.6, 1.95]
    assert cutoff["body"]["margin"] == pytest.approx(-100 * 0.12 / (0.52 + 0.1 + 0.4), rel=1e-5)
    assert not saturation["body"]["met"] and saturation["body"]["margin"] == pytest.approx(-20)
    assert found["frequency"]["body"] is None and found["charge"]["body"] is None
    assert invariants.problems(found.values(), []) == []
    assert "body-biased planes, not gated" in invariants.line(cutoff)
    assert invariants.line(cutoff).endswith("outside the rule")


# the worst bias and the worst size

@pytest.mark.parametrize("rule, first, second, values", [
    ("cutoff", (0.0, 0.6, 0.0), (-1.0, 1.5, 0.0), (0.41, 0.43)),
    ("saturation", (1.0, 1.0, 0.0), (1.4, 1.5, 0.0), (0.115, 0.083)),
])
def test_the_worst_bias_is_picked_in_both_orders(tmp_path, rule, first, second, values):
    for order, (a, b) in enumerate(((first, second), (second, first))):
        cgs, cgd, cgb = gate_row()
        row = cgs if rule == "cutoff" else cgd
        row[bias(*a)], row[bias(*b)] = values
        build = tmp_path / str(order)
        write(build, matrices(cgs, cgd, cgb))
        record = records_of(build)[rule]
        assert not record["met"]
        # the second value is further from the bound in both cases
        assert record["bias"] == list(b)


def test_the_worst_size_is_picked_in_both_orders(tmp_path):
    sizes = (0.65, 0.9)
    for case, values in enumerate(((0.41, 0.43), (0.43, 0.41))):
        build = tmp_path / str(case)
        for w, value in zip(sizes, values):
            cgs, cgd, cgb = gate_row()
            cgs[bias(0.0, 0.6, 0.0)] = value
            write(build, matrices(cgs, cgd, cgb), w=w)
        expected = sizes[values.index(0.43)]
        points = [(FLAVOUR, w, L, PROCESS, TEMP) for w in sizes]
        for ordered in (points, points[::-1]):
            records = invariants.check(ordered, build)
            picked = invariants.worst_of(records)
            worst = picked[(kit.flavour(FLAVOUR).name, PROCESS, TEMP, "cutoff")]["worst"]
            assert worst["w"] == expected and not worst["met"]
            text = invariants.report(records, "flint-cv invariants", "abc1234")
            assert f"| nfet_01v8 | tt | 27 | cutoff | {expected:g}/0.15 | -3.226 |" in text


def test_worst_of_ranks_a_rule_with_no_bias_below_any_margin():
    base = {"flavour": "sky130_fd_pr__nfet_01v8", "process": "tt", "temp": 27.0, "rule": "cutoff",
            "l": 0.15, "met": True, "body": None}
    some = {**base, "w": 0.65, "margin": -50.0, "bias": [0, 0, 0]}
    none = {**base, "w": 0.9, "margin": None, "bias": None, "met": False}
    for records in ([some, none], [none, some]):
        assert invariants.worst_of(records)[("sky130_fd_pr__nfet_01v8", "tt", 27.0, "cutoff")][
            "worst"]["w"] == 0.9


# refused tables

def test_a_missing_table_fails_naming_the_file(tmp_path):
    write(tmp_path)
    for grid, suffix in (("ac", ".npz"), ("dc", ".json")):
        write(tmp_path)
        path = tables.table_path(FLAVOUR, W, L, PROCESS, TEMP, grid, tmp_path).with_suffix(suffix)
        path.unlink()
        with pytest.raises(InvariantError, match=rf"invariants of nfet_01v8 0.65/0.15 tt 27 C could "
                                                 rf"not run: table file not found: {path}"):
            invariants.check([(FLAVOUR, W, L, PROCESS, TEMP)], tmp_path)


def test_a_garbled_table_fails_naming_the_file(tmp_path):
    write(tmp_path)
    path = tables.table_path(FLAVOUR, W, L, PROCESS, TEMP, "ac", tmp_path)
    side = path.with_suffix(".json")

    # an archive cut short, its sidecar hash brought up to date so that the read itself fails
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    meta = json.loads(side.read_text())
    meta["file_sha256"] = hashlib.sha256(path.read_bytes()).hexdigest()
    side.write_text(json.dumps(meta))
    with pytest.raises(InvariantError, match=rf"could not run: {path}: "):
        invariants.check([(FLAVOUR, W, L, PROCESS, TEMP)], tmp_path)

    # a sidecar that is not JSON
    write(tmp_path)
    side.write_text(side.read_text()[:-20])
    with pytest.raises(InvariantError, match=rf"could not run: {side}: not a JSON sidecar"):
        invariants.check([(FLAVOUR, W, L, PROCESS, TEMP)], tmp_path)

    # an archive changed after writing
    write(tmp_path)
    data = bytearray(path.read_bytes())
    data[-40] ^= 0x01
    path.write_bytes(bytes(data))
    with pytest.raises(InvariantError, match=rf"could not run: {path}: contents differ"):
        invariants.check([(FLAVOUR, W, L, PROCESS, TEMP)], tmp_path)


def test_no_points_fail():
    with pytest.raises(InvariantError, match="no tables"):
        invariants.check([], "build")


# the pending list and the entry point

def test_pending_rows_stand_under_misses_and_go_stale(tmp_path):
    c, _ = spoil_cutoff(1.5)
    write(tmp_path, c)
    records = list(records_of(tmp_path).values())
    key = "invariant:cutoff:nfet_01v8"
    assert invariants.record_key(records[3]) == key
    assert invariants.problems(records, [key]) == []
    assert invariants.problems(records, [key, "invariant:cutoff:pfet_01v8", "part:invariants"]) == []

    stale = "invariant:charge:nfet_01v8"
    lines = invariants.problems(records, [key, stale, "invariant:cutof:nfet_01v8"])
    assert lines[0] == ("pending row invariant:cutof:nfet_01v8 names no invariant "
                        "(known: frequency, charge, saturation, cutoff, linear-against-saturation)")
    assert lines[1] == ("charge of nfet_01v8 is met at all 1 tables checked, so nothing stands "
                        f"under the pending row {stale}; remove the row")
    assert len(lines) == 2
    # a smaller run than the default job does not judge staleness
    assert invariants.problems(records, [key, stale], stale=False) == []


def test_one_flavour_row_covers_every_table_of_the_flavour(tmp_path):
    c, _ = spoil_cutoff(1.5)
    write(tmp_path, c)
    records = list(records_of(tmp_path).values())
    other = [dict(r, temp=-40.0, process="ss") for r in records]
    key = "invariant:cutoff:nfet_01v8"
    assert invariants.problems(records + other, [key]) == []
    lines = invariants.problems(records + other, [])
    assert len(lines) == 2 and all(line.endswith(f"has no row {key}") for line in lines)


def test_main_check_prints_writes_the_report_and_returns_problems(tmp_path, capsys):
    build = tmp_path / "build"
    c, _ = spoil_linear(3.0)
    write(build, c)
    pending = tmp_path / "pending"
    pending.write_text("# rows\npart:invariants  not built yet\n")
    points = [(FLAVOUR, W, L, PROCESS, TEMP), (FLAVOUR, W, L, PROCESS, -40.0)]
    report = tmp_path / "reports" / "invariants.md"
    found = invariants.main_check(points, build, pending, report, "flint-cv invariants")
    assert found[0].startswith("invariants of nfet_01v8 0.65/0.15 tt -40 C could not run: table "
                               "file not found: ")
    assert found[1].startswith("MISS linear-against-saturation of nfet_01v8 0.65/0.15 tt 27 C: "
                               "Cgg at Vds = 0 is -0.2% from Cgg at Vds = 1.8 V at Vgs 1.2, Vsb 0 V")
    assert len(found) == 2
    out = capsys.readouterr().out
    assert "  MISS linear-against-saturation of nfet_01v8 0.65/0.15 tt 27 C" in out
    # met rules are not printed, only written to the report
    assert "  cutoff of nfet_01v8 0.65/0.15 tt 27 C: " not in out
    assert out.splitlines()[-1] == "invariants: 2 tables, 2 problems"
    text = report.read_text()
    assert "| nfet_01v8 | tt | 27 | linear-against-saturation | 0.65/0.15 | -0.200 | 1.2, 1.8, 0 | MISS |" in text
    assert "Made by `flint-cv invariants` at commit " in text
    assert "| nfet_01v8 0.65/0.15 tt 27 C | 0.4873 |" in text

    pending.write_text("invariant:linear-against-saturation:nfet_01v8  Cgg -0.2%\n")
    assert len(invariants.main_check(points[:1], build, pending, report)) == 0
    pending.unlink()
    with pytest.raises(Exception, match="pending list not found"):
        invariants.main_check(points[:1], build, pending, report)


# a real sweep

SWEPT = ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
SWEPT_TEMPS = (-40.0, 27.0)


@pytest.fixture(scope="module")
def swept(tmp_path_factory, shared_tables):
    # the shared tables were swept by the same jobs, so these keep them as written
    build = link_tables(shared_tables, tmp_path_factory.mktemp("swept"))
    _, failed = jobs.run_devices([SWEPT], ["tt_025C_1v80"], build, workers=2, grids=("ac", "dc"))
    assert failed == {}
    records = invariants.check([SWEPT + ("tt", t) for t in SWEPT_TEMPS], build)
    for record in records:
        print(invariants.line(record))
    return records


def cutoff_reason():
    return ("the cutoff rule misses on the correct nfet_01v8 0.65/0.15 table at tt: Cgb less the "
            "larger of Cgs and Cgd is -7.97% of Cgg at 27 C (Vgs 0.4 V, Vt 0.729 V) and -0.398% "
            "at -40 C (Vgs 0.45 V, Vt 0.783 V), both at Vds = 0, Vsb = 0 (pending "
            "invariant:cutoff:nfet_01v8)")


@pytest.mark.slow
@pytest.mark.parametrize("rule", [
    "frequency", "charge", "saturation",
    pytest.param("cutoff", marks=pytest.mark.xfail(strict=True, reason=cutoff_reason())),
    "linear-against-saturation"])
def test_a_real_nfet_table_meets_the_rules(swept, rule):
    found = [r for r in swept if r["rule"] == rule]
    assert len(found) == len(SWEPT_TEMPS)
    for record in found:
        assert record["met"], invariants.line(record)


@pytest.mark.slow
def test_the_gate_row_closes_at_zero_vgs_and_vds(tmp_path):
    # With Vds = 0 taken at exactly 0 V, the four copies of this bias did not all take BSIM4's
    # forward mode, and the gate row failed to close by 48% of Cgg at Vsg = Vsd = 0, Vbs = -0.1 V.
    device = ("sky130_fd_pr__pfet_01v8", 1.0, 0.15)
    sets = [jobs.TableSet(*device, "ss", (125.0,))]
    _, failed = jobs.run_sets(sets, tmp_path, workers=2, grids=("ac", "dc"))
    assert failed == {}
    records = {r["rule"]: r for r in invariants.check([device + ("ss", 125.0)], tmp_path)}
    assert records["charge"]["met"], invariants.line(records["charge"])
    _, (gs, ds, sb), arrays = tables.read_grid(*device, "ss", 125.0, "ac", tmp_path)
    row = arrays["c"][list(gs).index(0.0), 0, 0, 1, 1, :]
    assert abs(row.sum()) < 1e-3 * row[1]
