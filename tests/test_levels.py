"""Delay and slew thresholds and the slew derate, against values worked out in closed form on
asymmetric levels."""

import itertools

import numpy as np
import pytest

from flintcv import nldm

# Every key has its own value, so two keys read the wrong way round change the numbers.
THRESHOLDS = {
    "input_threshold_pct_rise": 40.0,
    "input_threshold_pct_fall": 45.0,
    "output_threshold_pct_rise": 60.0,
    "output_threshold_pct_fall": 55.0,
    "slew_lower_threshold_pct_rise": 30.0,
    "slew_upper_threshold_pct_rise": 70.0,
    "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 0.5,
}
VDD = 2.0
PS = 1e-12

# A table slew of 120 ps is 120 * 0.5 = 60 ps between the slew thresholds. On the rise
# that is 40% of the swing, so the full ramp takes 150 ps; on the fall it is 80% of the
# swing, so 75 ps.
SLEW = 120 * PS
RAMP = nldm.Ramp(rise=150 * PS, fall=75 * PS, hold=1000 * PS, tail=1000 * PS, start=10 * PS)

# input up from 10 to 160 ps, down from 1160 to 1235 ps, run ends at 2235 ps
INPUT = [(0, 0), (10, 0), (160, VDD), (1160, VDD), (1235, 0), (2235, 0)]

# negative_unate output down from 100 to 300 ps and up from 1200 to 1700 ps
NEGATIVE = [(0, VDD), (100, VDD), (300, 0), (1200, 0), (1700, VDD), (2235, VDD)]

# positive_unate output up from 80 to 330 ps and down from 1180 to 1480 ps
POSITIVE = [(0, 0), (80, 0), (330, VDD), (1180, VDD), (1480, 0), (2235, 0)]

# Input up crosses 40% at 10 + 0.40 * 150 = 70 ps; input down crosses 45% at
# 1160 + 0.55 * 75 = 1201.25 ps.
#
# negative_unate
#   output down crosses 55% at 100 + 0.45 * 200 = 190 ps, so cell_fall = 190 - 70 = 120 ps
#   90% at 120 ps and 10% at 280 ps, 160 ps apart, so fall_transition = 160 / 0.5 = 320 ps
#   output up crosses 60% at 1200 + 0.60 * 500 = 1500 ps, so cell_rise = 298.75 ps
#   30% at 1350 ps and 70% at 1550 ps, 200 ps apart, so rise_transition = 400 ps
#
# positive_unate
#   output up crosses 60% at 80 + 0.60 * 250 = 230 ps, so cell_rise = 160 ps
#   30% at 155 ps and 70% at 255 ps, 100 ps apart, so rise_transition = 200 ps
#   output down crosses 55% at 1180 + 0.45 * 300 = 1315 ps, so cell_fall = 113.75 ps
#   90% at 1210 ps and 10% at 1450 ps, 240 ps apart, so fall_transition = 480 ps
HAND = {
    "negative_unate": {"cell_fall": 120.0, "fall_transition": 320.0,
                       "cell_rise": 298.75, "rise_transition": 400.0},
    "positive_unate": {"cell_rise": 160.0, "rise_transition": 200.0,
                       "cell_fall": 113.75, "fall_transition": 480.0},
}

# The hold after each input ramp is the time from the end of the ramp to the output's delay
# crossing, plus HOLD_EDGES times the output's threshold-to-threshold time.
#   negative_unate: 190 - 160 = 30 ps and 160 ps, then 1500 - 1235 = 265 ps and 200 ps
#   positive_unate: 230 - 160 = 70 ps and 100 ps, then 1315 - 1235 = 80 ps and 240 ps
HOLD = {
    "negative_unate": ((30.0, 160.0), (265.0, 200.0)),
    "positive_unate": ((70.0, 100.0), (80.0, 240.0)),
}


def waves(output):
    corners = [t for t, _ in INPUT + output]
    t = np.union1d(np.linspace(0, RAMP.stop, 2236), np.array(corners) * PS)
    vin = np.interp(t, *zip(*[(t * PS, v) for t, v in INPUT]))
    vout = np.interp(t, *zip(*[(t * PS, v) for t, v in output]))
    return t, vin, vout


WAVES = {"negative_unate": waves(NEGATIVE), "positive_unate": waves(POSITIVE)}


def outcome(levels):
    """Every number the thresholds reach, in ps: measured edges, ramps and holds."""
    found = {}
    for sense, run in WAVES.items():
        values = nldm.measure(*run, RAMP, sense, VDD, levels)
        found.update({f"{sense} {k}": v / PS for k, v in values.items()})
        for k, hold in enumerate(nldm.hold_times(values, RAMP, sense, levels)):
            found[f"{sense} hold {k}"] = hold / PS
    for edge in ("rise", "fall"):
        found[f"ramp {edge}"] = levels.ramp(SLEW, edge) / PS
    return found


def hand_outcome():
    found = {}
    for sense, values in HAND.items():
        found.update({f"{sense} {k}": v for k, v in values.items()})
        for k, (after, between) in enumerate(HOLD[sense]):
            found[f"{sense} hold {k}"] = after + nldm.HOLD_EDGES * between
    found.update({"ramp rise": 150.0, "ramp fall": 75.0})
    return found


def test_levels_read_each_key_into_its_own_field():
    levels = nldm.Levels.read(THRESHOLDS)
    assert levels == nldm.Levels(input_rise=0.40, input_fall=0.45, output_rise=0.60,
                                 output_fall=0.55, lower_rise=0.30, upper_rise=0.70,
                                 lower_fall=0.10, upper_fall=0.90, derate=0.5)


def test_levels_read_ignores_other_header_keys():
    levels = nldm.Levels.read({**THRESHOLDS, "default_max_transition": 1.2})
    assert levels == nldm.Levels.read(THRESHOLDS)


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_measured_edges_against_hand_worked_ones(sense):
    values = nldm.measure(*WAVES[sense], RAMP, sense, VDD, nldm.Levels.read(THRESHOLDS))
    assert set(values) == set(HAND[sense])
    for name, hand in HAND[sense].items():
        assert values[name] / PS == pytest.approx(hand, abs=1e-6), name


def test_ramp_spans_the_derated_slew_over_the_slew_thresholds():
    levels = nldm.Levels.read(THRESHOLDS)
    assert levels.ramp(SLEW, "rise") / PS == pytest.approx(150.0, rel=1e-12)
    assert levels.ramp(SLEW, "fall") / PS == pytest.approx(75.0, rel=1e-12)


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_hold_times_against_hand_worked_ones(sense):
    values = {k: v * PS for k, v in HAND[sense].items()}
    holds = nldm.hold_times(values, RAMP, sense, nldm.Levels.read(THRESHOLDS))
    for hold, (after, between) in zip(holds, HOLD[sense]):
        assert hold / PS == pytest.approx(after + nldm.HOLD_EDGES * between, abs=1e-6)


def test_meas_statements_with_asymmetric_levels():
    levels = nldm.Levels.read(THRESHOLDS)
    # 40% and 45% of 2 V on the input, 60% and 55% on the output, 30/70% and 90/10% slews
    assert nldm.meas_statements("negative_unate", "a", "y", VDD, levels) == {
        "delay_fall": "meas tran delay_fall trig v(a) val=0.8 rise=1 targ v(y) val=1.1 fall=1",
        "slew_fall": "meas tran slew_fall trig v(y) val=1.8 fall=1 targ v(y) val=0.2 fall=1",
        "delay_rise": "meas tran delay_rise trig v(a) val=0.9 fall=1 targ v(y) val=1.2 rise=1",
        "slew_rise": "meas tran slew_rise trig v(y) val=0.6 rise=1 targ v(y) val=1.4 rise=1",
    }
    assert nldm.meas_statements("positive_unate", "b1", "x", VDD, levels) == {
        "delay_rise": "meas tran delay_rise trig v(b1) val=0.8 rise=1 targ v(x) val=1.2 rise=1",
        "slew_rise": "meas tran slew_rise trig v(x) val=0.6 rise=1 targ v(x) val=1.4 rise=1",
        "delay_fall": "meas tran delay_fall trig v(b1) val=0.9 fall=1 targ v(x) val=1.1 fall=1",
        "slew_fall": "meas tran slew_fall trig v(x) val=1.8 fall=1 targ v(x) val=0.2 fall=1",
    }


def test_hand_worked_outcome_of_the_levels():
    found, hand = outcome(nldm.Levels.read(THRESHOLDS)), hand_outcome()
    assert set(found) == set(hand)
    for name in hand:
        assert found[name] == pytest.approx(hand[name], abs=1e-6), name


# Exchanging the values of two keys has the same effect as reading those two keys the wrong
# way round, so every exchange must either be refused or move a number worked out above.
@pytest.mark.parametrize("first, second", list(itertools.combinations(THRESHOLDS, 2)))
def test_no_two_keys_are_interchangeable(first, second):
    swapped = {**THRESHOLDS, first: THRESHOLDS[second], second: THRESHOLDS[first]}
    try:
        levels = nldm.Levels.read(swapped)
    except nldm.NldmError:
        return
    found, hand = outcome(levels), hand_outcome()
    moved = [name for name in hand if abs(found[name] - hand[name]) > 1e-3]
    assert moved, f"{first} and {second} give the worked-out numbers either way round"
