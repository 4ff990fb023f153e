"""The committed tt library against the second review's cases 2 and 3."""

import itertools
import re
from pathlib import Path

import pytest

from flintcv import liberty, logic, netlist, nldm, project, spice

ROOT = Path(__file__).parents[1]
TT_LIB = ROOT / "lib" / "flint_cv__tt_025C_1v80.lib"
A21OI = "sky130_fd_sc_hd__a21oi_2"
EBUFN = "sky130_fd_sc_hd__ebufn_2"


# reading the committed library

def numbers(text):
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", text)]


def cell_body(cell):
    text = TT_LIB.read_text()
    body = liberty.block(text, rf'cell\s*\(\s*"{re.escape(cell)}"\s*\)')
    assert body is not None, f"{TT_LIB.name} has no cell {cell}"
    return body


def pin_body(cell, pin):
    body = liberty.block(cell_body(cell), rf'\bpin\s*\(\s*"{re.escape(pin)}"\s*\)')
    assert body is not None, f"{cell} has no pin {pin}"
    return body


def attribute(group, name):
    m = re.search(rf'^\s*{name}\s*:\s*"?([^";]*)"?\s*;', group, re.M)
    return m.group(1) if m else None


def timing_groups(cell, pin):
    """[{related_pin, when, timing_type, timing_sense, tables: {kind: (index_1, index_2, rows)}}]"""
    body, found, start = pin_body(cell, pin), [], 0
    while True:
        m = re.compile(r"\btiming\s*\(\s*\)\s*\{").search(body, start)
        if not m:
            return found
        group = liberty.block(body, r"\btiming\s*\(\s*\)", m.start())
        tables = {}
        for kind in nldm.TABLES:
            table = liberty.block(group, rf"\b{kind}\s*\([^)]*\)")
            if table is None:
                continue
            # a scalar table has no index
            index_1, index_2 = (numbers(m.group(1)) if m else None for m in (
                re.search(rf'{name}\s*\(\s*"([^"]*)"', table) for name in ("index_1", "index_2")))
            rows = [numbers(r) for r in re.findall(r'"([^"]*)"', table.split("values", 1)[1])]
            tables[kind] = (index_1, index_2, rows)
        found.append({key: attribute(group, key) for key in
                      ("related_pin", "when", "timing_type", "timing_sense")} | {"tables": tables})
        start = m.end()


def satisfies(when, values):
    return bool(logic.evaluate(when, values))


# one group per side state

@pytest.mark.parametrize("cell, output", [
    ("sky130_fd_sc_hd__nor3_1", "Y"), (A21OI, "Y"), ("sky130_fd_sc_hd__mux2i_1", "Y"),
    ("sky130_fd_sc_hd__xor2_1", "X"), (EBUFN, "Z")])
def test_every_group_has_its_own_exclusive_when(cell, output):
    groups = timing_groups(cell, output)
    assert groups
    inputs = sorted({g["related_pin"] for g in groups} | set(re.findall(
        r"\b[A-Z][A-Z0-9_]*\b", " ".join(g["when"] or "" for g in groups))))
    by_arc = {}
    for group in groups:
        assert group["when"], (cell, group)
        by_arc.setdefault((group["related_pin"], group["timing_type"]), []).append(group["when"])
    for (pin, _), whens in by_arc.items():
        others = [name for name in inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            values = dict(zip(others, bits))
            assert sum(satisfies(w, values) for w in whens) <= 1, (cell, pin, whens, values)


# a21oi_2 B1

def b1_groups():
    groups = [g for g in timing_groups(A21OI, "Y") if g["related_pin"] == "B1"]
    return {g["when"]: g for g in groups}


def test_a21oi_2_b1_has_three_exclusive_when_groups():
    groups = b1_groups()
    assert sorted(groups) == sorted(["!A1&!A2", "!A1&A2", "A1&!A2"])
    for a1, a2 in itertools.product((0, 1), repeat=2):
        held = [w for w in groups if satisfies(w, {"A1": a1, "A2": a2})]
        # A1 = A2 = 1 holds Y low whatever B1 does, so no group covers it
        assert len(held) == (0 if a1 and a2 else 1), (a1, a2, held)
    for group in groups.values():
        assert group["timing_sense"] == "negative_unate"
        assert sorted(group["tables"]) == sorted(nldm.TABLES)


@pytest.mark.slow
def test_a21oi_2_b1_groups_differ_as_their_direct_runs_do(tmp_path):
    groups = b1_groups()
    netlist.write(A21OI, build=tmp_path)
    session = spice.Session(tmp_path / "runs" / "b1")
    bench = nldm.Bench(session, A21OI, "tt_025C_1v80", "B1", "Y", tmp_path)

    # one point inside every group's index and on none of them
    slew = 0.1
    load = min(g["tables"]["cell_fall"][1][-1] for g in groups.values()) / 2.7
    for group in groups.values():
        index_1, index_2, _ = group["tables"]["cell_fall"]
        assert index_1[0] < slew < index_1[-1] and slew not in index_1
        assert index_2[0] < load < index_2[-1] and load not in index_2
        assert group["tables"]["cell_rise"][:2] == (index_1, index_2)

    direct, table = {}, {}
    for when, group in groups.items():
        state = {"A1": 0 if "!A1" in when else 1, "A2": 0 if "!A2" in when else 1}
        bench.use(state, "negative_unate")
        measured = bench.point(slew, load)
        for kind in ("cell_fall", "cell_rise"):
            index_1, index_2, rows = group["tables"][kind]
            direct[when, kind] = measured[kind]
            table[when, kind] = nldm.interpolate(index_1, index_2, rows, slew, load)

    for kind in ("cell_fall", "cell_rise"):
        for when in groups:
            assert nldm.gate_met(direct[when, kind], table[when, kind]), (when, kind, direct, table)
    # B1 falling with Y rising is about a quarter faster at A1A2 = 00 (second review, case 2);
    # the tables keep the order and the spread of the direct runs
    assert sorted(groups, key=lambda w: table[w, "cell_rise"]) == sorted(
        groups, key=lambda w: direct[w, "cell_rise"])
    for figures in (direct, table):
        rises = {w: figures[w, "cell_rise"] for w in groups}
        assert min(rises, key=rises.get) == "!A1&!A2"
        assert max(rises.values()) > 1.2 * rises["!A1&!A2"], figures


# ebufn_2: three-state output

def test_ebufn_2_carries_its_three_state_arcs_and_its_z_capacitance_in_a_comment():
    z = pin_body(EBUFN, "Z")
    assert attribute(z, "direction") == "output"
    assert attribute(z, "three_state") == "(TE_B)"
    # OpenSTA would add the pin's capacitance to the load of Z's own net
    assert not re.search(r"^\s*(rise_|fall_)?capacitance :", z.split("timing")[0], re.M)
    found = re.search(r"Z with its driver off holds ([0-9.]+) fF", cell_body(EBUFN))
    assert found and 1 < float(found.group(1)) < 20

    groups = timing_groups(EBUFN, "Z")
    kinds = {(g["related_pin"], g["timing_type"], g["when"]) for g in groups}
    assert {("TE_B", "three_state_enable", "!A"), ("TE_B", "three_state_disable", "A"),
            ("TE_B", "three_state_disable", "!A")} <= kinds
    # no single table of the enable group at A holds against both of its starts, so it is
    # left out under its own pending row and named in a comment of the cell
    assert ("TE_B", "three_state_enable", "A") not in kinds
    keys = {key for key, _ in project.read_pending(ROOT / "signoff" / "pending")}
    assert f"left-out:{EBUFN}/TE_B/Z/three_state_enable/A/tt_025C_1v80" in keys
    assert "three_state_enable of Z from TE_B when A is left out" in cell_body(EBUFN)
    # the enable to A = 1 drives Z up and the disable from Z = 1 lets it go: rise and fall apart
    for group in groups:
        if group["related_pin"] != "TE_B":
            continue
        rising = group["when"] == "A"
        if group["timing_type"] == "three_state_enable":
            assert group["timing_sense"] == "negative_unate"
            assert ("cell_rise" in group["tables"]) == rising
            assert ("cell_fall" in group["tables"]) != rising
        else:
            assert group["timing_sense"] == "positive_unate"
            # 0 to Z is cell_rise, 1 to Z is cell_fall
            assert ("cell_fall" in group["tables"]) == rising
            assert ("cell_rise" in group["tables"]) != rising
    assert re.search(r"500 ?k", cell_body(EBUFN)) and "10%" in cell_body(EBUFN)
