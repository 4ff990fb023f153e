import math

import numpy as np
import pytest

from flintcv import devices, tables
from flintcv.tables import TableError

NFET, L, PROCESS = "sky130_fd_pr__nfet_01v8", 0.15, "tt"
BIN = "nshort_model.40"
FF = 1e-15

# the last AC interval of every axis is 1.0 to 1.95 V in Vgs and Vds and 0 to 1.95 V in Vsb
AC_AXES = (np.array([-1.95, 0.0, 1.0, 1.95]), np.array([0.0, 1.0, 1.95]),
           np.array([-0.1, 0.0, 1.95]))
DC_AXES = (np.array([-1.95, -0.3, 0.5, 1.0, 1.95]), np.array([0.0, 0.1, 0.5, 1.0, 1.95]),
           np.array([-0.1, 0.0, 0.9, 1.95]))

# Cgg in fF at the eight corners of that cell, (Vgs, Vds, Vsb) indices; 1 fF elsewhere
CORNERS = {(2, 1, 1): 1.0, (3, 1, 1): 2.0, (2, 2, 1): 3.0, (3, 2, 1): 5.0,
           (2, 1, 2): 7.0, (2, 2, 2): 11.0, (3, 1, 2): 13.0, (3, 2, 2): 17.0}
# every 4 x 4 entry is Cgg times this, so the gate row has Cgg = 1 on its diagonal
SHAPE = -0.25 + 1.25 * np.eye(4)

# own frame (Vgs, Vds, Vsb) at 0.2, 0.4 and 0.2 of the last interval of each axis
POINT = (1.19, 1.38, 0.39)
NODES = (1.38, 1.19, 0.0, -0.39)

# Cgg at POINT by hand, weights a = 0.2 (Vgs), b = 0.4 (Vds), c = 0.2 (Vsb):
#   0.8 0.6 0.8 x 1  = 0.384    0.2 0.6 0.8 x 2  = 0.192    0.8 0.4 0.8 x 3  = 0.768
#   0.2 0.4 0.8 x 5  = 0.320    0.8 0.6 0.2 x 7  = 0.672    0.8 0.4 0.2 x 11 = 0.704
#   0.2 0.6 0.2 x 13 = 0.312    0.2 0.4 0.2 x 17 = 0.272    sum 3.624 fF
CGG = 3.624 * FF
# ln(Id / Vds) at POINT: -14 + 6 (1.19) - 0.5 (1.38) - 0.8 (0.39) = -7.862
LN_RATIO = -7.862
# The hand figures carry six or seven digits, and a table file holds 7 significant digits,
# whose rounding the not-a-knot spline of ln(Id / Vds) passes on to a lookup as a few parts
# in a million, so values that go through either agree to this
ROUNDING = 1e-5

# 1/T in 1/K at the temperatures used, and its distance from 27 C
X = {t: 1 / (t + 273.15) for t in (-55.0, -40.0, 0.0, 27.0, 100.0, 125.0, 150.0)}
DX = {t: x - X[27.0] for t, x in X.items()}
# DX[0] = 3.2932e-4, DX[-40] = 9.5742e-4, so 0 C sits 0.343972 of the way from 27 to -40 C in 1/T
SHARE_0C = DX[0.0] / DX[-40.0]


def provenance(w, grid, bin_name=BIN):
    name, nodes = ("d0", ("d_0_d", "g_0_d", "s_0_d", "b_0_d")) if grid == "ac" else ("m", "dg0b")
    return {"cache_key": "synthetic", "models": {}, "ngspice": "none", "bin": bin_name,
            "instance": devices.instance(name, *nodes, NFET, w, L)}


def write_table(build, temp, w=0.65, c=1.0, offset=0.0, gm=1e-4, gds=1e-5, gmb=1e-6, scale=1.0,
                bin_name=BIN):
    """Both grids of one synthetic table.

    C is the CORNERS pattern times `c` and `scale`; ln(Id / Vds) is -14 + 6 Vgs - 0.5 Vds
    - 0.8 Vsb + `offset` + ln `scale`; gm, gds and gmb are the given values times `scale` and
    (1 + 0.1 Vgs), (1 + Vds) and (1 + 0.1 Vsb). Every shape is linear in each voltage, so
    the lookups reproduce it off the grid.
    """
    cgg = np.ones(tuple(len(a) for a in AC_AXES))
    for at, value in CORNERS.items():
        cgg[at] = value
    matrix = (c * scale * FF * cgg)[..., None, None] * SHAPE
    both = np.repeat(matrix[..., None, :, :], 3, axis=-3)
    tables.write_grid(build, NFET, w, L, PROCESS, temp, "ac", AC_AXES,
                      {"c": both, "g": 1e9 * both}, provenance(w, "ac", bin_name))
    gs, ds, sb = np.meshgrid(*DC_AXES, indexing="ij")
    dc = {"id": scale * ds * np.exp(-14 + 6 * gs - 0.5 * ds - 0.8 * sb + offset),
          "gm": scale * gm * (1 + 0.1 * gs), "gds": scale * gds * (1 + ds),
          "gmb": scale * gmb * (1 + 0.1 * sb)}
    tables.write_grid(build, NFET, w, L, PROCESS, temp, "dc", DC_AXES, dc,
                      provenance(w, "dc", bin_name))


def cgg(result):
    return result[0][1, 1]


def slopes(result):
    """(gm, gds, gmb) back from a node-frame G with the source at column 2."""
    g = result[1]
    return g[0, 1], g[0, 0], g[0, 3]


# one table off the grid

def test_eight_differing_corners_off_the_grid_in_each_axis(tmp_path):
    write_table(tmp_path, 27.0)
    table = tables.Table.load(NFET, 0.65, L, PROCESS, 27.0, tmp_path)
    assert len(set(CORNERS.values())) == 8
    # one axis off the grid at a time: 0.8 x 1 + 0.2 x 2, 0.6 x 1 + 0.4 x 3, 0.8 x 1 + 0.2 x 7
    assert table.capacitance(1.19, 1.0, 0.0)[1, 1] == pytest.approx(1.2 * FF, rel=1e-12)
    assert table.capacitance(1.0, 1.38, 0.0)[1, 1] == pytest.approx(1.8 * FF, rel=1e-12)
    assert table.capacitance(1.0, 1.0, 0.39)[1, 1] == pytest.approx(2.2 * FF, rel=1e-12)
    assert np.allclose(table.capacitance(*POINT), CGG * SHAPE, rtol=1e-12, atol=0)
    assert np.allclose(table.ac_conductance(*POINT), 1e9 * CGG * SHAPE, rtol=1e-12, atol=0)
    assert table.current(*POINT) == pytest.approx(1.38 * math.exp(LN_RATIO), rel=ROUNDING)
    # gm 1e-4 (1 + 0.119), gds 1e-5 (1 + 1.38), gmb 1e-6 (1 + 0.039)
    assert table.slopes(*POINT) == pytest.approx((1.119e-4, 2.38e-5, 1.039e-6), rel=1e-9)

    at_27 = tables.TableSet.load(NFET, 0.65, L, PROCESS, [27.0], tmp_path)
    result = at_27.small_signal(27.0, *NODES)
    assert np.array_equal(result[0], table.capacitance(*POINT))
    assert slopes(result) == pytest.approx((1.119e-4, 2.38e-5, 1.039e-6), rel=1e-9)
    assert at_27.current(27.0, *NODES) == table.current(*POINT)


def test_voltage_outside_the_axes_is_refused(tmp_path):
    for temp in (-40.0, 27.0):
        write_table(tmp_path, temp)
    table_set = tables.TableSet.load(NFET, 0.65, L, PROCESS, [-40.0, 27.0], tmp_path)
    message = "nfet_01v8 0.65/0.15 tt -40 C: vgs = 2 V lies outside the axis -1.95 to 1.95 V"
    with pytest.raises(TableError, match=message):
        table_set.small_signal(0.0, 1.38, 2.0, 0.0, -0.39)
    with pytest.raises(TableError, match=message):
        table_set.current(0.0, 1.38, 2.0, 0.0, -0.39)
    with pytest.raises(TableError, match="vsb = 2.1 V lies outside the axis -0.1 to 1.95 V"):
        table_set.small_signal(150.0, 1.38, 1.19, 0.0, -2.1)


# temperature

def two_temperatures(build):
    # ln(Id / Vds), gm and gds each follow exp(-E / T), so a line in 1/T holds them exactly;
    # gmb changes sign between the two and C is 0.9 and 1.0 times the pattern
    write_table(build, -40.0, c=0.9, offset=-5000 * DX[-40.0],
                gm=1e-4 * math.exp(-2000 * DX[-40.0]), gds=1e-5 * math.exp(1000 * DX[-40.0]),
                gmb=-1e-6)
    write_table(build, 27.0, c=1.0, offset=0.0, gm=1e-4, gds=1e-5, gmb=3e-6)
    return tables.TableSet.load(NFET, 0.65, L, PROCESS, [27.0, -40.0], build)


def test_between_two_temperatures(tmp_path):
    table_set = two_temperatures(tmp_path)
    assert SHARE_0C == pytest.approx(0.343972, abs=1e-6)
    result = table_set.small_signal(0.0, *NODES)
    assert result.extrapolated is False and table_set.extrapolates(0.0) is False
    # C linear in T: 0.9 + (40 / 67) 0.1 = 0.959701
    assert np.allclose(result[0], 0.959701 * CGG * SHAPE, rtol=ROUNDING, atol=0)
    assert np.allclose(table_set.ac_conductance(0.0, *NODES), 0.959701e9 * CGG * SHAPE,
                       rtol=ROUNDING)
    # Id: -7.862 - 5000 x 3.2932e-4 = -9.508623 in ln(Id / Vds)
    current = table_set.current(0.0, *NODES)
    assert current == pytest.approx(1.38 * math.exp(-9.508623), rel=ROUNDING)
    assert current.extrapolated is False
    gm, gds, gmb = slopes(result)
    # gm: 1.119e-4 exp(-2000 x 3.2932e-4) = 1.119e-4 exp(-0.658649)
    assert gm == pytest.approx(1.119e-4 * math.exp(-0.658649), rel=ROUNDING)
    assert gds == pytest.approx(2.38e-5 * math.exp(0.329325), rel=ROUNDING)
    # gmb -1e-6 at -40 C and +3e-6 at 27 C: linear in 1/T on the value,
    # 1.039e-6 (-1 x 0.343972 + 3 x 0.656028) = 1.039e-6 x 1.624112
    assert gmb == pytest.approx(1.039e-6 * 1.624112, rel=ROUNDING)


def test_a_quantity_that_is_zero_at_one_temperature_is_linear_in_1_over_t(tmp_path):
    write_table(tmp_path, -40.0, gmb=0.0, gm=2e-4)
    write_table(tmp_path, 27.0, gmb=3e-6, gm=1e-4)
    gm, _, gmb = slopes(tables.TableSet.load(NFET, 0.65, L, PROCESS, [-40.0, 27.0], tmp_path)
                        .small_signal(0.0, *NODES))
    assert gmb == pytest.approx(1.039e-6 * 3 * 0.656028, rel=ROUNDING)
    # gm keeps ln|gm| in 1/T beside it: 1.119e-4 x 2 ^ 0.343972
    assert gm == pytest.approx(1.119e-4 * 2 ** 0.343972, rel=ROUNDING)


@pytest.mark.parametrize("cold, warm, mixed", [
    # 3 x 0.343972 - 1 x 0.656028 = 0.375888, and -1 x 0.343972 + 3 x 0.656028 = 1.624112
    (3e-6, -1e-6, 0.375888), (-1e-6, 3e-6, 1.624112)])
def test_a_sign_change_gives_the_fallback_in_both_orders(tmp_path, cold, warm, mixed):
    write_table(tmp_path, -40.0, gm=cold)
    write_table(tmp_path, 27.0, gm=warm)
    gm = slopes(tables.TableSet.load(NFET, 0.65, L, PROCESS, [-40.0, 27.0], tmp_path)
                .small_signal(0.0, *NODES))[0]
    assert gm == pytest.approx(1.119e-6 * mixed, rel=ROUNDING)


def test_current_at_or_below_zero_is_refused_by_the_table(tmp_path):
    # ln(Id / Vds) never changes sign between temperatures, because no table holds such a current
    write_table(tmp_path, 27.0)
    dc = tables.read_grid(NFET, 0.65, L, PROCESS, 27.0, "dc", tmp_path)[2]
    dc["id"][2, 3, 1] = -dc["id"][2, 3, 1]
    tables.write_grid(tmp_path, NFET, 0.65, L, PROCESS, 27.0, "dc", DC_AXES, dc,
                      provenance(0.65, "dc"))
    with pytest.raises(TableError, match="Id is not positive at vgs = 0.5 V, vds = 1 V, vsb = 0 V"):
        tables.Table.load(NFET, 0.65, L, PROCESS, 27.0, tmp_path)


def three_temperatures(build):
    # ln(Id / Vds) and ln gm are quadratics in 1/T, which only the three-point rule holds;
    # gmb is positive at -40 and 27 C and negative at 125 C
    def quadratic(t):
        return -5000 * DX[t] + 4e6 * DX[t] ** 2

    for temp, c, gmb in ((-40.0, 0.9, 1e-6), (27.0, 1.0, 2e-6), (125.0, 1.2, -1e-6)):
        write_table(build, temp, c=c, offset=quadratic(temp), gm=1e-4 * math.exp(quadratic(temp)),
                    gmb=gmb)
    return tables.TableSet.load(NFET, 0.65, L, PROCESS, [125.0, -40.0, 27.0], build)


def test_among_three_temperatures_a_quadratic_in_1_over_t(tmp_path):
    table_set = three_temperatures(tmp_path)
    # at 100 C: DX = -6.51780e-4, so -5000 DX + 4e6 DX^2 = 3.258900 + 1.699269 = 4.958169
    result = table_set.small_signal(100.0, *NODES)
    assert result.extrapolated is False
    assert table_set.current(100.0, *NODES) == pytest.approx(1.38 * math.exp(LN_RATIO + 4.958169),
                                                             rel=ROUNDING)
    gm, gds, gmb = slopes(result)
    assert gm == pytest.approx(1.119e-4 * math.exp(4.958169), rel=ROUNDING)
    assert gds == pytest.approx(2.38e-5, rel=1e-9)
    # a line in 1/T through 27 and 125 C alone would give 0.794804 x 6.790193 = 5.396873
    assert abs(math.log(table_set.current(100.0, *NODES) / 1.38) - LN_RATIO - 5.396873) > 0.4
    # C linear in T between 27 and 125 C: 1 + (73 / 98) 0.2 = 1.148980
    assert np.allclose(result[0], 1.148980 * CGG * SHAPE, rtol=ROUNDING, atol=0)
    # gmb changes sign at 125 C, which the 100 C curve uses, so it is linear in 1/T between
    # 27 and 125 C: 1.039e-6 (2 x 0.205196 - 1 x 0.794804) = 1.039e-6 x -0.384412
    assert gmb == pytest.approx(1.039e-6 * -0.384412, rel=ROUNDING)
    # at 0 C the curve runs through -40, 27 and 125 C: -5000 x 3.29325e-4 + 4e6 x 3.29325e-4^2
    # = -1.646623 + 0.433819
    assert table_set.current(0.0, *NODES) == pytest.approx(
        1.38 * math.exp(LN_RATIO - 1.646623 + 0.433819), rel=ROUNDING)
    # gmb 1e-6 and 2e-6 at -40 and 27 C, but -1e-6 at 125 C on the same curve:
    # 1.039e-6 (1 x 0.343972 + 2 x 0.656028) = 1.039e-6 x 1.656028
    assert slopes(table_set.small_signal(0.0, *NODES))[2] == pytest.approx(1.039e-6 * 1.656028,
                                                                           rel=ROUNDING)


def test_outside_minus_40_to_125_answered_and_marked(tmp_path):
    table_set = three_temperatures(tmp_path)
    below = table_set.small_signal(-55.0, *NODES)
    above = table_set.small_signal(150.0, *NODES)
    assert below.extrapolated is True and above.extrapolated is True
    assert table_set.current(-55.0, *NODES).extrapolated is True
    assert table_set.extrapolates(-55.0) and table_set.extrapolates(150.0)
    assert table_set.small_signal(0.0, *NODES).extrapolated is False
    # C linear in T from the two nearest: 0.9 - (15 / 67) 0.1 = 0.877612 and
    # 1 + (123 / 98) 0.2 = 1.251020
    assert cgg(below) == pytest.approx(0.877612 * CGG, rel=ROUNDING)
    assert cgg(above) == pytest.approx(1.251020 * CGG, rel=ROUNDING)
    # ln(Id / Vds) linear in 1/T from the two nearest, the quadratic left out:
    # at -55 C, DX = 1.252334e-3 = 1.308035 x DX[-40], and at -40 C the offset is
    # -4.787084 + 3.666588 = -1.120496, so 1.308035 x -1.120496 = -1.465648
    assert table_set.current(-55.0, *NODES) == pytest.approx(
        1.38 * math.exp(LN_RATIO - 1.465648), rel=ROUNDING)
    # at 150 C, DX = -9.684393e-4 = 1.180950 x DX[125], and at 125 C the offset is
    # 4.100256 + 2.689936 = 6.790193, so 1.180950 x 6.790193 = 8.018876
    assert table_set.current(150.0, *NODES) == pytest.approx(
        1.38 * math.exp(LN_RATIO + 8.018876), rel=ROUNDING)
    # gmb is 1e-6 and 2e-6 at -40 and 27 C, so -55 C keeps ln|gmb| in 1/T:
    # 1.039e-6 x 2 ^ (1 - 1.308035) = 1.039e-6 x 2 ^ -0.308035
    assert slopes(below)[2] == pytest.approx(1.039e-6 * 2 ** -0.308035, rel=ROUNDING)


def test_a_table_temperature_gives_that_table(tmp_path):
    table_set = three_temperatures(tmp_path)
    table = table_set.tables[125.0]
    result = table_set.small_signal(125.0, *NODES)
    assert np.array_equal(result[0], table.capacitance(*POINT))
    assert np.array_equal(result[1], table.conductance(*POINT))
    assert table_set.current(125.0, *NODES) == table.current(*POINT)
    assert result.extrapolated is False


def test_plan_limits_just_inside_and_just_past(tmp_path):
    table_set = three_temperatures(tmp_path)
    assert [t for t, _ in table_set.plan(27.0 + 0.9e-9).curve] == [27.0]
    assert [t for t, _ in table_set.plan(27.0 + 1.1e-9).curve] == [27.0, 125.0, -40.0]
    assert table_set.plan(-40.0 - 0.9e-9).extrapolated is False
    assert table_set.plan(-40.0 - 1.1e-9).extrapolated is True
    assert [t for t, _ in table_set.plan(-40.0 - 1.1e-9).curve] == [-40.0, 27.0]
    for temp in (-55.0, 0.0, 100.0, 150.0):
        plan = table_set.plan(temp)
        assert sum(w for _, w in plan.curve) == pytest.approx(1.0, abs=1e-12)
        assert sum(w for _, w in plan.linear) == pytest.approx(1.0, abs=1e-12)
    with pytest.raises(TableError, match="-300 C is not a temperature"):
        table_set.plan(-300.0)
    with pytest.raises(TableError, match="nan C is not a temperature"):
        table_set.plan(float("nan"))
    single = tables.TableSet({27.0: table_set.tables[27.0]})
    with pytest.raises(TableError, match="tables only at 27 C, none to interpolate to 28 C"):
        single.small_signal(28.0, *NODES)


def test_third_temperature_is_the_nearer_and_the_colder_on_a_tie(tmp_path):
    temps = (-40.0, 0.0, 27.0, 67.0)
    for temp in temps:
        write_table(tmp_path, temp)
    table_set = tables.TableSet.load(NFET, 0.65, L, PROCESS, temps, tmp_path)

    def third(temp):
        return [t for t, _ in table_set.plan(temp).curve][2]

    # at 20 C, 67 C lies 47 degrees off and -40 C 60; at 5 C, -40 C lies 45 off and 67 C 62
    assert third(20.0) == 67.0
    assert third(5.0) == -40.0
    # at 13.5 C both lie 53.5 degrees off
    assert third(13.5) == -40.0
    # the end intervals have one neighbour only
    assert third(-20.0) == 27.0
    assert third(50.0) == 0.0


# width

def width_pair(build, widths=(0.6, 0.9), bins=None):
    # C, Id, gm, gds and gmb all scale with W - 0.1 um
    for w, bin_name in zip(widths, bins or [BIN] * len(widths)):
        for temp, c, offset, gmb in ((-40.0, 0.9, -5000 * DX[-40.0], 1e-6), (27.0, 1.0, 0.0, 2e-6)):
            write_table(build, temp, w=w, c=c, offset=offset, gmb=gmb, scale=w - 0.1,
                        bin_name=bin_name)


def test_width_between_a_same_bin_pair(tmp_path):
    width_pair(tmp_path)
    pair = tables.WidthPair.load(NFET, (0.9, 0.6), L, PROCESS, [-40.0, 27.0], tmp_path)
    assert pair.bin == BIN == devices.bin_for(NFET, 0.75, L)
    # W = 0.675 um is a quarter of the way from 0.6 to 0.9 um: 0.75 x 0.5 + 0.25 x 0.8 = 0.575
    assert pair.share(0.675) == pytest.approx(0.25, rel=1e-12)
    result = pair.small_signal(0.0, 0.675, *NODES)
    assert result.extrapolated is False
    assert np.allclose(result[0], 0.575 * 0.959701 * CGG * SHAPE, rtol=ROUNDING, atol=0)
    assert pair.current(0.0, 0.675, *NODES) == pytest.approx(0.575 * 1.38 * math.exp(-9.508623),
                                                             rel=ROUNDING)
    # gmb 1e-6 and 2e-6: 1.039e-6 x 2 ^ 0.656028, then times 0.575
    assert slopes(result)[2] == pytest.approx(0.575 * 1.039e-6 * 2 ** 0.656028, rel=ROUNDING)
    assert pair.small_signal(150.0, 0.675, *NODES).extrapolated is True
    assert pair.current(-55.0, 0.675, *NODES).extrapolated is True


def test_width_at_the_ends_of_the_pair_is_the_tables(tmp_path):
    width_pair(tmp_path)
    pair = tables.WidthPair.load(NFET, (0.6, 0.9), L, PROCESS, [-40.0, 27.0], tmp_path)
    for w in (0.6, 0.9):
        alone = tables.TableSet.load(NFET, w, L, PROCESS, [-40.0, 27.0], tmp_path)
        for temp in (27.0, 0.0):
            ours, theirs = pair.small_signal(temp, w, *NODES), alone.small_signal(temp, *NODES)
            assert np.array_equal(ours[0], theirs[0]) and np.array_equal(ours[1], theirs[1])
            assert pair.current(temp, w, *NODES) == alone.current(temp, *NODES)
        table = alone.tables[27.0]
        assert np.array_equal(pair.small_signal(27.0, w, *NODES)[0], table.capacitance(*POINT))


def test_width_across_bins_or_outside_the_pair_is_refused(tmp_path):
    width_pair(tmp_path, widths=(0.6, 0.9, 1.2))
    message = (r"nfet_01v8 W \[0.6, 1.2\] um, L 0.15 um: sky130_fd_pr__nfet_01v8 sizes .* "
               r"span bins \['nshort_model.32', 'nshort_model.40'\]; tables are never "
               r"interpolated across bins")
    with pytest.raises(TableError, match=message):
        tables.WidthPair.load(NFET, (0.6, 1.2), L, PROCESS, [-40.0, 27.0], tmp_path)
    sets = [tables.TableSet.load(NFET, w, L, PROCESS, [-40.0, 27.0], tmp_path) for w in (0.6, 1.2)]
    with pytest.raises(TableError, match="span bins"):
        tables.WidthPair(*sets)

    pair = tables.WidthPair.load(NFET, (0.6, 0.9), L, PROCESS, [-40.0, 27.0], tmp_path)
    for w in (0.599, 0.901, 1.2):
        with pytest.raises(TableError, match=f"W = {w:g} um lies outside the pair"):
            pair.small_signal(27.0, w, *NODES)
        with pytest.raises(TableError, match="lies outside the pair"):
            pair.current(27.0, w, *NODES)


def test_width_pair_refuses_tables_that_record_other_bins(tmp_path):
    width_pair(tmp_path, bins=(BIN, "nshort_model.32"))
    recorded = r"record the bins \['nshort_model.32', 'nshort_model.40'\]"
    with pytest.raises(TableError, match=recorded):
        tables.WidthPair.load(NFET, (0.6, 0.9), L, PROCESS, [-40.0, 27.0], tmp_path)


def test_width_pair_refuses_garbled_requests(tmp_path):
    width_pair(tmp_path)
    with pytest.raises(TableError, match="needs two widths"):
        tables.WidthPair.load(NFET, (0.6, 0.75, 0.9), L, PROCESS, [27.0], tmp_path)
    with pytest.raises(TableError, match="two different widths"):
        tables.WidthPair.load(NFET, (0.6, 0.6), L, PROCESS, [27.0], tmp_path)
    with pytest.raises(TableError, match="differ in more than W"):
        tables.WidthPair(tables.TableSet.load(NFET, 0.6, L, PROCESS, [27.0], tmp_path),
                         tables.TableSet.load(NFET, 0.9, L, PROCESS, [-40.0, 27.0], tmp_path))
    # a width with no tables
    with pytest.raises(TableError, match="0.8"):
        tables.WidthPair.load(NFET, (0.6, 0.8), L, PROCESS, [27.0], tmp_path)


# the lookups over many points that the off-grid check uses

def test_lookups_at_many_points_give_the_hand_figures(tmp_path):
    width_pair(tmp_path)
    pair = tables.WidthPair.load(NFET, (0.6, 0.9), L, PROCESS, [-40.0, 27.0], tmp_path)
    table_set, table = pair.narrow, pair.narrow.tables[27.0]
    # POINT, and points off the grid in one axis at a time
    points = np.array([POINT, (1.19, 1.0, 0.0), (1.0, 1.38, 0.0), (1.0, 1.0, 0.39)])
    c = table.capacitance_at(points)
    assert c.shape == (4, 4, 4)
    # the narrow table is the pattern times W - 0.1 = 0.5
    assert np.allclose(c[0], 0.5 * CGG * SHAPE, rtol=1e-6, atol=0)
    assert c[1:, 1, 1] == pytest.approx(np.array([1.2, 1.8, 2.2]) * 0.5 * FF, rel=1e-6)
    for i, p in enumerate(points):
        assert np.array_equal(c[i], table.capacitance(*p))
        assert table.current_at(points)[i] == pytest.approx(table.current(*p), rel=1e-12)
    # between the two temperatures, as in test_between_two_temperatures, times 0.5
    at_0c = table_set.capacitance_at(0.0, points[:1])
    assert np.allclose(at_0c[0], 0.5 * 0.959701 * CGG * SHAPE, rtol=ROUNDING, atol=0)
    assert table_set.current_at(0.0, points[:1])[0] == pytest.approx(
        0.5 * 1.38 * math.exp(-9.508623), rel=ROUNDING)
    # a quarter of the way into the pair: 0.575
    assert np.allclose(pair.capacitance_at(0.0, 0.675, points[:1])[0],
                       0.575 * 0.959701 * CGG * SHAPE, rtol=ROUNDING, atol=0)
    assert pair.current_at(0.0, 0.675, points[:1])[0] == pytest.approx(
        0.575 * 1.38 * math.exp(-9.508623), rel=ROUNDING)


def test_lookups_at_many_points_refuse_a_point_outside_the_axes(tmp_path):
    write_table(tmp_path, 27.0)
    table = tables.Table.load(NFET, 0.65, L, PROCESS, 27.0, tmp_path)
    with pytest.raises(TableError, match="vgs = 2 V lies outside the axis -1.95 to 1.95 V"):
        table.capacitance_at(np.array([POINT, (2.0, 1.0, 0.0)]))
    with pytest.raises(TableError, match="vds = nan is not a voltage"):
        table.current_at(np.array([(1.0, np.nan, 0.0)]))
