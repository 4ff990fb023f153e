import pytest

from conftest import place
from flintcv import devices, jobs, kit

NFET = "sky130_fd_pr__nfet_01v8"


def fields(line):
    words = line.split()
    return words[:6], dict(word.split("=", 1) for word in words[6:])


# instance lines

@pytest.mark.parametrize("w", [0.42, 0.65, 0.94, 1.0, 2.0])
def test_instance_junction_geometry(w):
    nets, values = fields(devices.instance("n1", "d", "g", "s", "b", "nfet_01v8", w, 0.15))
    assert nets == ["Xn1", "d", "g", "s", "b", NFET]
    assert float(values["w"]) == w
    assert float(values["l"]) == 0.15
    assert float(values["ad"]) == float(values["as"]) == pytest.approx(0.29 * w, rel=1e-6)
    assert float(values["pd"]) == float(values["ps"]) == pytest.approx(2 * (w + 0.29), rel=1e-6)
    assert {k: float(values[k]) for k in ("sa", "sb", "sd")} == {"sa": 0.265, "sb": 0.265, "sd": 0.28}
    assert "m" not in values


def test_instance_multiplier_and_stress():
    _, values = fields(devices.instance("p1", "d", "g", "s", "b", "pfet_01v8_hvt", 1.0, 0.15, m=2,
                                        stress={"sa": 0.3, "sb": 0.31, "sd": 0.32}))
    assert values["m"] == "2"
    assert {k: values[k] for k in ("sa", "sb", "sd")} == {"sa": "0.3", "sb": "0.31", "sd": "0.32"}


def test_instance_with_parameter_size_refused():
    for w, l in (("wn", 0.15), (0.65, "ln")):
        with pytest.raises(kit.KitError, match="must be numbers"):
            devices.instance("n1", "d", "g", "s", "b", "nfet_01v8", w, l)


def test_instance_of_unknown_flavour_fails():
    with pytest.raises(kit.KitError, match="unknown device flavour 'nokit'"):
        devices.instance("n1", "d", "g", "s", "b", "nokit", 0.65, 0.15)


def test_device_path():
    assert devices.device_path("MIN1", "nfet_01v8") == f"m.xmin1.m{NFET}"
    assert devices.device_path("MIN1", "nfet_01v8", "dut") == f"m.xdut.xmin1.m{NFET}"


# bins from the kit

def test_bins_of_cell_sizes():
    assert devices.bin_for("nfet_01v8", 0.42, 0.15) == "nshort_model.48"
    assert devices.bin_for("nfet_01v8", 0.65, 0.15) == "nshort_model.40"
    assert devices.bin_for("pfet_01v8_hvt", 0.94, 0.15) == "phighvt_model.40"
    assert devices.bin_for("pfet_01v8_hvt", 1.0, 0.15) == "phighvt_model.32"


# W in um at L = 0.15, against nfet bins .48 [0.42, 0.55) and .40 [0.55, 1.0)
EDGE_CASES = [
    ("at the lower edge", 0.42, "nshort_model.48"),
    ("a hair below the lower edge", 0.42 * (1 - 1e-9), "nshort_model.48"),
    ("at a shared edge", 0.55, "nshort_model.40"),
    ("a hair below a shared edge", 0.55 * (1 - 1e-9), "nshort_model.40"),
    ("one digit below a shared edge", 0.549999, "nshort_model.48"),
    ("one digit above a shared edge", 0.550001, "nshort_model.40"),
]


@pytest.mark.parametrize("label, w, expected", EDGE_CASES, ids=[c[0] for c in EDGE_CASES])
def test_bin_edges(label, w, expected):
    assert devices.bin_for("nfet_01v8", w, 0.15) == expected


def test_size_outside_every_bin_fails():
    with pytest.raises(kit.KitError, match="W=0.419999 L=0.15 um lies in 0 model bins"):
        devices.bin_for("nfet_01v8", 0.419999, 0.15)


def test_bin_tolerance_is_relative_1e_9():
    b = devices.Bin("b", 0.15e-6, 0.18e-6, 0.42e-6, 0.55e-6)
    assert b.holds(0.42e-6 * (1 - 0.5e-9), 0.15e-6)
    assert not b.holds(0.42e-6 * (1 - 2e-9), 0.15e-6)
    assert not b.holds(0.55e-6 * (1 - 0.5e-9), 0.15e-6)
    assert b.holds(0.55e-6 * (1 - 2e-9), 0.15e-6)
    assert b.holds(0.5e-6, 0.15e-6 * (1 - 0.5e-9))
    assert not b.holds(0.5e-6, 0.15e-6 * (1 - 2e-9))
    assert not b.holds(0.5e-6, 0.18e-6 * (1 - 0.5e-9))
    assert b.holds(0.5e-6, 0.18e-6 * (1 - 2e-9))


def test_overlapping_bins_are_refused_in_either_order(monkeypatch):
    wide = devices.Bin("wide", 0.15e-6, 0.18e-6, 0.42e-6, 1.0e-6)
    narrow = devices.Bin("narrow", 0.15e-6, 0.18e-6, 0.42e-6, 0.55e-6)
    for order in ((wide, narrow), (narrow, wide)):
        monkeypatch.setattr(devices, "bins", lambda flavour, order=order: order)
        assert devices.bin_for("nfet_01v8", 0.7, 0.15) == "wide"
        with pytest.raises(kit.KitError, match="lies in 2 model bins"):
            devices.bin_for("nfet_01v8", 0.5, 0.15)


def test_same_bin():
    assert devices.same_bin("nfet_01v8", [(0.42, 0.15), (0.5, 0.15)]) == "nshort_model.48"
    assert devices.same_bin("pfet_01v8_hvt", [(0.64, 0.15), (0.94, 0.15)]) == "phighvt_model.40"
    assert devices.same_bin("pfet_01v8_hvt", [(1.0, 0.15), (2.0, 0.15)]) == "phighvt_model.32"


@pytest.mark.parametrize("flavour, sizes", [
    ("nfet_01v8", [(0.42, 0.15), (0.65, 0.15)]),
    ("nfet_01v8", [(0.65, 0.15), (0.42, 0.15)]),
    ("pfet_01v8_hvt", [(0.94, 0.15), (1.0, 0.15)]),
])
def test_cross_bin_set_is_refused(flavour, sizes):
    with pytest.raises(kit.KitError, match="span bins .*never interpolated across bins"):
        devices.same_bin(flavour, sizes)


def test_missing_model_file_fails(fake_kit):
    place(fake_kit, "libs.tech/combined/sky130.lib.spice", "* empty library\n")
    with pytest.raises(kit.KitError, match="kit file not found: .*continuous/models_fet.spice"):
        devices.bins("nfet_01v8")


def test_models_without_the_flavour_fail(fake_kit):
    place(fake_kit, "libs.tech/combined/sky130.lib.spice", "* empty library\n")
    place(fake_kit, "libs.tech/combined/continuous/models_fet.spice", "* no subcircuits\n")
    with pytest.raises(kit.KitError, match=f"no subckt {NFET}"):
        devices.bins("nfet_01v8")


# bins and m read back from ngspice

# (instance, flavour, W as given to instance())
PROBES = [
    ("a", "nfet_01v8", 0.42),
    ("b", "pfet_01v8_hvt", 0.94),
    ("c", "pfet_01v8_hvt", 1.0),
    ("d", "nfet_01v8", 0.55),
    ("e", "nfet_01v8", 0.55 * (1 - 1e-9)),
    ("f", "nfet_01v8", 0.549999),
    ("g", "nfet_01v8", 0.550001),
]


def probe_job(session):
    """Bins of the probe instances, and Id of one nfet at m = 1 and m = 2."""
    lines = ["* bin and multiplier probe", ".param wp=1.0",
             f".lib {kit.models_lib()} tt", "vg g 0 0.9", "vn dn 0 0.9", "vp dp 0 -0.9"]
    for name, flavour, w in PROBES:
        drain = "dn" if kit.flavour(flavour).polarity == "n" else "dp"
        lines.append(devices.instance(name, drain, "g", "0", "0", flavour, w, 0.15))
    # the same pfet with W as an expression, which ngspice bins on a closed range
    lines.append(f"Xq dp g 0 0 {kit.flavour('pfet_01v8_hvt').name} w={{wp}} l=0.15")
    lines += ["vm1 dm1 0 0.9", "vm2 dm2 0 0.9",
              devices.instance("m1", "dm1", "g", "0", "0", "nfet_01v8", 0.65, 0.15),
              devices.instance("m2", "dm2", "g", "0", "0", "nfet_01v8", 0.65, 0.15, m=2), ".end"]
    circuit = session.load("probe", "\n".join(lines) + "\n")
    chosen = {name: devices.read_bin(circuit, devices.device_path(name, flavour))
              for name, flavour, _ in PROBES}
    chosen["expr"] = devices.read_bin(circuit, devices.device_path("q", "pfet_01v8_hvt"))
    op = circuit.run("op", ["vm1#branch", "vm2#branch"])
    return chosen, -float(op["vm1#branch"][0]), -float(op["vm2#branch"][0])


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    (result,) = jobs.run([jobs.Job("probe", probe_job)], build=tmp_path_factory.mktemp("devices"),
                         workers=1)
    return result


@pytest.mark.slow
@pytest.mark.parametrize("name, flavour, w", PROBES, ids=[f"{p[1]}-{p[2]}" for p in PROBES])
def test_bin_matches_ngspice(probe, name, flavour, w):
    chosen, _, _ = probe
    assert devices.bin_for(flavour, w, 0.15) == chosen[name]


@pytest.mark.slow
def test_expression_size_bins_elsewhere_and_is_refused(probe):
    # why instance() takes numbers only: W = {wp} = 1.0 lands in the bin below the numeric W = 1.0
    chosen, _, _ = probe
    assert chosen["expr"] != chosen["c"]
    with pytest.raises(kit.KitError, match="must be numbers"):
        devices.instance("h", "d", "g", "0", "0", "pfet_01v8_hvt", "wp", 0.15)


@pytest.mark.slow
def test_multiplier_doubles_current(probe):
    _, single, double = probe
    assert single > 1e-5
    assert double / single == pytest.approx(2.0, rel=1e-6)


class _Shown:
    def __init__(self, value):
        self.value = value

    def show(self, device, parameters):
        return {"model": self.value}


def test_read_bin_refuses_a_cut_name():
    assert devices.read_bin(_Shown("xq:nshort_model.40"), "m.xq") == "nshort_model.40"
    with pytest.raises(kit.KitError, match="may be cut"):
        devices.read_bin(_Shown("xabcdefghijklmnop:nsh"), "m.xabcdefghijklmnop")
