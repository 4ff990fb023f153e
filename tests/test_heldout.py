"""The review's random draw of 120 biases at 0 C, scored against the tables.

The draw is a score, not a gate. Its misses stood on the pending list under
`heldout:temperature-current` while current between temperatures missed it; this test keeps
that row honest. The score is the product's lookup, `TableSet.current` on the table
temperatures that a cell run reads at tt_025C_1v80 (`tables.corner_temps`: -40 and 27 C, and
the -10.7 C that refinement gave pfet_01v8_hvt), on the tables that the shared fixture sweeps
as a cell run does. The row must be there while any point misses, with the count and the worst
figure measured here, and must go once none does. The direct runs at -40 and 27 C mixed by the
two-temperature rules show why the row was opened.
"""

from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from flintcv import jobs, kit, project, tables

FIXTURE = Path(__file__).parent / "fixtures" / "temperature-current-0C.csv"
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
ROW = "heldout:temperature-current"
PROCESS = "tt"
CORNER = "tt_025C_1v80"
TEMPS = (-40.0, 27.0)

# the draw's own bound
SHARE = 0.03
FLOOR = 1e-12

# The draw on the tables at the corner's temperatures: the count of misses and the worst figure,
# which the pending row must give while the count is not zero
MISSES = 0
WORST = "-0.7%"


def draw():
    data = pd.read_csv(FIXTURE)
    if len(data) != 120 or set(data["temp_c"]) != {0}:
        raise AssertionError(f"{FIXTURE}: expected 120 points at 0 C")
    return data


def node_voltages(polarity, own):
    """(vd, vg, vs, vb) with the source at ground, from own-frame magnitudes."""
    vgs, vds, vsb = own
    sign = 1 if polarity == "n" else -1
    return sign * vds, sign * vgs, 0.0, -sign * vsb


def direct_job(session, flavour, w, l, points):
    """|Id| at 0 C and at each table temperature, a list per temperature."""
    polarity = kit.flavour(flavour).polarity
    biases = [node_voltages(polarity, p) for p in points]
    temps = (0.0,) + TEMPS
    found = tables.direct(session, flavour, w, l, PROCESS, temps, biases)
    return [[abs(r["id"]) for r in found if r["temp"] == t] for t in temps]


@pytest.fixture(scope="module")
def scored(shared_tables, tmp_path_factory):
    build = tmp_path_factory.mktemp("heldout")
    data = draw()
    devices = sorted({(r.flavour, r.w_um, r.l_um) for r in data.itertuples()})
    temps = {f: tables.corner_temps(f, CORNER) for f, _, _ in devices}
    groups = {d: data[(data.flavour == d[0]) & (data.w_um == d[1]) & (data.l_um == d[2])]
              for d in devices}
    work = [jobs.Job(f"direct-{kit.flavour(f).short}", direct_job,
                     (f, w, l, groups[(f, w, l)][["vgs_own_v", "vds_own_v", "vsb_own_v"]].to_numpy()
                      .tolist()))
            for f, w, l in devices]
    rerun = dict(zip(devices, jobs.run(work, build=build, workers=2)))
    rows = []
    for (flavour, w, l), group in groups.items():
        table_set = tables.TableSet.load(flavour, w, l, PROCESS, temps[flavour], shared_tables)
        polarity = kit.flavour(flavour).polarity
        at_zero, cold, warm = rerun[(flavour, w, l)]
        share = (0.0 - TEMPS[0]) / (TEMPS[1] - TEMPS[0])
        inverse = [1 / (t + tables.KELVIN) for t in (0.0,) + TEMPS]
        inverse_share = (inverse[0] - inverse[1]) / (inverse[2] - inverse[1])
        for point, again, low, high in zip(group.itertuples(), at_zero, cold, warm):
            own = (point.vgs_own_v, point.vds_own_v, point.vsb_own_v)
            looked_up = abs(table_set.current(0.0, *node_voltages(polarity, own)))
            rows.append({"flavour": flavour, "own": own, "direct": point.id_direct_a,
                         "rerun": again, "table": looked_up,
                         "mixed": (1 - share) * low + share * high,
                         "inverse": low ** (1 - inverse_share) * high ** inverse_share})
    return rows


def outside(rows, key):
    return [r for r in rows if abs(r[key] - r["direct"]) > max(SHARE * r["direct"], FLOOR)]


@pytest.mark.slow
def test_draw_reruns_to_its_recorded_direct_current(scored):
    for row in scored:
        assert row["rerun"] == pytest.approx(row["direct"], rel=1e-4, abs=1e-24), row


@pytest.mark.slow
def test_direct_runs_mixed_linearly_miss_as_well(scored):
    # the linear temperature rule, not the voltage grid, puts the draw outside its bound
    mixed = outside(scored, "mixed")
    print(f"direct runs at {TEMPS[0]:g} and {TEMPS[1]:g} C mixed linearly: {len(mixed)} of "
          f"{len(scored)} points outside {SHARE:.0%} or {FLOOR:g} A")
    assert mixed


@pytest.mark.slow
def test_direct_runs_mixed_in_inverse_temperature_miss_as_well(scored):
    # the two-temperature rule in 1/T missed the draw at 13 points when the row was opened
    inverse = outside(scored, "inverse")
    print(f"direct runs at {TEMPS[0]:g} and {TEMPS[1]:g} C mixed as ln|Id| in 1/T: {len(inverse)} "
          f"of {len(scored)} points outside {SHARE:.0%} or {FLOOR:g} A")
    assert len(inverse) == 13


@pytest.mark.slow
def test_pending_row_stands_while_the_draw_misses(scored):
    misses = outside(scored, "table")
    ratio = [abs(r["table"] - r["direct"]) / max(SHARE * r["direct"], FLOOR) for r in scored]
    worst = scored[int(np.argmax(ratio))]
    figure = worst["table"] / worst["direct"] - 1
    by_flavour = {kit.flavour(f).short: sum(1 for r in misses if r["flavour"] == f)
                  for f in sorted({r["flavour"] for r in scored})}
    print(f"review draw at 0 C: {len(misses)} of {len(scored)} points outside "
          f"{SHARE:.0%} or {FLOOR:g} A {by_flavour}; worst {figure:+.1%} "
          f"({max(ratio):.1f} times its bound) for {worst['flavour']} at {worst['own']}")
    assert (len(misses), f"{figure:+.1%}") == (MISSES, WORST)
    reasons = dict(project.read_pending(PENDING))
    assert (ROW in reasons) == bool(misses)
    if misses:
        assert f"at {MISSES} of {len(scored)} points" in reasons[ROW]
        assert f"worst {WORST}" in reasons[ROW]
