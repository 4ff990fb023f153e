"""The inverter input-capacitance sweep: extremes, the maximum's search, the checks and the gate."""

import numpy as np
import pytest
from conftest import FakeBench

from flintcv import cin, netlist, pincap
from flintcv.cin import CinError

FF = 1e-15
VOLTS = np.round(np.arange(0.0, 1.8001, 0.1), 9)


def curve(peak_at, dip_at):
    """A peak of 10 fF at one Vin and a dip to 2 fF at another, on a 4 fF base."""
    return (4 + 6 * np.exp(-((VOLTS - peak_at) / 0.15) ** 2)
            - 2 * np.exp(-((VOLTS - dip_at) / 0.15) ** 2)) * FF


@pytest.mark.parametrize("peak_at, dip_at", [(0.6, 1.4), (1.4, 0.6)])
def test_unequal_extremes_in_both_orders(peak_at, dip_at):
    found = cin.extremes(VOLTS, curve(peak_at, dip_at))
    assert found["max_vin"] == pytest.approx(peak_at) and found["max_c"] == pytest.approx(10 * FF)
    assert found["min_vin"] == pytest.approx(dip_at) and found["min_c"] == pytest.approx(2 * FF)
    # the flat stretch within 1% of the minimum holds the dip's own point alone here
    assert found["flat_low"] == found["flat_high"] == pytest.approx(dip_at)


def test_two_equal_peaks_report_the_lowest_vin():
    values = np.full(len(VOLTS), 4 * FF)
    values[[5, 13]] = 9 * FF
    values[[2, 16]] = 1 * FF
    found = cin.extremes(VOLTS, values)
    assert (found["max_vin"], found["min_vin"]) == pytest.approx((0.5, 0.2))
    assert cin.extremes(VOLTS[::-1] * -1 + 1.8, values[::-1])["max_vin"] == pytest.approx(0.5)


def test_a_flat_curve_has_equal_extremes_at_the_first_point_and_a_stretch_over_all():
    found = cin.extremes(VOLTS, np.full(len(VOLTS), 3 * FF))
    assert found["max_c"] == found["min_c"] == 3 * FF
    assert found["max_vin"] == found["min_vin"] == 0.0
    assert (found["flat_low"], found["flat_high"]) == (0.0, pytest.approx(1.8))


def test_the_flat_stretch_ends_just_past_one_percent():
    values = np.full(len(VOLTS), 2.5 * FF)
    values[8:12] = [2.0199 * FF, 2.0 * FF, 2.0 * FF, 2.0201 * FF]
    found = cin.extremes(VOLTS, values)
    assert (found["flat_low"], found["flat_high"]) == pytest.approx((0.8, 1.0))


@pytest.mark.parametrize("volts, values, message", [
    ([], [], "three or more points"),
    ([0.0, 0.1], [1.0, 2.0], "three or more points"),
    ([0.0, 0.1, 0.2], [1.0, 2.0], "three or more points"),
    ([0.0, 0.1, 0.2], [1.0, np.nan, 2.0], "not finite"),
    ([0.0, 0.2, 0.1], [1.0, 2.0, 3.0], "do not rise"),
])
def test_a_garbled_or_empty_sweep_fails(volts, values, message):
    with pytest.raises(CinError, match=message):
        cin.extremes(volts, values, "case")


def test_the_maximum_is_located_to_5_mv_in_the_fixed_count_of_steps():
    peak = 0.8437

    def measure(v):
        return 1 - (v - peak) ** 2

    coarse = np.round(np.arange(0.0, 1.8001, 0.025), 9)
    taken = cin.locate_max(measure, coarse, measure(coarse))
    best = max(taken, key=measure)
    assert abs(best - peak) < cin.MAX_RESOLUTION / 2
    # 50 mV halved four times is 3.1 mV: two probes a step and the last middle
    assert len(taken) == 2 * 4 + 1
    # two steps cannot narrow a 50 mV bracket to 5 mV
    with pytest.raises(CinError, match="to 12.50 mV in 2 steps, not 5 mV"):
        cin.locate_max(measure, coarse, measure(coarse), steps=2)


@pytest.mark.parametrize("peak", [0.8437, 0.8563])
def test_the_bisection_keeps_the_half_into_which_c_rises_either_side(peak):
    coarse = np.round(np.arange(0.0, 1.8001, 0.025), 9)
    taken = cin.locate_max(lambda v: -abs(v - peak), coarse, -abs(coarse - peak))
    assert abs(taken[-1] - peak) <= cin.MAX_RESOLUTION / 2


def test_a_maximum_at_the_end_of_the_sweep_is_searched_in_the_last_interval():
    coarse = np.round(np.arange(0.0, 1.8001, 0.025), 9)
    taken = cin.locate_max(lambda v: v, coarse, coarse)
    assert all(1.775 <= v <= 1.8 for v in taken)


def test_check_extremes_catches_the_minimum_reported_as_the_maximum():
    values = curve(0.9, 1.5)
    found = cin.extremes(VOLTS, values)
    assert cin.check_extremes(found, VOLTS, values, (0.8, 1.0), "case") == []
    swapped = {**found, "max_c": found["min_c"], "max_vin": found["min_vin"]}
    problems = cin.check_extremes(swapped, VOLTS, values, (0.8, 1.0), "case")
    assert problems[0].startswith("MISS maximum of case: reported 2.0000 fF at 1.5000 V, below "
                                  "the largest sampled C 10.0000 fF")
    assert "outside the switching region 0.8000 to 1.0000 V" in problems[1]
    high = {**found, "min_c": found["max_c"]}
    assert cin.check_extremes(high, VOLTS, values, (0.8, 1.0), "case") == [
        "MISS minimum of case: reported 10.0000 fF, above the least sampled C 2.0000 fF"]


def test_switching_point_and_region():
    output = 1.8 / (1 + np.exp((VOLTS - 0.85) / 0.05))
    centre, region = cin.switching(VOLTS, output, 1.8)
    assert centre == pytest.approx(0.85, abs=0.01)
    assert region[0] < centre < region[1]
    with pytest.raises(CinError, match="crosses 0.18 V 0 times, not once"):
        cin.switching(VOLTS, np.full(len(VOLTS), 1.8), 1.8)


def row(direct, predicted, direct_vin=0.84, predicted_vin=0.84):
    return {"label": "case", "direct_extremes": {"max_c": direct, "min_c": 3 * FF,
                                                 "max_vin": direct_vin},
            "predicted_extremes": {"max_c": predicted, "min_c": 3 * FF, "max_vin": predicted_vin}}


@pytest.mark.parametrize("direct, predicted, misses", [
    (10 * FF, 10.499 * FF, 0), (10 * FF, 10.501 * FF, 1),
    (10 * FF, 9.501 * FF, 0), (10 * FF, 9.499 * FF, 1),
    # below 2 fF the 0.1 fF floor is the larger bound
    (1.0 * FF, 1.0999 * FF, 0), (1.0 * FF, 1.1001 * FF, 1)])
def test_gate_on_the_maximum_just_inside_and_just_past(direct, predicted, misses):
    assert len(cin.gate(row(direct, predicted))) == misses


@pytest.mark.parametrize("shift, misses", [(0.0249, 0), (0.0251, 1), (-0.0251, 1)])
def test_gate_on_the_vin_of_the_maximum(shift, misses):
    assert len(cin.gate(row(10 * FF, 10 * FF, 0.84, 0.84 + shift))) == misses


def fixed_band(cell, spread):
    """C at the pin is 3 fF, with the third frequency of every band `spread` above the others."""
    return FakeBench(cell, "A", lambda v, frequency: np.array([1.0, 1.0, 1.0 + spread]), 3 * FF)


def test_a_curve_just_past_the_frequency_bound_fails():
    inv = [i for i in cin.inverters() if i.kind == "pair"][0]
    cell = cin.pair_cell(inv)
    measure = pincap.PointMeasure(fixed_band(cell, 0.0100001), cell, "A", {}, inv.vdd)
    with pytest.raises(pincap.PinCapError, match=r"disagree by 1\.00001% of C at 1 MHz"):
        pincap.refine(measure, inv.vdd)
    inside = pincap.PointMeasure(fixed_band(cell, 0.0099999), cell, "A", {}, inv.vdd)
    volts, values = pincap.refine(inside, inv.vdd)
    assert values == pytest.approx(3 * FF)


def test_the_inverters_of_the_laboratory_ranges():
    found = cin.inverters()
    cells = [i for i in found if i.kind == "cell"]
    pairs = [i for i in found if i.kind == "pair"]
    assert [i.corner for i in cells] == list(cin.CELL_CORNERS)
    assert len(pairs) == 8
    assert {(i.wn, i.k) for i in pairs} == {(1.0, 2.0), (1.0, 3.0), (2.0, 2.0), (2.0, 3.0)}
    assert {i.vdd for i in pairs} == {1.8, 3.3}
    cell = cin.pair_cell(pairs[1])
    assert [(d.name, d.w) for d in cell.devices] == [("N", 1.0), ("P", 3.0)]
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]
    assert "XN y a vgnd vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15" in cin.pair_bench(cell, pairs[1])


def test_the_planted_minimum_for_maximum_is_caught_on_a_value(tmp_path):
    import importlib.util
    import shutil
    import subprocess
    from pathlib import Path

    root = Path(__file__).parents[1]
    copy = tmp_path / "flintcv"
    copy.mkdir()
    shutil.copy(root / "flintcv" / "cin.py", copy / "cin.py")
    done = subprocess.run(["patch", "-p1", "-i", str(root / "signoff" / "faults" / "cin_minimum.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("flintcv._cin_planted", copy / "cin.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    values = curve(0.9, 1.5)
    found = planted.extremes(VOLTS, values)
    assert found["max_c"] == pytest.approx(2 * FF)
    problems = cin.check_extremes(found, VOLTS, values, (0.8, 1.0), "inv_2 tt_025C_1v80")
    assert problems[0].startswith("MISS maximum of inv_2 tt_025C_1v80: reported 2.0000 fF")
