"""Cases of the second design review, kept as runs of the kit's own cells."""

import pytest
from conftest import run_probe

from flintcv import kit


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return run_probe("second_review_probe", tmp_path_factory.mktemp("review"))


@pytest.mark.slow
def test_side_states_of_one_arc_differ(probe):
    # case 2: A1A2 = 00 feeds B1's pfet through both parallel pfets, so it is the fast state
    delays = probe["a21oi_2_b1_fall_ps"]
    assert delays["00"] < 0.85 * delays["01"]
    assert delays["00"] < 0.85 * delays["10"]


@pytest.mark.slow
def test_disabled_three_state_output_holds_its_rail(probe):
    # case 3: with only a capacitor on Z, the disable edge never crosses 50%
    vdd = kit.corner(probe["corner"]).vdd
    z = probe["ebufn_2_z"]
    assert z["start"] > 0.95 * vdd
    assert z["least"] > 0.5 * vdd
