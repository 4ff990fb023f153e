"""Timed paths, sensitising vectors and re-timing at a vector, on the designs mapped at tt."""

from pathlib import Path

import pytest

from flintcv import mapping, netlist as cell_netlist, placement, vectors
from flintcv.vectors import VectorError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIBERTY = ROOT / "lib" / "flint_cv__tt_025C_1v80.lib"
SDC = ROOT / "flintcv" / "designs" / "chain.sdc"
UNSENSITISABLE = CASES / "vectors_unsensitisable.v"


@pytest.fixture(scope="module")
def cells():
    return mapping.library_cells(LIBERTY)


@pytest.fixture(scope="module")
def designs(tmp_path_factory):
    """alu4 and chain mapped, placed and listed: {name: {netlist, top, spef, sdc, paths}}."""
    build = tmp_path_factory.mktemp("build")
    found = {}
    for design in mapping.DESIGNS:
        record = mapping.map_design(design, LIBERTY, build)
        placed = placement.place(record.netlist, design.top, LIBERTY,
                                 build / "placement" / design.name)
        folder = build / "paths" / design.name
        paths = vectors.timed_paths(LIBERTY, record.netlist, design.top, placed["spef"],
                                    design.sdc, folder)
        found[design.name] = {"netlist": record.netlist, "top": design.top,
                              "spef": placed["spef"], "sdc": design.sdc, "paths": paths,
                              "folder": folder}
    return found


def timing_files(design):
    return (LIBERTY, design["netlist"], design["top"], design["spef"], design["sdc"])


# Plain evaluation with the Liberty functions, None for high impedance

def evaluate(netlist, cells, levels):
    values = {"1'b0": False, "1'b1": True, **{p: bool(v) for p, v in levels.items()}}
    pending = list(netlist.instances.values())
    while pending:
        left = []
        for instance in pending:
            cell = cells[instance.cell]
            if not all(instance.pins[p] in values for p in cell.inputs):
                left.append(instance)
                continue
            inputs = {p: values[instance.pins[p]] for p in cell.inputs}
            for pin, function in cell.outputs.items():
                off = pin in cell.three_state and cell.three_state[pin](inputs)
                values[instance.pins[pin]] = None if off else bool(function(inputs))
        assert len(left) < len(pending)
        pending = left
    for net, driver in netlist.nets.items():
        if driver[0] == "assign":
            values[net] = values[driver[1]]
    return values


EDGES = {(False, True): "rise", (None, True): "rise", (False, None): "rise",
         (True, False): "fall", (None, False): "fall", (True, None): "fall"}


def edge(before, after):
    return EDGES.get((before, after))


def fake_path(arrival, start="a", through="u1"):
    return vectors.make_path(((start, "rise", 0.5), (f"{through}/A", "rise", 0.5),
                              (f"{through}/Y", "fall", arrival), ("y", "fall", arrival)), arrival)


# Path lists

def test_path_lists_of_alu4_and_chain(designs):
    for name, design in designs.items():
        paths = design["paths"]
        rise = [p for p in paths if p.end_edge == "rise"]
        fall = [p for p in paths if p.end_edge == "fall"]
        assert (len(rise), len(fall)) == (vectors.PATH_COUNT, vectors.PATH_COUNT), name
        assert paths == rise + fall
        for edge_list in (rise, fall):
            arrivals = [p.arrival for p in edge_list]
            assert arrivals == sorted(arrivals, reverse=True), name
            assert arrivals[0] > arrivals[-1]
        for path in paths:
            assert path.pins[0][0] == path.startpoint and path.pins[-1][0] == path.endpoint
            assert path.pins[-1][2] == pytest.approx(path.arrival, abs=1e-6)


def test_read_netlist_reads_both_netlist_styles(designs):
    alu4 = vectors.read_netlist(designs["alu4"]["netlist"], "alu4")
    assert len(alu4.inputs) == 9 and "a[3]" in alu4.inputs and "sel" in alu4.inputs
    assert alu4.outputs == ["y[3]", "y[2]", "y[1]", "y[0]", "cout", "lt"]
    assert len(alu4.instances) == 40
    chain = vectors.read_netlist(designs["chain"]["netlist"], "chain")
    assert (len(chain.inputs), chain.outputs, len(chain.instances)) == (11, ["x", "ebufn_2_z"], 9)
    assert chain.instances["u_nor3_1"].pins == {"A": "n7", "B": "nor3_1_b", "C": "nor3_1_c",
                                                "Y": "x"}


def test_read_netlist_follows_an_assign(tmp_path):
    # the mapped alu4 has no assign, so a copy of the pair case gets one
    text = (CASES / "design_deck_pair.v").read_text()
    text = text.replace("  wire mid;\n", "  wire mid;\n  wire spare;\n  assign spare = mid;\n")
    path = tmp_path / "pair.v"
    path.write_text(text.replace(".A(mid)", ".A(spare)"))
    pair = vectors.read_netlist(path, "pair")
    assert pair.nets["spare"] == ("assign", "mid")
    assert pair.instances["u2"].pins["A"] == "spare"


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.v"
    path.write_text("module garbled (a, y);\n  input a;\n  output y;\n"
                    "  sky130_fd_sc_hd__inv_2 u1 (.A(a) .Y(y));\nendmodule\n")
    with pytest.raises(VectorError, match="expected"):
        vectors.read_netlist(path, "garbled")
    with pytest.raises(VectorError, match="no module other"):
        vectors.read_netlist(path, "other")


# Vectors

def test_vector_sensitises_a_chain_path(designs, cells):
    design = designs["chain"]
    path = next(p for p in design["paths"] if p.startpoint == "a" and p.endpoint == "x")
    netlist = vectors.read_netlist(design["netlist"], "chain")
    vector = vectors.sensitise(path, netlist, cells)
    assert set(vector) == set(netlist.inputs) - {"a"}

    launch = {"rise": (0, 1), "fall": (1, 0)}[path.start_edge]
    before = evaluate(netlist, cells, {**vector, "a": launch[0]})
    after = evaluate(netlist, cells, {**vector, "a": launch[1]})
    for stage in path.stages:
        instance = netlist.instances[stage.instance]
        net_in, net_out = instance.pins[stage.input], instance.pins[stage.output]
        assert edge(before[net_in], after[net_in]) == stage.input_edge
        assert edge(before[net_out], after[net_out]) == stage.output_edge
        for pin in cells[instance.cell].inputs:
            if pin != stage.input:
                assert before[instance.pins[pin]] == after[instance.pins[pin]]
    assert edge(before["x"], after["x"]) == path.end_edge

    timed = vectors.timed_at_vector(path, vector, *timing_files(design), design["folder"])
    assert [p[:2] for p in timed["pins"]] == [p[:2] for p in path.pins]
    assert len(timed["stage_delays"]) == len(path.stages)
    assert timed["arrival"] <= path.arrival + 1e-6


def test_unsensitisable_path_fails(tmp_path, cells):
    placed = placement.place(UNSENSITISABLE, "vectors_unsensitisable", LIBERTY, tmp_path / "place")
    paths = vectors.timed_paths(LIBERTY, UNSENSITISABLE, "vectors_unsensitisable",
                                placed["spef"], SDC, tmp_path)
    netlist = vectors.read_netlist(UNSENSITISABLE, "vectors_unsensitisable")
    to_y = [p for p in paths if p.endpoint == "y"]
    assert len(to_y) == 8
    for path in to_y:
        with pytest.raises(VectorError, match="has no sensitising vector") as error:
            vectors.sensitise(path, netlist, cells)
        assert path.label in str(error.value) and "\n" not in str(error.value)
    for path in (p for p in paths if p.endpoint == "z"):
        assert vectors.sensitise(path, netlist, cells) == {"a": 0}


def test_enable_and_disable_paths_through_ebufn_2(designs, cells):
    design = designs["chain"]
    netlist = vectors.read_netlist(design["netlist"], "chain")
    disable = [p for p in design["paths"] if p.startpoint == "ebufn_2_te_b"]
    assert [(p.start_edge, p.end_edge) for p in disable] == [("rise", "rise"), ("rise", "fall")]
    rise, fall = [vectors.make_path((("ebufn_2_te_b", "fall", 0.5), ("u_ebufn_2/TE_B", "fall", 0.5),
                                     ("u_ebufn_2/Z", z, 0.7), ("ebufn_2_z", z, 0.7)), 0.7)
                  for z in ("rise", "fall")]

    # Disable: Z leaves 0 on its rise and 1 on its fall. Enable: Z ends at its edge's level.
    for path, level in zip(disable + [fall], (False, True, False)):
        vector = vectors.sensitise(path, netlist, cells)
        assert evaluate(netlist, cells, {**vector, "ebufn_2_te_b": 0})["x"] is level
        timed = vectors.timed_at_vector(path, vector, *timing_files(design), design["folder"])
        assert [p[:2] for p in timed["pins"]] == [p[:2] for p in path.pins]
    # the library leaves out the enable group at A (doc/method.rst, section Three-state arcs),
    # so OpenSTA times no enable of Z to 1
    vector = vectors.sensitise(rise, netlist, cells)
    assert evaluate(netlist, cells, {**vector, "ebufn_2_te_b": 0})["x"] is True
    with pytest.raises(vectors.VectorError, match="OpenSTA finds 0 paths for ebufn_2_te_b fall "
                                                  "to ebufn_2_z rise"):
        vectors.timed_at_vector(rise, vector, *timing_files(design), design["folder"])


def test_retiming_picks_the_side_state_of_the_vector(designs, cells):
    design = designs["chain"]
    netlist = vectors.read_netlist(design["netlist"], "chain")
    path = next(p for p in design["paths"] if p.startpoint == "a" and p.end_edge == "fall")
    vector = vectors.sensitise(path, netlist, cells)
    mux = [s.instance for s in path.stages].index("u_mux2i_1")
    delays, arrivals = {}, {}
    for level in (0, 1):
        timed = vectors.timed_at_vector(path, {**vector, "mux2i_1_a1": level},
                                        *timing_files(design), design["folder"])
        delays[level], arrivals[level] = timed["stage_delays"][mux], timed["arrival"]
    assert delays[0] != delays[1]
    slower = max(delays, key=delays.get)
    assert arrivals[slower] > arrivals[1 - slower]
    assert max(arrivals.values()) <= path.arrival + 1e-6


def test_listed_arrival_bounds_the_arrival_at_each_vector(designs, cells):
    """Each listed path carries the arrival of its worst `when` arcs, so no vector may time it
    later; alu4's reconvergent paths that have no vector must say so."""
    for name, design in designs.items():
        netlist = vectors.Logic(vectors.read_netlist(design["netlist"], design["top"]), cells)
        sensitised = {"rise": 0, "fall": 0}
        for path in design["paths"]:
            try:
                vector = vectors.sensitise(path, netlist, cells)
            except VectorError as error:
                assert str(error).startswith(f"path {path.label} has no sensitising vector")
                continue
            timed = vectors.timed_at_vector(path, vector, *timing_files(design),
                                            design["folder"])
            assert timed["arrival"] <= path.arrival + 1e-6, path.label
            sensitised[path.end_edge] += 1
        assert min(sensitised.values()) > 0, name


def test_vector_missing_an_input_fails(designs, cells):
    design = designs["chain"]
    path = design["paths"][1]
    vector = vectors.sensitise(path, vectors.read_netlist(design["netlist"], "chain"), cells)
    vector.pop(sorted(vector)[0])
    with pytest.raises(VectorError, match="exactly the other inputs"):
        vectors.timed_at_vector(path, vector, *timing_files(design), design["folder"])


def test_vector_that_blocks_the_path_fails_in_opensta(designs, cells):
    design = designs["chain"]
    path = next(p for p in design["paths"] if p.startpoint == "a")
    vector = vectors.sensitise(path, vectors.read_netlist(design["netlist"], "chain"), cells)
    with pytest.raises(VectorError, match="finds 0 paths"):
        vectors.timed_at_vector(path, {**vector, "nand2_1_b": 0}, *timing_files(design),
                                design["folder"])


def test_input_limit(tmp_path, cells):
    for count, fails in ((vectors.MAX_INPUTS, False), (vectors.MAX_INPUTS + 1, True)):
        names = [f"i{k}" for k in range(count)]
        path = tmp_path / f"wide{count}.v"
        path.write_text(f"module wide ({', '.join(names)}, y);\n  input {', '.join(names)};\n"
                        "  output y;\n  sky130_fd_sc_hd__inv_2 u1 (.A(i0), .Y(y));\nendmodule\n")
        netlist = vectors.read_netlist(path, "wide")
        route = vectors.make_path((("i0", "rise", 0.5), ("u1/A", "rise", 0.5),
                                   ("u1/Y", "fall", 0.6), ("y", "fall", 0.6)), 0.6)
        if fails:
            with pytest.raises(VectorError, match="more than the 12"):
                vectors.sensitise(route, netlist, cells)
        else:
            assert vectors.sensitise(route, netlist, cells) == dict.fromkeys(names[1:], 0)


# Worst pick and order

def test_worst_pick_in_both_orders():
    early, late = fake_path(1.0), fake_path(2.0, start="b")
    assert vectors.worst_path([early, late]) is late
    assert vectors.worst_path([late, early]) is late
    with pytest.raises(VectorError):
        vectors.worst_path([])


def test_order_check_in_both_orders():
    early, late = fake_path(1.0), fake_path(2.0)
    vectors.check_order([late, early])
    with pytest.raises(VectorError, match="comes after"):
        vectors.check_order([early, late])
    step = vectors.ORDER_TOLERANCE_NS
    vectors.check_order([fake_path(1.0), fake_path(1.0 + step / 2)])
    with pytest.raises(VectorError, match="comes after"):
        vectors.check_order([fake_path(1.0), fake_path(1.0 + step * 2)])


def test_worst_distinct_in_both_orders():
    worse, better, other = fake_path(2.0), fake_path(1.5), fake_path(1.8, through="u2")
    for paths in ([worse, better, other], [better, other, worse]):
        assert vectors.worst_distinct(paths, 2) == [worse, other]
        assert vectors.worst_distinct(paths, 1) == [worse]
    assert vectors.worst_distinct([worse, better], 2, fetched=3) == [worse]
    with pytest.raises(VectorError, match="hold only 1 distinct"):
        vectors.worst_distinct([worse, better], 2, fetched=2)


# OpenSTA's output

GOOD = """path rise 1 1.2
pin a rise 0.5
pin u1/A rise 0.5
pin u1/Y fall 1.2
pin y fall 1.2
end rise 1 4
paths rise 1
"""


def test_parse_refuses_garbled_output():
    with pytest.raises(VectorError, match="in the rise list"):
        vectors.parse_timed_paths(GOOD, edges=("rise",))
    text = GOOD.replace("pin y fall", "pin y rise")
    assert len(vectors.parse_timed_paths(text.replace("u1/Y fall", "u1/Y rise"),
                                         edges=("rise",))["rise"]) == 1
    with pytest.raises(VectorError, match="changes the edge"):
        vectors.parse_timed_paths(text, edges=("rise",))
    good = GOOD.replace("fall", "rise")
    with pytest.raises(VectorError, match="unparsed OpenSTA line: pin u1/A rose 0.5"):
        vectors.parse_timed_paths(good.replace("u1/A rise", "u1/A rose"), edges=("rise",))
    with pytest.raises(VectorError, match="unparsed OpenSTA line: pin u1/Y rise 1.2x"):
        vectors.parse_timed_paths(good.replace("1.2\npin y", "1.2x\npin y"), edges=("rise",))
    with pytest.raises(VectorError, match="counted 2 paths"):
        vectors.parse_timed_paths(good.replace("paths rise 1", "paths rise 2"), edges=("rise",))
    with pytest.raises(VectorError, match="no count"):
        vectors.parse_timed_paths(good.replace("paths rise 1\n", ""), edges=("rise",))
    with pytest.raises(VectorError, match="OpenSTA: Warning: "):
        vectors.parse_timed_paths("Warning: something\n" + good, edges=("rise",))


def test_missing_sta_fails(designs, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VectorError, match="sta not found on PATH"):
        vectors.timed_paths(*timing_files(designs["chain"]), tmp_path)


def test_missing_spef_fails(designs, tmp_path):
    design = designs["chain"]
    with pytest.raises(VectorError, match="spef not found"):
        vectors.timed_paths(LIBERTY, design["netlist"], "chain", tmp_path / "none.spef",
                            design["sdc"], tmp_path)


# write_path_spice

@pytest.fixture(scope="module")
def cell_netlists(designs, tmp_path_factory):
    build = tmp_path_factory.mktemp("cells")
    for name in mapping.library_cells(LIBERTY):
        cell_netlist.write(name, build)
    return build


def test_write_path_spice_sides_against_the_vector(designs, cells, cell_netlists, tmp_path):
    design = designs["chain"]
    netlist = vectors.read_netlist(design["netlist"], "chain")
    found = {}
    plain = [p for p in design["paths"] if p.startpoint != "ebufn_2_te_b"]
    for path in plain[:3]:
        vector = vectors.sensitise(path, netlist, cells)
        ours = vectors.stage_sides(path, vector, netlist, cells)
        theirs = vectors.path_spice_sides(path, *timing_files(design), tmp_path, cells,
                                          build=cell_netlists)
        assert len(theirs) == len(path.stages)
        found[path.label] = [s.instance for s, o, t in zip(path.stages, ours, theirs) if o != t]

    # write_path_spice holds an XOR's other input at 0 on its inverting arc too
    assert sorted(map(tuple, found.values())) == [(), ("u_xor2_1",), ("u_xor2_1",)]


def test_subcircuit_file_calls_only_what_it_defines(cell_netlists, tmp_path):
    target = vectors.path_spice_subckts(["sky130_fd_sc_hd__nand2_1"], tmp_path / "cells.spice",
                                        build=cell_netlists)
    vectors.check_subckts(target)
    text = target.read_text()
    assert text.count("sky130_fd_sc_hd__nand2_1__XM") == 12
    target.write_text(text.replace(".subckt sky130_fd_sc_hd__nand2_1__XMP0", "* removed"))
    with pytest.raises(VectorError, match="calls sky130_fd_sc_hd__nand2_1__XMP0"):
        vectors.check_subckts(target)
    with pytest.raises(VectorError, match="cell netlist not found"):
        vectors.path_spice_subckts(["sky130_fd_sc_hd__nokit_1"], tmp_path / "none.spice",
                                   build=cell_netlists)


DECK = """.subckt stage2 u1/A u1/Y y
* Gate u1 A -> Y
xu1 u1/A u1/B u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y sky130_fd_sc_hd__nand2_1
v1 u1/B 0 1.800
v2 u1/VGND 0 0.000
v3 u1/VNB 0 0.000
v4 u1/VPB 0 1.800
v5 u1/VPWR 0 1.800
.ends
"""


def test_parse_path_spice(cells):
    instances = {"u1": vectors.Instance("u1", "sky130_fd_sc_hd__nand2_1",
                                        {"A": "a", "B": "b", "Y": "y"})}
    assert vectors.parse_path_spice(DECK, cells, instances) == [("u1", "A", "Y", {"B": 1})]
    assert vectors.parse_path_spice(DECK.replace("u1/B 0 1.800", "u1/B 0 0.000"), cells,
                                    instances)[0][3] == {"B": 0}
    with pytest.raises(VectorError, match="leaves u1/B without a source"):
        vectors.parse_path_spice(DECK.replace("v1 u1/B 0 1.800\n", ""), cells, instances)
    with pytest.raises(VectorError, match="no VPWR source"):
        vectors.parse_path_spice(DECK.replace("v5 u1/VPWR 0 1.800\n", ""), cells, instances)


def test_write_path_spice_on_a_three_state_path_fails(designs, cells, cell_netlists, tmp_path):
    design = designs["chain"]
    enable = next(p for p in design["paths"] if p.startpoint == "ebufn_2_te_b")
    with pytest.raises(VectorError, match="sta was killed by signal 11"):
        vectors.path_spice_sides(enable, *timing_files(design), tmp_path, cells,
                                 build=cell_netlists)
