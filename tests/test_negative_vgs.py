"""A state of o22ai_1 whose off stacked nfet sees Vgs near -VDD, within the pin capacitance gate,
and the coarse Vgs steps below -0.3 V held to direct runs at one third of each interval."""

import pytest
from conftest import link_tables, run_probe

from flintcv import pincap


@pytest.fixture(scope="module")
def folder(tmp_path_factory, shared_tables):
    # o22ai_1 has the two devices of the shared tables, so the case keeps them as written
    return link_tables(shared_tables, tmp_path_factory.mktemp("negative_vgs"))


@pytest.fixture(scope="module")
def case(folder):
    return run_probe("o22ai_1_negative_vgs", folder)


@pytest.fixture(scope="module")
def probe(folder, case):
    # reads the tables that the case swept into the same folder
    return run_probe("negative_vgs_probe", folder)


@pytest.mark.slow
def test_state_below_minus_300_mv_is_within_the_gate(case):
    (row,) = [s for s in case["states"] if (s["pin"], s["state"]) == (case["pin"], case["state"])]
    assert row["least_vgs"]["device"] == "MNB0"
    assert row["least_vgs"]["volts"] < -0.3
    assert row["least_vgs"]["volts"] == pytest.approx(-1.36, abs=0.02)
    assert abs(row["predicted"] - row["direct"]) <= pincap.allowed(row["direct"])
    assert case["misses"] == []
    assert len(case["states"]) == 4 * 8


@pytest.mark.slow
def test_report_shows_the_least_vgs_below_minus_300_mv(case):
    (line,) = case["report_rows"]
    least = line.split("|")[-3].split()
    assert least[1] == "(MNB0)" and float(least[0]) < -300


@pytest.mark.slow
def test_coarse_steps_below_minus_300_mv_meet_the_off_grid_bounds(probe):
    for device, found in probe["devices"].items():
        assert found["points"] > 0
        for name in ("cgg", "cgd"):
            assert found[name]["ratio"] <= 1, (device, name, found[name])
        assert found["id_floor"]["share"] <= 0.03, (device, found["id_floor"])
