"""The a2bb2o_1 B1 point refused by the three-frequency check, kept as a run of the kit's cell."""

import numpy as np
import pytest
from conftest import run_probe

from flintcv import pincap


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return run_probe("a2bb2o_1_b1_frequency", tmp_path_factory.mktemp("frequency"))


@pytest.mark.slow
def test_point_is_just_past_the_limit(probe):
    assert (probe["corner"], probe["cell"], probe["pin"]) == (
        "tt_025C_1v80", "sky130_fd_sc_hd__a2bb2o_1", "B1")
    assert probe["state"] == "!A1_N&A2_N&B2"
    assert probe["volts"] == 0.35
    values = np.array(probe["capacitance"])
    assert pincap.FREQUENCY_AGREEMENT < probe["spread"] < 1.05 * pincap.FREQUENCY_AGREEMENT
    assert probe["spread"] == pytest.approx((values.max() - values.min()) / values[1], rel=1e-12)
    for order in (values, values[::-1]):
        with pytest.raises(pincap.PinCapError, match="disagree"):
            pincap.check_frequencies(order, "a2bb2o_1 B1")


@pytest.mark.slow
def test_node_pole_near_one_megahertz(probe):
    node = probe["node"]
    assert 0.5e6 < node["pole"] < 2e6
    assert node["device_conductance"] == pytest.approx(node["conductance"], rel=0.02)

    # the single pole over 10 kHz to 100 MHz is the node's own and gives the measured spread
    fit = probe["fit"]
    assert (fit["low"], fit["high"]) == (1e4, 1e8)
    assert fit["residual"] < 1e-3
    assert fit["pole"] == pytest.approx(node["pole"], rel=0.01)
    assert fit["spread"] == pytest.approx(probe["spread"], rel=0.01)


@pytest.mark.slow
def test_spread_peaks_where_the_pole_crosses(probe):
    bias = probe["bias"]
    assert [row["volts"] for row in bias] == [0.30, 0.35, 0.40]
    poles = [row["pole"] for row in bias]
    assert poles == sorted(poles)
    assert poles[0] < pincap.SOLVE_FREQUENCY < poles[1]
    spreads = [row["spread"] for row in bias]
    assert max(spreads[0], spreads[2]) < pincap.FREQUENCY_AGREEMENT < spreads[1]
