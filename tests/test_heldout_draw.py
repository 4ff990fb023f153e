"""The second review's random off-grid draw between table temperatures, scored against the tables
that a cell run sweeps at tt and ss.

The draw is a score, not a gate. It holds 160 points of nfet_01v8 0.65/0.15 and pfet_01v8_hvt
1.0/0.15, at tt between -40 and 27 C and at ss between 27 and 125 C, each with Id, Cgg, Cgs,
Cgd and Cgb run directly, and 40 points beyond the table temperatures, which every lookup must
mark extrapolated. The score is the product's lookup, `TableSet` on the table temperatures of
the process's Liberty corner with those that refinement added between them
(`tables.corner_temps`). While any point misses, the pending list holds the row
`heldout:offgrid-temperature-draw` with the count and the worst figure measured here, and the
row must go once none does.
"""

from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from flintcv import jobs, kit, project, tables

FIXTURES = Path(__file__).parent / "fixtures"
DRAW = FIXTURES / "offgrid-temperature-draw-20261221.csv"
BEYOND = FIXTURES / "extrapolated-temperature-draw-20261221.csv"
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
ROW = "heldout:offgrid-temperature-draw"
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
QUANTITIES = ("id", "cgg", "cgs", "cgd", "cgb")

# the draw's own bounds
CURRENT_SHARE, CURRENT_FLOOR = 0.03, 1e-12
CAPACITANCE_SHARE, CAPACITANCE_FLOOR = 0.05, 0.05e-15

# The draw on the tables of a cell run: the count of misses and the worst figure, which the
# pending row must give while the count is not zero
MISSES = 0
WORST = "+3.0%"


def read(path, count):
    data = pd.read_csv(path)
    if len(data) != count * len(QUANTITIES) or set(data["quantity"]) != set(QUANTITIES):
        raise AssertionError(f"{path}: expected {count} points of {', '.join(QUANTITIES)}")
    if set(data["process"]) != set(CORNERS):
        raise AssertionError(f"{path}: processes {sorted(set(data['process']))}, not tt and ss")
    return data


def points(data):
    """One row a point: its device, process, temperature, own-frame voltages and direct values."""
    keys = ["flavour", "w_um", "l_um", "process", "temp_c", "vgs_own_v", "vds_own_v", "vsb_own_v"]
    wide = data.pivot_table(index=keys, columns="quantity", values="direct", sort=False)
    return wide.reset_index()


def node_voltages(polarity, own):
    """(vd, vg, vs, vb) with the source at ground, from own-frame magnitudes."""
    vgs, vds, vsb = own
    sign = 1 if polarity == "n" else -1
    return sign * vds, sign * vgs, 0.0, -sign * vsb


def bound(quantity, direct):
    if quantity == "id":
        return CURRENT_SHARE * max(abs(direct), CURRENT_FLOOR)
    return max(CAPACITANCE_SHARE * abs(direct), CAPACITANCE_FLOOR)


def rerun_job(session, flavour, w, l, process, rows):
    """Id, Cgg and Cgd of each point run directly at its own temperature."""
    polarity = kit.flavour(flavour).polarity
    found = []
    for temp, *own in rows:
        (point,) = tables.direct(session, flavour, w, l, process, [temp],
                                 [node_voltages(polarity, own)])
        found.append(point)
    return found


def look_up(build, draw):
    """The draw with each point's lookups and whether the lookup was extrapolated."""
    rows = []
    for (flavour, w, l, process), group in draw.groupby(["flavour", "w_um", "l_um", "process"]):
        tset = tables.TableSet.load(flavour, w, l, process,
                                    tables.corner_temps(flavour, CORNERS[process]), build)
        for point in group.itertuples():
            own = np.array([[point.vgs_own_v, point.vds_own_v, point.vsb_own_v]])
            c = tset.capacitance_at(point.temp_c, own)[0]
            looked = {"id": abs(float(tset.current_at(point.temp_c, own)[0])), "cgg": c[1, 1],
                      "cgs": -c[1, 2], "cgd": -c[1, 0], "cgb": -c[1, 3]}
            rows.append({"flavour": flavour, "w": w, "l": l, "process": process,
                         "temp": point.temp_c,
                         "own": (point.vgs_own_v, point.vds_own_v, point.vsb_own_v),
                         "direct": {q: getattr(point, q) for q in QUANTITIES}, "table": looked,
                         "extrapolated": tset.plan(point.temp_c).extrapolated})
    return rows


@pytest.fixture(scope="module")
def scored(shared_tables, tmp_path_factory):
    build = tmp_path_factory.mktemp("heldout-draw")
    inside, beyond = points(read(DRAW, 160)), points(read(BEYOND, 40))
    both = pd.concat([inside, beyond], ignore_index=True)
    groups = list(both.groupby(["flavour", "w_um", "l_um", "process"]))
    work = [jobs.Job(f"rerun-{kit.flavour(f).short}-{p}", rerun_job,
                     (f, w, l, p, group[["temp_c", "vgs_own_v", "vds_own_v", "vsb_own_v"]]
                      .to_numpy().tolist()))
            for (f, w, l, p), group in groups]
    reruns = {}
    for ((f, w, l, p), group), found in zip(groups, jobs.run(work, build=build, workers=2)):
        for point, again in zip(group.itertuples(), found):
            reruns[(f, p, point.temp_c, point.vgs_own_v, point.vds_own_v, point.vsb_own_v)] = again
    scored = {name: look_up(shared_tables, data) for name, data in (("inside", inside),
                                                                    ("beyond", beyond))}
    for rows in scored.values():
        for row in rows:
            row["rerun"] = reruns[(row["flavour"], row["process"], row["temp"]) + row["own"]]
    return scored


def misses(rows):
    """(row, quantity, error as a share of direct, share of the bound) past the bound."""
    found = []
    for row in rows:
        for q in QUANTITIES:
            direct, table = row["direct"][q], row["table"][q]
            found.append((row, q, table / direct - 1, abs(table - direct) / bound(q, direct)))
    return found


@pytest.mark.slow
def test_draw_reruns_to_its_recorded_direct_values(scored):
    for rows in scored.values():
        for row in rows:
            again, direct = row["rerun"], row["direct"]
            assert abs(again["id"]) == pytest.approx(direct["id"], rel=1e-4, abs=1e-24), row
            assert again["cgg"] == pytest.approx(direct["cgg"], rel=1e-3), row
            assert again["cgd"] == pytest.approx(direct["cgd"], rel=1e-3), row


@pytest.mark.slow
def test_every_lookup_beyond_the_table_temperatures_is_marked_extrapolated(scored):
    assert all(row["extrapolated"] for row in scored["beyond"])
    assert not any(row["extrapolated"] for row in scored["inside"])
    worst = max(misses(scored["beyond"]), key=lambda m: m[3])
    print(f"beyond the table temperatures: worst {worst[1]} {worst[2]:+.2%} ({worst[3]:.2f} of "
          f"its bound) for {kit.flavour(worst[0]['flavour']).short} {worst[0]['process']} "
          f"{worst[0]['temp']:g} C")


@pytest.mark.slow
def test_pending_row_stands_while_the_draw_misses(scored):
    figures = misses(scored["inside"])
    missed = [m for m in figures if m[3] > 1]
    row, quantity, error, share = max(figures, key=lambda m: m[3])
    by_quantity = {q: sum(1 for m in missed if m[1] == q) for q in QUANTITIES}
    print(f"review draw between table temperatures: {len(missed)} of {len(figures)} figures past "
          f"their bound {by_quantity}; worst {quantity} {error:+.2%} ({share:.2f} of its bound) "
          f"for {kit.flavour(row['flavour']).short} {row['process']} {row['temp']:g} C at "
          f"{row['own']}")
    assert (len(missed), f"{error:+.1%}") == (MISSES, WORST)
    reasons = dict(project.read_pending(PENDING))
    assert (ROW in reasons) == bool(missed)
    if missed:
        assert f"at {MISSES} of {len(figures)} figures" in reasons[ROW]
        assert f"worst {WORST}" in reasons[ROW]
