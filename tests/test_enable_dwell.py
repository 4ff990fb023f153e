"""The enable groups of ebufn_2 in the committed tt library against direct runs after a long
disable, and the order of the dwells between the bench's two starts."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "tests" / "cases" / "ebufn_2_enable_dwell.py"
LIBRARY = ROOT / "lib" / "flint_cv__tt_025C_1v80.lib"
# the enable bench's history (3 ns off), a dwell between, and the settled disabled state
DWELLS = ("3e-09", "2e-07", "settled")
# where the starts hardly differ, the dwell between may stand past one end by noise alone; 1% of
# the gate's 2 ps floor is allowed
SLACK_PS = 0.02


@pytest.fixture(scope="module")
def dwell_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dwell")
    done = subprocess.run([sys.executable, str(PROBE), str(folder), str(LIBRARY),
                           "--dwells", ",".join(DWELLS)],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


@pytest.mark.slow
def test_both_enable_groups_hold_after_a_long_disable(dwell_rows):
    # 1.28 ns and 0.806 fF at A: the centres of the last slew and the first load interval
    points = {(row["when"], row["slew_ns"], row["load_pf"]) for rows in dwell_rows.values()
              for row in rows}
    assert len(points) == 4 and {when for when, _, _ in points} == {"A", "!A"}
    misses = [f"{row['when']} at {row['slew_ns']} ns, {row['load_pf']} pF after {row['dwell']}: "
              f"{what} {row[f'{what}_ps']:.1f} ps against the table's "
              f"{row[f'table_{what}_ps']:.1f} ps ({100 * row[f'{what}_share']:+.1f}%)"
              for rows in dwell_rows.values() for row in rows
              for what in ("delay", "transition") if row[f"{what}_ratio"] > 1]
    assert misses == []


@pytest.mark.slow
def test_a_dwell_between_lies_between_the_two_starts(dwell_rows):
    # so a table that holds against the history and the settled start holds for every dwell
    # between them
    for rows in dwell_rows.values():
        by_point = {}
        for row in rows:
            by_point.setdefault((row["slew_ns"], row["load_pf"]), {})[str(row["dwell"])] = row
        for point, found in by_point.items():
            assert sorted(found) == sorted(["3e-09", "2e-07", "settled"]), point
            for what in ("delay_ps", "transition_ps"):
                ends = sorted((found["3e-09"][what], found["settled"][what]))
                assert ends[0] - SLACK_PS <= found["2e-07"][what] <= ends[1] + SLACK_PS, (
                    point, what, found)
            # the settled start holds Z at its rail and leaves the inner nodes at their DC level
            assert found["settled"]["z_before_edge_v"] == pytest.approx(
                found["3e-09"]["z_before_edge_v"], abs=2e-3)
