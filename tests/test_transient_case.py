"""The nand2_1 A rising edge at !B that misses the transient charge bound, kept as a run of the
kit's cell. The tests pass while the miss stands."""

import pytest
from conftest import run_probe

from flintcv import charge


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return run_probe("nand2_1_a_transient", tmp_path_factory.mktemp("transient"))


@pytest.mark.slow
def test_rising_edge_misses_with_b_low(probe):
    assert (probe["corner"], probe["cell"], probe["pin"]) == (
        "tt_025C_1v80", "sky130_fd_sc_hd__nand2_1", "A")
    row = probe["states"]["!B"]
    assert row["side_state"] == {"B": 0}
    assert (row["ramp"], row["hold"]) == (charge.RAMP, charge.HOLD)

    found = charge.misses("A", row, {"rise_capacitance": row["direct"],
                                     "fall_capacitance": row["direct"]})
    assert [m["edge"] for m in found] == ["rising"]
    assert -0.10 < found[0]["error"] < -0.03
    assert abs(row["falling"] / row["direct"] - 1) <= charge.BOUND
    assert found == row["misses"]

    # the figures of the three-cell run
    assert row["rising"] == pytest.approx(1.4372e-15, rel=1e-3)
    assert row["falling"] == pytest.approx(1.5206e-15, rel=1e-3)
    assert row["direct"] == pytest.approx(1.5259e-15, rel=1e-3)


@pytest.mark.slow
def test_both_edges_agree_with_b_high(probe):
    row = probe["states"]["B"]
    assert row["side_state"] == {"B": 1}
    assert charge.misses("A", row, {"rise_capacitance": row["direct"],
                                    "fall_capacitance": row["direct"]}) == []
    for edge in ("rising", "falling"):
        assert abs(row[edge] / row["direct"] - 1) <= charge.BOUND


@pytest.mark.slow
def test_snda_is_left_off_its_dc_value(probe):
    vdd, ramp = probe["vdd"], probe["ramp"]
    dc = probe["dc"]["!B"]
    assert dc["volts"] == [0.0, vdd]
    low, high = dc["node"]

    # the first rise starts settled, and the cycle ends far from where it started
    node = probe["path"]["bench"]["node"]
    assert node[1] == pytest.approx(low, abs=1e-6)
    assert high - node[3] > 0.05
    assert node[4] - low > 0.5
    assert node[5] - low > 0.5
    assert abs(probe["drift"]) * probe["hold"] < 1e-3

    # sndA is held by leakage: far slower than the ramp at A = 0, slower at A = VDD
    at_low, at_high = probe["admittance"]
    assert (at_low["pin_volts"], at_high["pin_volts"]) == (0.0, vdd)
    assert at_low["node_volts"] == pytest.approx(low, abs=1e-9)
    assert at_high["node_volts"] == pytest.approx(high, abs=1e-9)
    assert at_low["time_constant"] > 100 * ramp
    assert at_high["time_constant"] > ramp


@pytest.mark.slow
def test_miss_follows_the_start_state_not_the_ramp(probe):
    row = probe["states"]["!B"]
    direct, bound = row["direct"], charge.BOUND
    bench = probe["path"]["bench"]
    assert bench["ramp"] == pytest.approx(charge.RAMP, rel=1e-9)
    first_rise, first_fall, second_rise, second_fall = bench["edges"]
    assert first_rise == pytest.approx(row["rising"], rel=1e-6)
    assert first_fall == pytest.approx(row["falling"], rel=1e-6)

    # the same edge from where the first fall left sndA agrees
    assert bench["node"][5] > 0.9
    assert -0.10 < first_rise / direct - 1 < -0.03
    for value in (second_rise, second_fall):
        assert abs(value / direct - 1) <= bound

    # ten times slower still misses
    slow = probe["path"]["slow"]
    assert slow["ramp"] == pytest.approx(10 * charge.RAMP, rel=1e-9)
    rising, falling = slow["edges"]
    assert -0.10 < rising / direct - 1 < -0.03
    assert abs(falling / direct - 1) <= bound
    assert slow["node"][4] - probe["dc"]["!B"]["node"][0] > 0.5
