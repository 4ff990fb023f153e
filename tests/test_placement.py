"""Placement with OpenROAD, SPEF and SDF read back by OpenSTA, on a chain of eight cells."""

import re
import subprocess
from pathlib import Path

import pytest

from flintcv import kit, placement
from flintcv.placement import PlacementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIBERTY = ROOT / "lib" / "flint_cv__tt_025C_1v80.lib"
CHAIN = CASES / "placement_chain.v"
THREE_STATE = CASES / "placement_three_state.v"
SDC = CASES / "placement_chain.sdc"
TOP = "placement_chain"


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    return placement.place(CHAIN, TOP, LIBERTY, tmp_path_factory.mktemp("chain"))


@pytest.fixture(scope="module")
def readback(placed, tmp_path_factory):
    return placement.sdf_readback(LIBERTY, CHAIN, TOP, placed["spef"], SDC,
                                  tmp_path_factory.mktemp("readback"))


# Hand parsers of the tech LEF, the SPEF, the SDF and the Liberty

def lef_layers():
    layers = {}
    text = kit.tech_lef().read_text()
    for found in re.finditer(r"^LAYER (\S+)\n(.*?)^END \1", text, re.M | re.S):
        name, body = found.groups()

        def number(pattern):
            value = re.search(pattern, body, re.M)
            return float(value.group(1)) if value else None

        layers[name] = {"type": re.search(r"TYPE (\w+)", body).group(1),
                        "width": number(r"^\s*WIDTH ([0-9.]+) ;"),
                        "rpersq": number(r"RESISTANCE RPERSQ ([0-9.Ee+-]+)"),
                        "cpersq": number(r"CAPACITANCE CPERSQDIST ([0-9.Ee+-]+)"),
                        "edge": number(r"EDGECAPACITANCE ([0-9.Ee+-]+)"),
                        "cut": number(r"^\s*RESISTANCE ([0-9.]+) ;")}
    return layers


def wire_rc(layers):
    """Ohm/um and fF/um of each routing layer, worked from the LEF figures."""
    return {name: (layer["rpersq"] / layer["width"],
                   (layer["width"] * layer["cpersq"] + 2 * layer["edge"]) * 1e3)
            for name, layer in layers.items() if layer["type"] == "ROUTING"}


def spef_nets(text):
    nets = {}
    for found in re.finditer(r"^\*D_NET (\S+) (\S+)\n(.*?)^\*END", text, re.M | re.S):
        name, _, body = found.groups()
        caps, resistors, section = {}, [], None
        for line in body.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].startswith("*"):
                section = words[0]
            elif section == "*CAP":
                caps[words[1]] = float(words[2])
            elif section == "*RES":
                resistors.append((words[1], words[2], float(words[3])))
        nets[name] = (caps, resistors)
    return nets


def sdf_iopath(text, instance):
    block = re.search(r"\(INSTANCE " + instance + r"\)(.*?)\(CELL", text, re.S).group(1)
    found = re.search(r"\(IOPATH A Y \(([0-9.]+)::([0-9.]+)\) \(([0-9.]+)::([0-9.]+)\)\)", block)
    rise_min, rise_max, fall_min, fall_max = map(float, found.groups())
    assert (rise_min, fall_min) == (rise_max, fall_max)
    return rise_max, fall_max


def braced(text, start):
    """The text between the brace at or after `start` and the brace that closes it."""
    opening = text.index("{", start)
    depth = 0
    for i in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return text[opening + 1:i]
    raise AssertionError("unbalanced braces")


def numbers(text):
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", text)]


def liberty_table(cell, pin, related, table):
    text = LIBERTY.read_text()
    body = braced(text, text.index(f'cell ("{cell}")'))
    body = braced(body, body.index(f'pin ("{pin}")'))
    for found in re.finditer(r"timing \(\) \{", body):
        timing = braced(body, found.start())
        if f'related_pin : "{related}";' in timing:
            group = braced(timing, re.search(table + r" \(", timing).start())
            index_1 = numbers(re.search(r'index_1 \("([^"]*)"\)', group).group(1))
            index_2 = numbers(re.search(r'index_2 \("([^"]*)"\)', group).group(1))
            rows = [numbers(row) for row in re.findall(r'"([^"]*)"', group.split("values", 1)[1])]
            return index_1, index_2, rows
    raise AssertionError(f"no {table} of {cell} {related} -> {pin}")


def bilinear(index_1, index_2, rows, x, y):
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# Placement

def test_place_writes_def_and_spef(placed):
    definition = placed["def"].read_text()
    components = re.findall(r"^\s+- (u\d) (\S+) \+ PLACED", definition, re.M)
    assert sorted(name for name, _ in components) == [f"u{i}" for i in range(1, 9)]
    assert 0.30 <= placed["utilization"] <= 0.40

    # utilization by hand: LEF SIZE of each placed cell over the rows' sites of 0.46 x 2.72 um
    lef = kit.lef().read_text()
    cell_area = 0.0
    for _, master in components:
        size = re.search(rf"^MACRO {master}\n.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", lef,
                         re.M | re.S)
        cell_area += float(size.group(1)) * float(size.group(2))
    rows = re.findall(r"^ROW \S+ unithd \d+ \d+ \S+ DO (\d+) BY 1 ", definition, re.M)
    core_area = sum(int(sites) for sites in rows) * 0.46 * 2.72
    assert placed["utilization"] == pytest.approx(cell_area / core_area, abs=1e-4)

    nets = spef_nets(placed["spef"].read_text())
    assert set(nets) == {"a", "b", "c", "d", "s", "y1", "y2", "y3", "y4", "n1", "n2", "n3", "n5"}


def test_tracks_follow_the_lef_pitches(placed):
    definition = placed["def"].read_text()
    assert "UNITS DISTANCE MICRONS 1000 ;" in definition
    tracks = re.findall(r"^TRACKS ([XY]) (\d+) DO \d+ STEP (\d+) LAYER (\S+) ;", definition, re.M)
    steps = {(layer, axis): int(step) for axis, _, step, layer in tracks}
    # li1 has PITCH 0.46 0.34 (x, y), met1 0.34, met2 0.46, met3 0.68, in DEF units of 1 nm
    assert steps[("li1", "X")] == 460 and steps[("li1", "Y")] == 340
    assert steps[("met1", "Y")] == 340 and steps[("met2", "X")] == 460
    assert steps[("met3", "Y")] == 680


def test_layer_rc_comes_from_the_tech_lef(placed):
    log = placed["log"].read_text()
    layers = lef_layers()
    for name, (ohm_per_um, ff_per_um) in wire_rc(layers).items():
        found = re.search(rf"^layer_rc {name} (\S+) ohm/um (\S+) fF/um$", log, re.M)
        assert float(found.group(1)) == pytest.approx(ohm_per_um, rel=1e-5)
        assert float(found.group(2)) == pytest.approx(ff_per_um, rel=1e-5)
    # met1 by hand: 0.125 / 0.14 ohm/um and 0.14 * 25.7784e-6 + 2 * 40.567e-6 pF/um
    assert wire_rc(layers)["met1"] == pytest.approx((0.892857, 0.0847430), rel=1e-5)
    for name, layer in layers.items():
        if layer["type"] == "CUT" and layer["cut"]:
            found = re.search(rf"^via_rc {name} (\S+) ohm$", log, re.M)
            assert float(found.group(1)) == pytest.approx(layer["cut"])


def test_spef_wire_segments_match_the_lef_rc(placed):
    # A route node whose only wire resistor (vias aside) joins two route nodes holds half
    # that wire's capacitance, so its cap must be c * (R / r) / 2 for one routing layer.
    layers = lef_layers()
    rc = wire_rc(layers)
    vias = [layer["cut"] for layer in layers.values() if layer["type"] == "CUT" and layer["cut"]]
    text = placed["spef"].read_text()
    assert "*R_UNIT 1 KOHM" in text and "*C_UNIT 1 PF" in text
    checked = 0
    for net, (caps, resistors) in spef_nets(text).items():
        route = re.compile(re.escape(net) + r":\d+")
        for node, cap_pf in caps.items():
            if not route.fullmatch(node):
                continue
            touching = [r for r in resistors if node in r[:2]]
            wires = [r for r in touching
                     if not any(r[2] * 1e3 == pytest.approx(via) for via in vias)]
            if len(wires) != 1 or not all(route.fullmatch(n) for n in wires[0][:2]):
                continue
            ohms = wires[0][2] * 1e3
            expected = [ff * 1e-3 * (ohms / ohm) / 2 for ohm, ff in rc.values()]
            assert any(cap_pf == pytest.approx(e, rel=1e-3) for e in expected), (net, node)
            checked += 1
    assert checked >= 5


def test_place_missing_netlist_fails(tmp_path):
    with pytest.raises(PlacementError, match="netlist not found"):
        placement.place(tmp_path / "none.v", TOP, LIBERTY, tmp_path / "run")


def test_place_unknown_top_fails(tmp_path):
    with pytest.raises(PlacementError, match="openroad exited with 1"):
        placement.place(CHAIN, "nokit_top", LIBERTY, tmp_path / "run")


def test_place_warning_fails(placed):
    outputs = {key: placed[key] for key in ("def", "spef")}
    allowed = ("[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is "
               "obsolete in version 5.6 or later.\nutilization 0.3500 cell_area 1 core_area 2\n")
    assert placement.check_place_log(allowed, 0, outputs) == {"utilization": 0.35}
    planted = allowed + "[WARNING GPL-0302] Use a higher -density or re-floorplan.\n"
    with pytest.raises(PlacementError, match="GPL-0302"):
        placement.check_place_log(planted, 0, outputs)
    other = "[WARNING ODB-0220] WARNING (LEFPARS-2007): NAMESCASESENSITIVE is obsolete\n"
    with pytest.raises(PlacementError, match="LEFPARS-2007"):
        placement.check_place_log(allowed + other, 0, outputs)


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PlacementError, match="openroad not found"):
        placement.place(CHAIN, TOP, LIBERTY, tmp_path / "run")


# SDF read-back

def test_readback_within_one_ps(readback):
    endpoints = [endpoint for endpoint, _, _ in readback["arrivals_spef"]]
    assert sorted(endpoints) == ["y1", "y2", "y3", "y4"]
    assert [a[:2] for a in readback["arrivals_sdf"]] == [a[:2] for a in readback["arrivals_spef"]]
    assert readback["worst_difference_ps"] < placement.READBACK_PS
    assert readback["worst_arrival_ns"] == max(a[2] for a in readback["arrivals_spef"])
    assert readback["warnings"] == []
    assert readback["sdf"].is_file()


def test_iopath_matches_liberty_by_hand(placed, readback, tmp_path):
    # u1 (inv_2, A rise to Y fall) is looked up by hand at the input slew and load that
    # OpenSTA's report_dcalc printed. With SPEF the dmp_ceff_elmore calculator reduces the
    # net to a pi model and reads the table at its effective capacitance (Ceff), not at
    # C1 + C2, so Ceff is the capacitance used here.
    script = tmp_path / "dcalc.tcl"
    script.write_text(f"read_liberty {LIBERTY}\nread_verilog {CHAIN}\nlink_design {TOP}\n"
                      f"read_spef {placed['spef']}\nread_sdc {SDC}\n"
                      "report_dcalc -from u1/A -to u1/Y -digits 6\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, check=True)
    section = done.stdout.split("A ^ -> Y v", 1)[1].split("Delay =", 1)[0]
    pi = re.search(r"C2=([0-9.]+) Rpi=([0-9.]+) C1=([0-9.]+), Ceff=([0-9.]+)", section)
    slew = float(re.search(r"input_net_transition = ([0-9.]+)", section).group(1))
    load = float(re.search(r"total_output_net_capacitance = ([0-9.]+)", section).group(1))
    c2, _, c1, ceff = map(float, pi.groups())
    assert load == ceff and ceff <= c1 + c2

    index_1, index_2, rows = liberty_table("sky130_fd_sc_hd__inv_2", "Y", "A", "cell_fall")
    by_hand = bilinear(index_1, index_2, rows, slew, load)
    rise, fall = sdf_iopath(readback["sdf"].read_text(), "u1")
    print(f"slew {slew} ns, Ceff {load} pF (C1 + C2 {c1 + c2:.6f}), "
          f"by hand {by_hand:.6f} ns, SDF fall {fall} ns, rise {rise} ns")
    assert fall == pytest.approx(by_hand, rel=0.005)
    assert rise != pytest.approx(by_hand, rel=0.05)


def test_edited_sdf_just_over_one_ps_fails(placed, tmp_path):
    sdf = tmp_path / "chain.sdf"
    arrivals_spef = placement.spef_arrivals(LIBERTY, CHAIN, TOP, placed["spef"], SDC, sdf,
                                            tmp_path / "spef.log")
    text = sdf.read_text()

    # u6 drives y1 alone, so a delay added to both of its edges adds to y1's arrival.
    def shifted(delta):
        block = re.search(r"\(INSTANCE u6\).*?\(IOPATH A Y [^\n]*\)", text, re.S)
        edited = re.sub(r"[0-9]+\.[0-9]{6}", lambda m: f"{float(m.group()) + delta:.6f}",
                        block.group())
        path = tmp_path / f"shifted_{delta}.sdf"
        path.write_text(text[:block.start()] + edited + text[block.end():])
        arrivals, _ = placement.sdf_arrivals(LIBERTY, CHAIN, TOP, SDC, path, tmp_path / "sdf.log")
        return placement.compare_arrivals(arrivals_spef, arrivals)

    worst, _ = shifted(0.0009)
    assert worst == pytest.approx(0.9, abs=0.01)
    with pytest.raises(PlacementError, match=r"y1: arrival from the SDF differs by 1\.(09|10)"):
        shifted(0.0011)


def test_compare_picks_the_worst_in_both_orders():
    spef = [("y2", "rise", 2.0), ("y1", "fall", 1.0)]
    sdf = [("y2", "rise", 2.0008), ("y1", "fall", 1.0002)]
    for order in (1, -1):
        worst, arrival = placement.compare_arrivals(spef[::order], sdf[::order])
        assert worst == pytest.approx(0.8) and arrival == 2.0
    sdf = [("y2", "rise", 2.0002), ("y1", "fall", 1.0008)]
    for order in (1, -1):
        worst, arrival = placement.compare_arrivals(spef[::order], sdf[::order])
        assert worst == pytest.approx(0.8) and arrival == 2.0


def test_compare_refuses_other_endpoints_or_edges():
    spef = [("y2", "rise", 2.0), ("y1", "fall", 1.0)]
    with pytest.raises(PlacementError, match="differ in endpoints: y1, y3"):
        placement.compare_arrivals(spef, [("y2", "rise", 2.0), ("y3", "fall", 1.0)])
    with pytest.raises(PlacementError, match="y1: worst edge fall from the SPEF, rise"):
        placement.compare_arrivals(spef, [("y2", "rise", 2.0), ("y1", "rise", 1.0)])


def test_garbled_spef_fails(placed, tmp_path):
    spef = tmp_path / "garbled.spef"
    text = placed["spef"].read_text()
    spef.write_text(text[:len(text) // 2])
    with pytest.raises(PlacementError, match="syntax error"):
        placement.sdf_readback(LIBERTY, CHAIN, TOP, spef, SDC, tmp_path)


def test_garbled_sdf_fails(readback, tmp_path):
    sdf = tmp_path / "garbled.sdf"
    text = readback["sdf"].read_text()
    sdf.write_text(text[:len(text) // 2])
    with pytest.raises(PlacementError, match="syntax error"):
        placement.sdf_arrivals(LIBERTY, CHAIN, TOP, SDC, sdf, tmp_path / "sdf.log")


def test_sdf_naming_a_missing_instance_fails(readback, tmp_path):
    sdf = tmp_path / "renamed.sdf"
    sdf.write_text(readback["sdf"].read_text().replace("(INSTANCE u3)", "(INSTANCE u99)"))
    with pytest.raises(PlacementError, match=r"Warning \d+: .*instance u99 not found"):
        placement.sdf_arrivals(LIBERTY, CHAIN, TOP, SDC, sdf, tmp_path / "sdf.log")


def test_netlist_warning_fails(placed, tmp_path):
    netlist = tmp_path / "extra_pin.v"
    netlist.write_text(CHAIN.read_text().replace("u8 (.A(n3)", "u8 (.Q(n3), .A(n3)"))
    with pytest.raises(PlacementError, match=r"spef session: Warning \d+: .*port Q not found"):
        placement.sdf_readback(LIBERTY, netlist, TOP, placed["spef"], SDC, tmp_path)


def test_unconstrained_design_fails(placed, tmp_path):
    sdc = tmp_path / "empty.sdc"
    sdc.write_text("")
    with pytest.raises(PlacementError, match="no constrained path"):
        placement.sdf_readback(LIBERTY, CHAIN, TOP, placed["spef"], sdc, tmp_path)


def test_unparsed_line_fails():
    with pytest.raises(PlacementError, match="unparsed OpenSTA line .*: arrival y1 0.5"):
        placement.parse_paths("arrival y1 0.5\npaths 1\n", "spef")
    with pytest.raises(PlacementError, match="unparsed OpenSTA line .*: arrival y1 rise 0,5"):
        placement.parse_paths("arrival y1 rise 0,5\npaths 1\n", "spef")
    with pytest.raises(PlacementError, match="unparsed OpenSTA line .*: unannotated 0"):
        placement.parse_paths("unannotated 0\npaths 0\n", "spef")


@pytest.fixture(scope="module")
def three_state_placed(tmp_path_factory):
    return placement.place(THREE_STATE, "placement_three_state", LIBERTY,
                           tmp_path_factory.mktemp("three_state"))


def test_three_state_disable_arcs_fail_readback(three_state_placed, tmp_path):
    # OpenSTA writes one IOPATH TE_B Z per condition that has an enable arc, with the enable
    # edges only, so the disable arcs of ebufn_2 come back unannotated: both at !A, and the one
    # at A, whose enable group the library leaves out.
    top = "placement_three_state"
    with pytest.raises(PlacementError, match=r"3 timing arcs unannotated .*u8/TE_B -> u8/Z"):
        placement.sdf_readback(LIBERTY, THREE_STATE, top, three_state_placed["spef"], SDC,
                               tmp_path)


def test_three_state_arcs_named_leave_only_their_endpoint_out(three_state_placed, tmp_path):
    top = "placement_three_state"
    named = {"arcs": {"u8/TE_B -> u8/Z"}, "endpoints": {"z"}}
    found = placement.sdf_readback(LIBERTY, THREE_STATE, top, three_state_placed["spef"], SDC,
                                   tmp_path, named)
    assert found["left_out"] == ["z"]
    assert [placement._arc_pins(a) for a in found["unannotated"]] == ["u8/TE_B -> u8/Z"] * 3
    assert found["worst_difference_ps"] <= placement.READBACK_PS
    others = {e for e, _, _ in found["arrivals_spef"]} - {"z"}
    assert others and others == {e for e, _, _ in found["arrivals_sdf"]} - {"z"}
    # the arc of another instance, or no endpoint named, still fails
    with pytest.raises(PlacementError, match="unannotated"):
        placement.sdf_readback(LIBERTY, THREE_STATE, top, three_state_placed["spef"], SDC,
                               tmp_path, {"arcs": {"u7/TE_B -> u7/Z"}, "endpoints": {"z"}})
    with pytest.raises(PlacementError, match="z: worst edge|z: arrival"):
        placement.sdf_readback(LIBERTY, THREE_STATE, top, three_state_placed["spef"], SDC,
                               tmp_path, {"arcs": named["arcs"], "endpoints": set()})


def test_missing_sta_fails(placed, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PlacementError, match="sta not found"):
        placement.sdf_readback(LIBERTY, CHAIN, TOP, placed["spef"], SDC, tmp_path)
