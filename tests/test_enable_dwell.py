"""The enable groups of ebufn_2 in the committed tt library against direct runs after a long
disable, and the order of the dwells between the bench's two starts."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from flintcv import project

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "tests" / "cases" / "ebufn_2_enable_dwell.py"
CELL = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"flint_cv__{CORNER}.lib"
# the enable bench's history (3 ns off), a dwell between, and the settled disabled state
DWELLS = ("3e-09", "2e-07", "settled")
# where the starts hardly differ, the dwell between may stand past one end by noise alone (0.021
# ps in a 17 ps transition at !A); a twentieth of the gate's bound is allowed, so a table within
# the gate at both ends is within 1.05 of it between them
SLACK_PART = 0.05


@pytest.fixture(scope="module")
def dwell_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dwell")
    done = subprocess.run([sys.executable, str(PROBE), str(folder), str(LIBRARY),
                           "--dwells", ",".join(DWELLS)],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


def groups(found):
    return {when: rows for when, rows in found.items() if when != "absent"}


@pytest.mark.slow
def test_both_enable_groups_hold_after_a_long_disable_or_are_left_out_under_their_row(dwell_rows):
    # a group that the library leaves out must stand on the pending list by name
    keys = {key for key, _ in project.read_pending(ROOT / "signoff" / "pending")}
    for when in dwell_rows["absent"]:
        assert f"left-out:{CELL}/TE_B/Z/three_state_enable/{when}/{CORNER}" in keys, when
    assert sorted(groups(dwell_rows)) == ["!A", "A"] and set(dwell_rows["absent"]) <= {"!A", "A"}
    # 1.28 ns and 0.806 fF at A: the centres of the last slew and the first load interval
    held = [row for when, rows in groups(dwell_rows).items() for row in rows
            if when not in dwell_rows["absent"]]
    assert len({(row["when"], row["slew_ns"], row["load_pf"]) for row in held}) == 2 * (
        2 - len(dwell_rows["absent"]))
    misses = [f"{row['when']} at {row['slew_ns']} ns, {row['load_pf']} pF after {row['dwell']}: "
              f"{what} {row[f'{what}_ps']:.1f} ps against the table's "
              f"{row[f'table_{what}_ps']:.1f} ps ({100 * row[f'{what}_share']:+.1f}%)"
              for row in held for what in ("delay", "transition") if row[f"{what}_ratio"] > 1]
    assert misses == []


@pytest.mark.slow
def test_a_dwell_between_lies_between_the_two_starts(dwell_rows):
    # so a table that holds against the history and the settled start holds for every dwell
    # between them
    assert sorted(groups(dwell_rows)) == ["!A", "A"]
    for rows in groups(dwell_rows).values():
        by_point = {}
        for row in rows:
            by_point.setdefault((row["slew_ns"], row["load_pf"]), {})[str(row["dwell"])] = row
        for point, found in by_point.items():
            assert sorted(found) == sorted(["3e-09", "2e-07", "settled"]), point
            for what in ("delay_ps", "transition_ps"):
                ends = sorted((found["3e-09"][what], found["settled"][what]))
                slack = SLACK_PART * max(0.05 * ends[1], 2.0)
                assert ends[0] - slack <= found["2e-07"][what] <= ends[1] + slack, (
                    point, what, found)
            # the settled start holds Z at its rail and leaves the inner nodes at their DC level
            assert found["settled"]["z_before_edge_v"] == pytest.approx(
                found["3e-09"]["z_before_edge_v"], abs=2e-3)
