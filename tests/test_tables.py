import hashlib
import json
import math
import re
import types

import numpy as np
import pytest
from scipy.interpolate import make_interp_spline

from conftest import link_tables
from flintcv import devices, jobs, junction, kit, netlist, spice, tables
from flintcv.tables import TableError

W, L, PROCESS = 0.65, 0.15, "tt"

# small synthetic grids, unevenly stepped, with the standard axis ends
AC_AXES = (np.array([-1.95, -0.3, 0.2, 0.9, 1.95]), np.array([0.0, 0.5, 1.2, 1.95]),
           np.array([-0.1, 0.6, 1.95]))
DC_AXES = (np.array([-1.95, -0.9, -0.3, 0.1, 0.5, 1.0, 1.4, 1.95]),
           np.array([0.0, 0.1, 0.4, 0.9, 1.5, 1.95]), np.array([-0.1, 0.3, 0.8, 1.4, 1.95]))
PROVENANCE = {"cache_key": "synthetic", "models": {}, "ngspice": "none", "bin": "synthetic"}

rng = np.random.default_rng(7)
COEFFICIENTS = rng.uniform(0.5, 2.0, size=(4, 4, 8))


def multilinear(gs, ds, sb):
    """Capacitance matrices trilinear in the three voltages, every entry its own coefficients."""
    terms = np.stack([20 * np.ones_like(gs), gs, ds, sb, gs * ds, ds * sb, gs * sb, gs * ds * sb], -1)
    return 1e-16 * np.einsum("...k,ijk->...ij", terms, COEFFICIENTS)


def ln_ratio(gs, ds, sb):
    """ln(Id / Vds), a cubic in each voltage."""
    return (-20 + 8 * gs - 1.5 * gs ** 2 + 0.4 * gs ** 3 - 0.7 * ds + 0.3 * ds ** 2 - 0.1 * ds ** 3
            - 0.9 * sb + 0.2 * sb ** 2 + 0.05 * sb ** 3 + 0.3 * gs * ds - 0.2 * gs * sb
            + 0.1 * gs * ds * sb)


def gm_of(gs, ds, sb):
    return 1e-5 * (2 + gs + 0.5 * gs ** 2 - 0.2 * gs ** 3 + 0.3 * ds - 0.1 * ds ** 3 + 0.4 * sb * gs)


def gmb_of(gs, ds, sb):
    return 1e-6 * (1 + 0.5 * gs - 0.3 * sb + 0.2 * sb ** 3 + 0.1 * ds ** 2 * gs)


def provenance(flavour, grid):
    """Synthetic provenance with the instance line that the grid's deck would hold."""
    name, nodes = ("d0", ("d_0_d", "g_0_d", "s_0_d", "b_0_d")) if grid == "ac" else ("m", "dg0b")
    return {**PROVENANCE, "instance": devices.instance(name, *nodes, flavour, W, L)}


def write_synthetic(build, flavour="nfet_01v8", temp=27.0, scale=1.0, spoil=None):
    """Both grids of a synthetic table; `spoil` moves Cgg at 0.9 MHz by 5% at one AC index."""
    gs, ds, sb = np.meshgrid(*AC_AXES, indexing="ij")
    c = np.repeat(multilinear(gs, ds, sb)[..., None, :, :], 3, axis=-3) * scale
    g = np.repeat((2e-6 * multilinear(gs, ds, sb) / 1e-16)[..., None, :, :], 3, axis=-3)
    if spoil is not None:
        c[spoil + (0, 1, 1)] *= 1.05
    tables.write_grid(build, flavour, W, L, PROCESS, temp, "ac", AC_AXES, {"c": c, "g": g},
                      provenance(flavour, "ac"))
    gs, ds, sb = np.meshgrid(*DC_AXES, indexing="ij")
    ratio = np.exp(ln_ratio(gs, ds, sb))
    dc = {"id": scale * ds * ratio, "gm": scale * gm_of(gs, ds, sb),
          "gds": scale * np.exp(ln_ratio(gs, 0 * ds, sb)) * (1 + 0.3 * ds ** 2),
          "gmb": scale * gmb_of(gs, ds, sb)}
    tables.write_grid(build, flavour, W, L, PROCESS, temp, "dc", DC_AXES, dc, provenance(flavour, "dc"))
    return dc


def trilinear_by_hand(grid_axes, values, point):
    weights = []
    for axis, x in zip(grid_axes, point):
        i = max(min(np.searchsorted(axis, x) - 1, len(axis) - 2), 0)
        t = (x - axis[i]) / (axis[i + 1] - axis[i])
        weights.append((i, t))
    (i, a), (j, b), (k, c) = weights
    total = 0
    for di, wi in ((0, 1 - a), (1, a)):
        for dj, wj in ((0, 1 - b), (1, b)):
            for dk, wk in ((0, 1 - c), (1, c)):
                total = total + wi * wj * wk * values[i + di, j + dj, k + dk]
    return total


def splines_in_turn(values, point):
    """Not-a-knot cubic splines along Vsb, then Vds, then Vgs, at one point."""
    gs, ds, sb = DC_AXES
    plane = [[make_interp_spline(sb, values[i, j], k=3)(point[2]) for j in range(len(ds))]
             for i in range(len(gs))]
    line = [make_interp_spline(ds, plane[i], k=3)(point[1]) for i in range(len(gs))]
    return float(make_interp_spline(gs, line, k=3)(point[0]))


# axes

def test_axes_of_both_grids():
    gs, ds, sb = tables.base_axes("nfet_01v8", "ac")
    # the 1.8 V devices are swept to 2.0 V, 50 mV above the highest corner supply
    assert (len(gs), len(ds), len(sb)) == (64, 24, 7)
    assert list(ds[:5]) == [0.0, 0.01, 0.025, 0.05, 0.1] and list(ds[-2:]) == [1.9, 2.0]
    assert list(sb) == [-0.1, 0.0, 0.4, 0.8, 1.2, 1.6, 2.0]
    gs, ds, sb = tables.base_axes("pfet_01v8_hvt", "dc")
    assert (len(gs), len(ds), len(sb)) == (202, 82, 22)
    assert gs[0] == -2.0 and gs[-1] == 2.0 and ds[-1] == 2.0 and list(sb[:3]) == [-0.1, 0.0, 0.1]
    gs, ds, sb = tables.base_axes("nfet_g5v0d10v5", "dc")
    assert gs[-1] - gs[-2] == pytest.approx(0.025) and list(ds[:3]) == [0.0, 0.02, 0.05]
    assert gs[0] == -5.5 and gs[-1] == ds[-1] == sb[-1] == 5.5
    with pytest.raises(TableError, match="unknown grid"):
        tables.axes("nfet_01v8", "tran")
    with pytest.raises(kit.KitError, match="unknown device flavour 'nokit'"):
        tables.axes("nokit", "ac")


@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
@pytest.mark.parametrize("grid", tables.GRIDS)
def test_final_axes_hold_the_base_axes_and_the_refined_points(flavour, grid):
    base, final = tables.base_axes(flavour, grid), tables.axes(flavour, grid)
    entry = tables.refined(flavour)
    assert entry is not None, f"{flavour} has no refinement record in flintcv/refined.toml"
    for b, f, key in zip(base, final, tables.AXIS_KEYS):
        assert set(np.round(b, 9)) <= set(np.round(f, 9))
        assert sorted(set(np.round(f, 9)) - set(np.round(b, 9))) == sorted(
            round(x, 9) for x in entry[grid][key])
        assert (np.diff(f) > 0).all() and f[0] == b[0] and f[-1] == b[-1]


@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
@pytest.mark.parametrize("grid", tables.GRIDS)
def test_vgs_runs_from_minus_the_supply_coarse_below_the_fine_start(flavour, grid):
    # a stacked device that is off sees Vgs near -VDD (o22ai_1 MNB0 at -1.36 V at tt)
    supply = kit.flavour(flavour).supply
    scale = 2.0 if supply > 2.0 else 1.0
    gs = tables.axes(flavour, grid)[0]
    assert gs[0] == -supply and gs[-1] == supply
    coarse = gs[gs < tables.FINE_START - 1e-9]
    fine = gs[gs >= tables.FINE_START - 1e-9]
    assert fine[0] == tables.FINE_START
    assert np.allclose(np.diff(coarse), tables.COARSE * scale)
    assert np.allclose(np.diff(fine), {"ac": 0.05, "dc": 0.0125}[grid] * scale)
    assert 0 < tables.FINE_START - coarse[-1] <= tables.COARSE * scale + 1e-9
    pieces = tables.gs_pieces(flavour, grid)
    assert [(p[0], p[1]) for p in pieces] == [(coarse[0], coarse[-1]), (fine[0], fine[-1])]


# interpolation

def test_capacitance_is_trilinear_off_grid(tmp_path):
    write_synthetic(tmp_path)
    table = tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path)
    gs, ds, sb = np.meshgrid(*AC_AXES[:3], indexing="ij")
    corners = multilinear(gs, ds, sb)[2:4, 2:4, 1:3, 1, 1].ravel()
    assert len(set(corners.round(25))) == 8
    # off the grid in every axis, the last interval of each, and a first interval
    for point in ((1.31, 1.47, 1.02), (1.7, 1.9, 1.9), (-0.25, 0.05, -0.05), (0.55, 0.8, 0.3)):
        assert table.capacitance(*point) == pytest.approx(multilinear(*map(np.array, point)), rel=1e-6)
    # a quantity that is not trilinear, against weights worked out here
    values = np.exp(gs) * (1 + ds ** 2) * np.cos(sb)
    table.c = np.broadcast_to(values[..., None, None], values.shape + (4, 4))
    assert table.capacitance(1.7, 1.9, 1.9)[1, 1] == pytest.approx(
        trilinear_by_hand(AC_AXES, values, (1.7, 1.9, 1.9)), rel=1e-12)


def test_current_is_cubic_in_ln_id_off_grid(tmp_path):
    dc = write_synthetic(tmp_path)
    table = tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path)
    assert len(set(dc["id"][-2:, -2:, -2:].ravel())) == 8
    for point in ((1.6, 1.7, 1.6), (0.27, 0.05, 0.05), (-0.2, 0.2, -0.05)):
        expected = point[1] * np.exp(ln_ratio(*point))
        assert table.current(*point) == pytest.approx(expected, rel=1e-5)
        assert table.slopes(*point)[0] == pytest.approx(gm_of(*point), rel=1e-5)
        assert table.slopes(*point)[2] == pytest.approx(gmb_of(*point), rel=1e-5)
    # gds is not a polynomial here, so one-axis splines taken in turn are the reference
    assert table.slopes(1.6, 1.7, 1.6)[1] == pytest.approx(splines_in_turn(dc["gds"], (1.6, 1.7, 1.6)),
                                                           rel=1e-6)
    assert table.current(1.0, 0.0, 0.3) == 0.0
    # a linear ln Id would miss this point by far more than the tolerance above
    lower, upper = DC_AXES[0][4], DC_AXES[0][5]
    linear = np.exp(0.5 * (ln_ratio(lower, 1.7, 1.6) + ln_ratio(upper, 1.7, 1.6)))
    assert abs(linear / np.exp(ln_ratio(0.5 * (lower + upper), 1.7, 1.6)) - 1) > 0.01


def test_snap_within_a_microvolt_and_refusal_past_it(tmp_path):
    write_synthetic(tmp_path)
    table = tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path)
    ends = ((-1.95, 0.5, 0.6), (1.95, 0.5, 0.6), (0.9, 0.0, 0.6), (0.9, 1.95, 0.6), (0.9, 0.5, -0.1),
            (0.9, 0.5, 1.95))
    for axis, end in enumerate(ends):
        outward = -1 if axis % 2 == 0 else 1
        for lookup in (table.capacitance, table.current):
            near = list(end)
            near[axis // 2] += outward * 0.99e-6
            assert np.allclose(lookup(*near), lookup(*end), rtol=1e-12, atol=0)
            past = list(end)
            past[axis // 2] += outward * 1.01e-6
            with pytest.raises(TableError) as error:
                lookup(*past)
            name = ("vgs", "vds", "vsb")[axis // 2]
            grid_axes = table.ac_axes if lookup == table.capacitance else table.dc_axes
            span = grid_axes[axis // 2]
            assert str(error.value) == (f"nfet_01v8 0.65/0.15 tt 27 C: {name} = "
                                        f"{past[axis // 2]:.9g} V lies outside the axis "
                                        f"{span[0]:g} to {span[-1]:g} V")
    tset = tables.TableSet({27.0: table})
    with pytest.raises(TableError, match="vgs = nan is not a voltage"):
        tset.small_signal(27, 0.5, np.nan, 0.0, 0.0)


def test_lookup_touching_a_failed_bias_raises(tmp_path):
    write_synthetic(tmp_path, spoil=(3, 1, 1))
    side = json.loads(tables.table_path("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)
                      .with_suffix(".json").read_text())
    assert side["failed"] == 1
    _, _, arrays = tables.read_grid("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)
    assert arrays["failed"].sum() == 1 and arrays["failed"][3, 1, 1]
    assert np.isfinite(arrays["c"][3, 1, 1]).all()
    table = tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path)
    for point in ((1.0, 0.8, 1.0), (0.5, 0.2, 0.3), (0.9, 0.5, 0.6)):
        with pytest.raises(TableError, match="touches the failed bias vgs = 0.9 V, vds = 0.5 V, "
                                             "vsb = 0.6 V"):
            table.capacitance(*point)
    table.capacitance(0.2, 0.2, 0.3)
    table.capacitance(1.5, 1.5, 1.0)
    table.capacitance(0.2, 0.5, 0.6)


def test_frequency_rule_just_past_one_percent():
    base = np.zeros((3, 4, 4))
    base[:, 1, :] = [-0.3e-15, 1e-15, -0.5e-15, -0.2e-15]
    assert not tables.frequency_failures(base)
    for entry in (1, 0, 3):
        for frequency in (0, 2):
            for change, fails in ((1.0101e-17, True), (0.9999e-17, False), (-1.0101e-17, True),
                                  (-0.9999e-17, False)):
                c = base.copy()
                c[frequency, 1, entry] += change
                assert tables.frequency_failures(c) == fails, (entry, frequency, change)
    # the spread counts whichever frequency is high and whichever is low
    for high, low in ((0, 2), (2, 0)):
        c = base.copy()
        c[high, 1, 2] += 0.6e-17
        c[low, 1, 2] -= 0.6e-17
        assert tables.frequency_failures(c)
    # rows other than the gate row do not count
    c = base.copy()
    c[0, 0, 0] = 5e-15
    assert not tables.frequency_failures(c)
    for bad in (np.nan, 0.0, -1e-15):
        c = base.copy()
        c[:, 1, 1] = bad
        assert tables.frequency_failures(c)
    with pytest.raises(TableError, match="not \\(..., 3, 4, 4\\)"):
        tables.frequency_failures(np.zeros((2, 4, 4)))


# frames, swap and temperature

def test_drain_source_swap_and_pmos_frame(tmp_path):
    write_synthetic(tmp_path, "nfet_01v8")
    write_synthetic(tmp_path, "pfet_01v8_hvt")
    for flavour, sign, vs, vb in (("nfet_01v8", 1, 0.0, -0.3), ("pfet_01v8_hvt", -1, 1.8, 2.1)):
        tset = tables.TableSet.load(flavour, W, L, PROCESS, [27], tmp_path)
        table = tset.tables[27.0]
        vd, vg = vs + sign * 1.1, vs + sign * 0.8
        c, g = tset.small_signal(27, vd, vg, vs, vb)
        assert np.allclose(c, table.capacitance(0.8, 1.1, 0.3), rtol=1e-12)
        gm, gds, gmb = table.slopes(0.8, 1.1, 0.3)
        row = [gds, gm, -(gm + gds + gmb), gmb]
        assert np.allclose(g[0], row, rtol=1e-12) and np.allclose(g[2], np.negative(row), rtol=1e-12)
        assert not g[1].any() and not g[3].any()
        assert tset.current(27, vd, vg, vs, vb) == pytest.approx(sign * table.current(0.8, 1.1, 0.3))
        # drain below source in the own frame: the lookup runs with the two exchanged
        vd, vs2 = vs, vs + sign * 1.1
        c, g = tset.small_signal(27, vd, vg, vs2, vb)
        own = (sign * (vg - vd), 1.1, sign * (vd - vb))
        expected = table.capacitance(*own)[np.ix_(tables.SWAP, tables.SWAP)]
        assert np.allclose(c, expected, rtol=1e-12)
        assert np.allclose(g, table.conductance(*own)[np.ix_(tables.SWAP, tables.SWAP)], rtol=1e-12)
        assert tset.current(27, vd, vg, vs2, vb) == pytest.approx(-sign * table.current(*own))
        # the swap makes a step at Vds = 0, which the lookup keeps
        up = tset.small_signal(27, vs + sign * 1e-3, vg, vs, vb)[0]
        down = tset.small_signal(27, vs - sign * 1e-3, vg, vs, vb)[0]
        assert np.allclose(down, up[np.ix_(tables.SWAP, tables.SWAP)], rtol=1e-3)
        assert abs(down[1, 0] / up[1, 0] - 1) > 0.05


def test_temperature_interpolation_and_extrapolation_flag(tmp_path):
    for temp in (-40.0, 27.0, 125.0):
        write_synthetic(tmp_path, temp=temp, scale=1 + 0.01 * temp)
    point = (1.4, 1.4, 0.5, 0.3)
    at = tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path).capacitance(0.9, 0.9, 0.2) / 1.27
    two = tables.TableSet.load("nfet_01v8", W, L, PROCESS, [27, -40], tmp_path)
    for temp, flagged in ((25, False), (27, False), (-40, False), (0, False), (100, True), (-50, True)):
        result = two.small_signal(temp, *point)
        assert result.extrapolated is flagged and two.extrapolates(temp) is flagged
        assert np.allclose(result[0], at * (1 + 0.01 * temp), rtol=1e-9)
    three = tables.TableSet.load("nfet_01v8", W, L, PROCESS, [125, -40, 27], tmp_path)
    for temp, flagged in ((100, False), (-40, False), (150, True), (-55, True)):
        result = three.small_signal(temp, *point)
        assert result.extrapolated is flagged
        assert np.allclose(result[0], at * (1 + 0.01 * temp), rtol=1e-9)
    # current follows ln(Id / Vds) on the quadratic in 1/T through 27, 125 and -40 C
    x = {t: 1 / (t + 273.15) for t in (27, 125, -40, 100)}
    ln_scale = sum(math.prod((x[100] - x[o]) / (x[t] - x[o]) for o in (27, 125, -40) if o != t)
                   * math.log(1 + 0.01 * t) for t in (27, 125, -40))
    assert three.current(100, *point) == pytest.approx(
        three.current(27, *point) / 1.27 * math.exp(ln_scale), rel=1e-5)
    one = tables.TableSet.load("nfet_01v8", W, L, PROCESS, [-40], tmp_path)
    assert not one.small_signal(-40, *point).extrapolated
    with pytest.raises(TableError, match="only at -40 C"):
        one.small_signal(-39, *point)
    with pytest.raises(TableError, match="repeat"):
        tables.TableSet.load("nfet_01v8", W, L, PROCESS, [27, 27.0], tmp_path)


# files

def _rehash(path):
    side = path.with_suffix(".json")
    meta = json.loads(side.read_text())
    meta["file_sha256"] = hashlib.sha256(path.read_bytes()).hexdigest()
    side.write_text(json.dumps(meta))


def _stored(path):
    with np.load(path) as archive:
        return {name: archive[name] for name in archive.files}


def _rewrite(path, arrays):
    """Write the archive again, consistent with its sidecar's hash but not with its layout."""
    with open(path, "wb") as out:
        np.savez(out, **arrays)
    _rehash(path)


def test_missing_or_garbled_files_fail_clearly(tmp_path):
    write_synthetic(tmp_path)
    ac = tables.table_path("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)
    dc = tables.table_path("nfet_01v8", W, L, PROCESS, 27, "dc", tmp_path)
    original = {p: (p.read_bytes(), p.with_suffix(".json").read_bytes()) for p in (ac, dc)}

    def restore():
        for p, (text, side) in original.items():
            p.write_bytes(text)
            p.with_suffix(".json").write_bytes(side)

    def fails(pattern):
        with pytest.raises(TableError, match=pattern):
            tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path)
        restore()

    tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path)
    with pytest.raises(TableError, match="table file not found: .*25C/nfet_01v8_w0.65_l0.15_ac.npz"):
        tables.Table.load("nfet_01v8", W, L, PROCESS, 25, tmp_path)
    dc.unlink()
    fails("table file not found: .*_dc.npz")
    dc.with_suffix(".json").unlink()
    fails("table file not found: .*_dc.json")
    ac.with_suffix(".json").write_text("{\"grid\": ")
    fails("not a JSON sidecar")
    meta = json.loads(original[ac][1])
    del meta["bin"]
    ac.with_suffix(".json").write_text(json.dumps(meta))
    fails("sidecar has no bin")
    meta = json.loads(original[ac][1])
    meta["temperature"] = -40.0
    ac.with_suffix(".json").write_text(json.dumps(meta))
    fails("temperature is -40.0, expected 27")
    meta = json.loads(original[dc][1])
    meta["flavour"] = "nokit"
    dc.with_suffix(".json").write_text(json.dumps(meta))
    fails("flavour is 'nokit'")
    data = bytearray(original[ac][0])
    data[-40] ^= 0x01
    ac.write_bytes(bytes(data))
    fails("contents differ from the SHA-256")
    meta = json.loads(original[dc][1])
    meta["arrays"]["id"] = ["float32", meta["arrays"]["id"][1]]
    dc.with_suffix(".json").write_text(json.dumps(meta))
    fails("arrays differ from the dc layout")
    meta = json.loads(original[dc][1])
    meta["biases"] += 1
    dc.with_suffix(".json").write_text(json.dumps(meta))
    fails("biases do not fit axes")

    # writer faults: files consistent with their sidecar's hash, but not a table
    dc.write_bytes(original[dc][0][: len(original[dc][0]) // 2])
    _rehash(dc)
    fails("not a readable table")
    stored = _stored(dc)
    _rewrite(dc, {("gsd" if k == "gds" else k): v for k, v in stored.items()})
    fails("holds gm, gmb, gsd, id, the dc layout is gds, gm, gmb, id")
    _rewrite(dc, {**stored, "id": stored["id"].astype(np.float32)})
    fails("id is float32 .* the layout says float64")
    _rewrite(dc, {**stored, "gm": stored["gm"][:, :-1]})
    fails("gm is float64 .* the layout says float64")
    spoilt = stored["gds"].copy()
    spoilt[0, 0, 0] = np.nan
    _rewrite(dc, {**stored, "gds": spoilt})
    fails("not finite")
    stored = _stored(ac)
    flags = stored["failed"].copy()
    flags[0, 0, 0] = True
    _rewrite(ac, {**stored, "failed": flags})
    fails("failed flags disagree with the frequency rule")


def write_sidecar(path, meta):
    path.with_suffix(".json").write_text(json.dumps(meta))


def test_failed_count_is_required(tmp_path):
    write_synthetic(tmp_path, spoil=(3, 1, 1))
    ac = tables.table_path("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)
    meta = json.loads(ac.with_suffix(".json").read_text())
    assert meta["failed"] == 1
    del meta["failed"]
    write_sidecar(ac, meta)
    with pytest.raises(TableError, match=r"27C/nfet_01v8_w0.65_l0.15_ac.json: sidecar has no failed"):
        tables.read_grid("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)
    # what sweep_job reads after writing a grid
    with pytest.raises(TableError, match=r"_ac.json: sidecar has no failed"):
        tables.written_failures(ac)
    for value in (1.0, "1", True, -1, None):
        meta["failed"] = value
        write_sidecar(ac, meta)
        for read in (lambda: tables.read_grid("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path),
                     lambda: tables.written_failures(ac)):
            with pytest.raises(TableError, match=r"_ac.json: failed is .* not a whole number"):
                read()
    meta["failed"] = 1
    write_sidecar(ac, meta)
    assert tables.written_failures(ac) == 1
    tables.read_grid("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)


def test_failed_count_must_match_the_flags(tmp_path):
    write_synthetic(tmp_path, spoil=(3, 1, 1))
    ac = tables.table_path("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)
    dc = tables.table_path("nfet_01v8", W, L, PROCESS, 27, "dc", tmp_path)
    meta = json.loads(ac.with_suffix(".json").read_text())
    for wrong in (0, 2):
        meta["failed"] = wrong
        write_sidecar(ac, meta)
        with pytest.raises(TableError, match=rf"_ac.json: failed is {wrong}, but the failed flags "
                                             r"of nfet_01v8_w0.65_l0.15_ac.npz sum to 1"):
            tables.read_grid("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)
    meta = json.loads(dc.with_suffix(".json").read_text())
    assert meta["failed"] == 0
    meta["failed"] = 1
    write_sidecar(dc, meta)
    with pytest.raises(TableError, match=r"_dc.json: failed is 1, a DC grid has no failed biases"):
        tables.read_grid("nfet_01v8", W, L, PROCESS, 27, "dc", tmp_path)


# cache key

def test_cache_key_changes_with_the_admittance_format(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "library", lambda: types.SimpleNamespace(version="45"))
    monkeypatch.setattr(spice, "model_hashes", lambda process: {"models_fet.spice": "a" * 64})
    cache = spice.Cache(tmp_path / "cache")
    flavour = "sky130_fd_pr__nfet_01v8"
    decks = {grid: deck(flavour, W, L, PROCESS) for grid, deck in (("ac", tables.ac_deck),
                                                                   ("dc", tables.dc_deck))}

    def keys():
        return {grid: tables.cache_key(cache, decks[grid], flavour, PROCESS, grid, 27.0)
                for grid in tables.GRIDS}

    old = keys()
    assert keys() == old
    cache.store(old["ac"], {"y": np.ones((2, 4, 4), dtype=complex)})
    assert cache.load(old["ac"]) is not None
    assert tables.ADMITTANCE_FORMAT.endswith("version 1")
    monkeypatch.setattr(tables, "ADMITTANCE_FORMAT",
                        tables.ADMITTANCE_FORMAT.replace("version 1", "version 2"))
    new = keys()
    assert new["ac"] != old["ac"]
    assert cache.load(new["ac"]) is None
    # the DC grid stores no admittance
    assert new["dc"] == old["dc"]


# instance lines

LINE = ("Xm d g 0 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 "
        "sa=0.265 sb=0.265 sd=0.28")
WHERE = "inv_1 N0 against nfet_01v8 0.65/0.15 tt 27 C"


def test_equal_instance_lines_pass():
    assert devices.instance("m", "d", "g", "0", "b", "nfet_01v8", 0.65, 0.15) == LINE
    tables.check_instance(LINE, LINE, WHERE)
    # names, nodes, m, case and spelling of the numbers are not compared
    cell = devices.instance("N0", "Y", "A", "VGND", "VNB", "nfet_01v8", 0.65, 0.15, m=2)
    tables.check_instance(LINE, cell, WHERE)
    tables.check_instance(LINE, LINE.replace("w=0.65", "W=6.5e-1").replace("Xm d g 0 b", "Xn y a s b"),
                          WHERE)
    tables.check_instance(LINE, LINE.replace("w=0.65", "w=0.6500000003"), WHERE)


@pytest.mark.parametrize("table, device, pattern", [
    (LINE, LINE.replace("sa=0.265", "sa=0.3"),
     "sa=0.3 in the device line, 0.265 in the table's line"),
    (LINE.replace("sa=0.265", "sa=0.3"), LINE,
     "sa=0.265 in the device line, 0.3 in the table's line"),
    (LINE, LINE.replace(" sd=0.28", ""), "sd=0.28 in the table's line, absent from the device line"),
    (LINE.replace(" sd=0.28", ""), LINE, "sd=0.28 in the device line, absent from the table's line"),
    (LINE, LINE.replace("w=0.65", "w=0.6500000013"), "w=0.650000001 in the device line"),
    (LINE.replace("w=0.65", "w=0.6500000013"), LINE, "w=0.65 in the device line"),
    (LINE, LINE.replace("ad=0.1885", "ad=0.2").replace("pd=1.88", "pd=2"),
     "ad=0.2 in the device line, 0.1885 in the table's line; pd=2 in the device line"),
])
def test_differing_instance_lines_fail(table, device, pattern):
    with pytest.raises(TableError, match=re.escape(f"{WHERE}: ") + ".*" + re.escape(pattern)):
        tables.check_instance(table, device, WHERE)


@pytest.mark.parametrize("garbled, pattern", [
    (LINE.replace("l=0.15", "l="), "has 'l=', not key=number"),
    (LINE.replace("w=0.65", "w={w}"), "has 'w={w}', not key=number"),
    (LINE.replace("w=0.65", "w=0.65u"), "has 'w=0.65u', not key=number"),
    (LINE.replace("w=0.65", "w = 0.65"), "has '=', not key=number"),
    (LINE + " w=0.65", "sets w twice"),
    (LINE + " nokit", "has the word 'nokit' after its parameters"),
    ("w=0.65 l=0.15", "has no instance name"),
    ("synthetic", "is not an instance line with parameters"),
    ("", "is not an instance line with parameters"),
    (None, "is not an instance line with parameters"),
])
def test_garbled_instance_line_fails(garbled, pattern):
    for table, device in ((garbled, LINE), (LINE, garbled)):
        with pytest.raises(TableError, match=re.escape(pattern)):
            tables.check_instance(table, device, WHERE)


def test_table_holds_the_instance_line_of_both_grids(tmp_path):
    write_synthetic(tmp_path)
    table = tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path)
    assert table.instance == LINE
    ac = tables.table_path("nfet_01v8", W, L, PROCESS, 27, "ac", tmp_path)
    meta = json.loads(ac.with_suffix(".json").read_text())
    meta["instance"] = meta["instance"].replace("sa=0.265", "sa=0.3")
    write_sidecar(ac, meta)
    with pytest.raises(TableError, match="nfet_01v8 0.65/0.15 tt 27 C: the AC grid's instance line "
                                         "and the DC grid's instance line differ: sa=0.3"):
        tables.Table.load("nfet_01v8", W, L, PROCESS, 27, tmp_path)


# devices of the cells

HD = "sky130_fd_sc_hd__"
NFET_01V8, PFET_HVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
SLICE_DEVICES = [(NFET_01V8, 0.65, 0.15), (PFET_HVT, 1.0, 0.15)]

# sizes read from each cell's subcircuit in the kit CDL
CELL_DEVICES = [
    (["nand2_1"], SLICE_DEVICES),
    (["o21ai_1"], [(NFET_01V8, 0.65, 0.15), (PFET_HVT, 0.7, 0.15), (PFET_HVT, 1.0, 0.15)]),
    (["a2bb2o_1"], [(NFET_01V8, 0.42, 0.15), (NFET_01V8, 0.65, 0.15), (PFET_HVT, 0.42, 0.15),
                    (PFET_HVT, 1.0, 0.15)]),
    (["inv_2", "nor3_1"], SLICE_DEVICES),
]


def written(build, names):
    cells = [HD + name for name in names]
    for cell in cells:
        netlist.write(cell, build=build)
    return cells


@pytest.mark.parametrize("names, expected", CELL_DEVICES, ids=["+".join(c[0]) for c in CELL_DEVICES])
def test_devices_of_the_cells(tmp_path, names, expected):
    assert jobs.devices_of(written(tmp_path, names), build=tmp_path) == expected


def test_devices_of_refuses_no_cells_and_unwritten_netlists(tmp_path):
    with pytest.raises(TableError, match="no cells given"):
        jobs.devices_of([], build=tmp_path)
    cells = written(tmp_path, ["inv_2"])
    with pytest.raises(netlist.NetlistError, match="netlist not written yet: .*nor3_1.spice"):
        jobs.devices_of(cells + [HD + "nor3_1"], build=tmp_path)


def names_and_temps(work):
    return [(job.name, job.args[3], job.args[5]) for job in work]


def test_jobs_of_the_ci_sample_are_the_first_slice_jobs(tmp_path):
    work = jobs.table_jobs(SLICE_DEVICES, ["tt_025C_1v80"], build=tmp_path)
    assert names_and_temps(work) == [
        ("tables_nfet_01v8_w0.65_l0.15_tt_ac", "tt", (-40.0, 27.0)),
        ("tables_nfet_01v8_w0.65_l0.15_tt_dc", "tt", (-40.0, 27.0)),
        ("tables_nfet_01v8_w0.65_l0.15_tt_junction", "tt", (-40.0, 27.0)),
        # the temperature that refinement gave pfet_01v8_hvt between -40 and 27 C
        ("tables_pfet_01v8_hvt_w1_l0.15_tt_ac", "tt", (-40.0, -10.7, 27.0)),
        ("tables_pfet_01v8_hvt_w1_l0.15_tt_dc", "tt", (-40.0, -10.7, 27.0)),
        ("tables_pfet_01v8_hvt_w1_l0.15_tt_junction", "tt", (-40.0, -10.7, 27.0)),
    ]
    assert work[0].function is tables.sweep_job and work[2].function is junction.sweep_job
    assert work[0].args == (NFET_01V8, 0.65, 0.15, "tt", "ac", (-40.0, 27.0), str(tmp_path))
    assert work[2].args == (NFET_01V8, 0.65, 0.15, "tt", "junction", (-40.0, 27.0), str(tmp_path))
    assert [job.args[4] for job in work] == ["ac", "dc", "junction"] * 2
    # the sizes as read from the written netlists give the same jobs
    cells = written(tmp_path, ["inv_2", "nor3_1"])
    again = jobs.table_jobs(jobs.devices_of(cells, tmp_path), ["tt_025C_1v80"], build=tmp_path)
    assert [(j.name, j.args) for j in again] == [(j.name, j.args) for j in work]


def test_jobs_at_the_temperatures_of_each_process(monkeypatch):
    device = [(PFET_HVT, 0.7, 0.15)]
    both = ["ss_100C_1v60", "tt_025C_1v80"]
    for corners in (both, both[::-1]):
        assert sorted(names_and_temps(jobs.table_jobs(device, corners))) == [
            ("tables_pfet_01v8_hvt_w0.7_l0.15_ss_ac", "ss", (27.0, 69.1, 94.9, 125.0)),
            ("tables_pfet_01v8_hvt_w0.7_l0.15_ss_dc", "ss", (27.0, 69.1, 94.9, 125.0)),
            ("tables_pfet_01v8_hvt_w0.7_l0.15_ss_junction", "ss", (27.0, 69.1, 94.9, 125.0)),
            ("tables_pfet_01v8_hvt_w0.7_l0.15_tt_ac", "tt", (-40.0, -10.7, 27.0)),
            ("tables_pfet_01v8_hvt_w0.7_l0.15_tt_dc", "tt", (-40.0, -10.7, 27.0)),
            ("tables_pfet_01v8_hvt_w0.7_l0.15_tt_junction", "tt", (-40.0, -10.7, 27.0)),
        ]
    assert jobs.process_temps(["ff_n40C_1v95", "tt_025C_1v80", "ff_n40C_1v95"]) == {
        "ff": (-40.0,), "tt": (-40.0, 27.0)}
    # a second tt corner: one job a grid, at the union of both corners' temperatures
    hot = kit.Corner("tt_100C_1v80", "tt", 1.80, 100.0, (125.0, 27.0))
    monkeypatch.setitem(kit.CORNERS, hot.name, hot)
    for corners in (["tt_025C_1v80", hot.name], [hot.name, "tt_025C_1v80"]):
        assert names_and_temps(jobs.table_jobs(device, corners)) == [
            ("tables_pfet_01v8_hvt_w0.7_l0.15_tt_ac", "tt", (-40.0, -10.7, 27.0, 69.1, 94.9, 125.0)),
            ("tables_pfet_01v8_hvt_w0.7_l0.15_tt_dc", "tt", (-40.0, -10.7, 27.0, 69.1, 94.9, 125.0)),
            ("tables_pfet_01v8_hvt_w0.7_l0.15_tt_junction", "tt",
             (-40.0, -10.7, 27.0, 69.1, 94.9, 125.0)),
        ]
    # a flavour that refinement gave no temperature keeps the corners' own
    assert names_and_temps(jobs.table_jobs([(NFET_01V8, 0.65, 0.15)], both))[0] == (
        "tables_nfet_01v8_w0.65_l0.15_ss_ac", "ss", (27.0, 125.0))


def test_unknown_corner_and_empty_lists_are_refused(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("jobs ran")

    monkeypatch.setattr(jobs, "run", no_run)
    cells = written(tmp_path, ["inv_2"])
    with pytest.raises(kit.KitError, match="unknown corner 'tt_nokit'"):
        jobs.run_cells(cells, ["tt_025C_1v80", "tt_nokit"], build=tmp_path)
    # the corner is refused before the missing netlist is read
    with pytest.raises(kit.KitError, match="unknown corner 'tt_nokit'"):
        jobs.run_cells([HD + "nor3_1"], ["tt_nokit"], build=tmp_path)
    with pytest.raises(TableError, match="no corners given"):
        jobs.run_cells(cells, [], build=tmp_path)
    with pytest.raises(TableError, match="no cells given"):
        jobs.run_cells([], ["tt_025C_1v80"], build=tmp_path)
    with pytest.raises(TableError, match="no devices given"):
        jobs.table_jobs([], ["tt_025C_1v80"])


def test_run_cells_runs_the_job_list_and_prints_each_job(tmp_path, monkeypatch, capsys):
    seen = {}

    def fake_run(work, build, workers, desc, keep_going):
        seen.update(work=work, build=build, workers=workers, keep_going=keep_going)
        return [{"flavour": j.args[0], "w": j.args[1], "l": j.args[2], "process": j.args[3],
                 "grid": j.args[4], "temps": list(j.args[5]),
                 "times": {"load": 1.0, **{f"{t:g} C": 2.0 for t in j.args[5]}},
                 "failed": {t: 3 if j.args[4] == "ac" else 0 for t in j.args[5]}} for j in work]

    monkeypatch.setattr(jobs, "run", fake_run)
    cells = written(tmp_path, ["o21ai_1"])
    corners = ["tt_025C_1v80", "ss_100C_1v60"]
    results, failed = jobs.run_cells(cells, corners, build=tmp_path, workers=2)
    expected = jobs.table_jobs(jobs.devices_of(cells, tmp_path), corners, tmp_path)
    assert sorted((j.name, j.args) for j in seen["work"]) == sorted((j.name, j.args)
                                                                     for j in expected)
    # the longest jobs go first: the DC and then AC sweeps of pfet_01v8_hvt at ss, which has
    # the four temperatures 27, 69.1, 94.9 and 125 C
    assert [(j.args[3], j.args[4], len(j.args[5])) for j in seen["work"]][:4] == [
        ("ss", "dc", 4), ("ss", "dc", 4), ("ss", "ac", 4), ("ss", "ac", 4)]
    assert len(results) == 18 and seen["build"] == tmp_path and seen["workers"] == 2
    assert seen["keep_going"] and failed == {}
    lines = capsys.readouterr().out.splitlines()
    # printed in the order of the sets, devices and processes sorted
    assert lines[0] == ("  nfet_01v8 0.65/0.15 ss ac: load 1.0 s, 27 C 2.0 s, 125 C 2.0 s, "
                        "failed biases 6")
    assert lines[1] == ("  nfet_01v8 0.65/0.15 ss dc: load 1.0 s, 27 C 2.0 s, 125 C 2.0 s, "
                        "failed biases 0")
    assert lines[2].startswith("  nfet_01v8 0.65/0.15 ss junction: ")
    assert lines[3] == ("  nfet_01v8 0.65/0.15 tt ac: load 1.0 s, -40 C 2.0 s, 27 C 2.0 s, "
                        "failed biases 6")
    assert re.fullmatch(r"device tables: 18 jobs in \d+\.\d s, 0 failed", lines[-1])


def test_a_failed_sweep_names_its_device_and_the_others_go_on(tmp_path, monkeypatch, capsys):
    def fake_run(work, build, workers, desc, keep_going):
        return [jobs.Failed(j.name, "TableError: planted sweep failure") if j.args[4] == "dc"
                and j.args[1] == 0.7 else
                {"flavour": j.args[0], "w": j.args[1], "l": j.args[2], "process": j.args[3],
                 "grid": j.args[4], "temps": list(j.args[5]),
                 "times": {"load": 1.0, **{f"{t:g} C": 2.0 for t in j.args[5]}},
                 "failed": {t: 0 for t in j.args[5]}} for j in work]

    monkeypatch.setattr(jobs, "run", fake_run)
    cells = written(tmp_path, ["o21ai_1"])
    results, failed = jobs.run_cells(cells, ["tt_025C_1v80"], build=tmp_path)
    assert len(results) == 8
    assert failed == {("sky130_fd_pr__pfet_01v8_hvt", 0.7, 0.15, "tt"):
                      "dc sweep failed: TableError: planted sweep failure"}
    out = capsys.readouterr().out
    assert "  pfet_01v8_hvt 0.7/0.15 tt dc: TableError: planted sweep failure" in out
    assert out.splitlines()[-1].endswith(", 1 failed")


# against ngspice

N_BIAS = (0.6457, 0.8314, 0.0, -0.2131)
P_BIAS = (1.8 - 0.6457, 1.8 - 0.8314, 1.8, 1.8 + 0.2131)
NFET, PFET = ("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


@pytest.mark.slow
def test_written_tables_match_direct_runs(tmp_path, monkeypatch, shared_tables):
    # the shared fixture swept these tables with the same jobs, which keep them as written here
    build = str(link_tables(shared_tables, tmp_path))
    n_temps, p_temps = (27.0, -40.0), (27.0,)
    work = [jobs.Job(jobs.job_name(*NFET, PROCESS, grid), tables.sweep_job,
                     NFET + (PROCESS, grid, n_temps, build)) for grid in tables.GRIDS]
    work += [jobs.Job(jobs.job_name(*PFET, PROCESS, grid), tables.sweep_job,
                      PFET + (PROCESS, grid, p_temps, build)) for grid in tables.GRIDS]
    work += [jobs.Job("direct_nfet", tables.direct, NFET + (PROCESS, n_temps, [N_BIAS])),
             jobs.Job("direct_pfet", tables.direct, PFET + (PROCESS, p_temps, [P_BIAS]))]
    results = jobs.run(work, build=build, workers=2)
    direct = results[4] + results[5]
    assert all(sum(r["failed"].values()) == 0 for r in results[:4])

    for (flavour, w, l), temps, bias in ((NFET, n_temps, N_BIAS), (PFET, p_temps, P_BIAS)):
        tset = tables.TableSet.load(flavour, w, l, PROCESS, temps, build)
        for temp in temps:
            found = next(d for d in direct if d["temp"] == temp and d["bias"] == bias)
            c, _ = tset.small_signal(temp, *bias)
            assert c[1, 1] == pytest.approx(found["cgg"], rel=0.05)
            assert -c[1, 0] == pytest.approx(found["cgd"], rel=0.05)
            # ngspice's [id] is in the device's own frame, the set's current in the node frame
            sign = 1 if kit.flavour(flavour).polarity == "n" else -1
            assert sign * tset.current(temp, *bias) == pytest.approx(found["id"], rel=0.03)
        meta, _, _ = tables.read_grid(flavour, w, l, PROCESS, temps[0], "ac", build)
        assert meta["bin"] == devices.bin_for(flavour, w, l)
        assert meta["size_read_back"] == pytest.approx([w, l], rel=1e-9)
        assert meta["ngspice"] and meta["models"]
        assert f"w={w:g} l={l:g}" in meta["instance"]
        for table in tset.tables.values():
            tables.check_instance(table.instance, devices.instance("n0", "y", "a", "vgnd", "vnb",
                                                                   flavour, w, l), table.label)

    # the same job again keeps the written table and sweeps nothing
    path = tables.table_path(*NFET, PROCESS, 27.0, "ac", build)
    first = path.read_bytes()
    again = jobs.run([jobs.Job("again", tables.sweep_job, NFET + (PROCESS, "ac", (27.0,), build))],
                     build=build, workers=1)[0]
    assert again["kept"] == [27.0] and again["times"]["load"] == 0.0
    assert path.read_bytes() == first
    # a change to the code that writes tables sweeps again, to the same numbers under a new key
    session = spice.Session(tmp_path / "runs" / "again")
    old_key = json.loads(path.with_suffix(".json").read_text())["cache_key"]
    monkeypatch.setattr(tables, "table_code", lambda: "a planted change")
    changed = tables.sweep_job(session, *NFET, PROCESS, "ac", (27.0,), build)
    assert changed["kept"] == [] and changed["times"]["load"] > 0
    assert path.read_bytes() == first
    assert json.loads(path.with_suffix(".json").read_text())["cache_key"] != old_key
    # and so does a damaged file under the same key
    damaged = bytearray(first)
    damaged[-40] ^= 0x01
    path.write_bytes(bytes(damaged))
    swept = tables.sweep_job(session, *NFET, PROCESS, "ac", (27.0,), build)
    assert swept["kept"] == [] and path.read_bytes() == first


@pytest.mark.slow
def test_a_size_outside_the_first_slice_end_to_end(tmp_path, monkeypatch):
    build = str(tmp_path)
    cell = netlist.load_cell(written(tmp_path, ["a2bb2o_1"])[0], build)
    device = next(d for d in cell.devices if d.name == "MPnor0")
    size = (device.flavour, device.w, device.l)
    assert size == (PFET_HVT, 0.42, 0.15)
    # one table temperature keeps the sweep short
    corner = kit.corner("tt_025C_1v80")
    monkeypatch.setitem(kit.CORNERS, corner.name, kit.Corner(corner.name, corner.process, corner.vdd,
                                                             corner.temp, (27.0,)))
    work = jobs.table_jobs([size], [corner.name], build, grids=tables.GRIDS)
    assert [job.name for job in work] == ["tables_pfet_01v8_hvt_w0.42_l0.15_tt_ac",
                                          "tables_pfet_01v8_hvt_w0.42_l0.15_tt_dc"]
    work.append(jobs.Job("direct_pfet", tables.direct, size + (PROCESS, (27.0,), [P_BIAS])))
    results = jobs.run(work, build=build, workers=3)
    assert [sum(r["failed"].values()) for r in results[:2]] == [0, 0]

    tset = tables.TableSet.load(*size, PROCESS, [27.0], build)
    tables.check_instance(tset.tables[27.0].instance, device.line(), f"{cell.name} {device.name}")
    found = results[2][0]
    c, _ = tset.small_signal(27.0, *P_BIAS)
    assert c[1, 1] == pytest.approx(found["cgg"], rel=0.05)
    assert -c[1, 0] == pytest.approx(found["cgd"], rel=0.05)
    assert -tset.current(27.0, *P_BIAS) == pytest.approx(found["id"], rel=0.03)
