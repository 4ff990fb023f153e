import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import place
from flintcv import devices, kit, netlist

CASES = Path(__file__).parent / "cases"
NETGEN = Path(__file__).parent / "netgen"
INV = "sky130_fd_sc_hd__inv_2"
NOR = "sky130_fd_sc_hd__nor3_1"


# reading the kit CDL

def test_read_inv_2():
    cell = netlist.read_cell(INV)
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert (cell.inputs, cell.outputs) == (["A"], ["Y"])
    n, p = cell.devices
    assert (n.name, n.drain, n.gate, n.source, n.body) == ("MIN1", "Y", "A", "VGND", "VNB")
    assert (n.flavour, n.w, n.l, n.m) == ("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 2)
    assert (p.flavour, p.w, p.l, p.m) == ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 2)
    assert n.stress == {"sa": 0.265, "sb": 0.265, "sd": 0.28}


def test_written_lines_come_from_the_formatter(tmp_path):
    path = netlist.write(NOR, build=tmp_path)
    assert path == tmp_path / "netlist" / f"{NOR}.spice"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f".subckt {NOR} A B C VGND VNB VPB VPWR Y"
    assert lines[-1] == f".ends {NOR}"
    cell = netlist.read_cell(NOR)
    assert lines[2:-1] == [d.line() for d in cell.devices]
    assert lines[2] == devices.instance("MP0", "VPWR", "A", "sndPA", "VPB", "pfet_01v8_hvt", 1.0, 0.15)
    assert netlist.load_cell(NOR, build=tmp_path).devices == cell.devices


def test_load_cell_refuses_missing_or_edited_netlist(tmp_path):
    with pytest.raises(netlist.NetlistError, match="netlist not written yet"):
        netlist.load_cell(INV, build=tmp_path)
    path = netlist.write(INV, build=tmp_path)
    path.write_text(path.read_text().replace("w=0.65", "w=0.7"))
    with pytest.raises(netlist.NetlistError, match="differs from what the kit CDL gives now"):
        netlist.load_cell(INV, build=tmp_path)


# garbled and missing inputs

GARBLED = [
    ("netlist_garbled.cdl", "garbled_model", r"line 5: a transistor needs four nets and a model"),
    ("netlist_garbled.cdl", "garbled_width", r"line 11: 'wide' is not a number"),
    ("netlist_garbled.cdl", "garbled_parameter", r"line 17: unknown parameter 'stretch'"),
    ("netlist_garbled.cdl", "garbled_flavour", r"line 23: unknown device flavour 'nokit'"),
    ("netlist_garbled.cdl", "garbled_ends", r"line 32: subcircuit garbled_ends has no \.ENDS"),
    ("netlist_garbled.cdl", "garbled_pininfo", r"garbled_pininfo port VPWR has no PININFO direction"),
    ("netlist_garbled.cdl", "garbled_nokit", r"no subcircuit garbled_nokit"),
    ("netlist_garbled_comment.cdl", "garbled_comment", r"line 7: continuation with nothing to continue"),
    ("netlist_garbled_start.cdl", "garbled_start", r"line 1: continuation with nothing to continue"),
]


@pytest.mark.parametrize("case, cell, message", GARBLED, ids=[g[1] for g in GARBLED])
def test_garbled_cdl_fails_and_writes_nothing(tmp_path, case, cell, message):
    out = tmp_path / "build"
    out.mkdir()
    with pytest.raises(netlist.NetlistError, match=message) as error:
        netlist.write(cell, build=out, cdl_path=CASES / case)
    assert str(CASES / case) in str(error.value)
    assert list(out.rglob("*")) == []


def test_missing_cdl_fails_and_writes_nothing(tmp_path, fake_kit):
    out = tmp_path / "build"
    out.mkdir()
    with pytest.raises(kit.KitError, match="kit file not found: .*cdl/sky130_fd_sc_hd.cdl"):
        netlist.write(INV, build=out)
    with pytest.raises(kit.KitError, match="kit file not found: .*nokit.cdl"):
        netlist.write(INV, build=out, cdl_path=tmp_path / "nokit.cdl")
    assert list(out.rglob("*")) == []


def test_missing_kit_fails_and_writes_nothing(tmp_path, monkeypatch):
    out = tmp_path / "build"
    out.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="kit file not found: .*nokit/sky130A"):
        netlist.write(INV, build=out)
    assert list(out.rglob("*")) == []


def test_cdl_cell_from_a_scratch_kit(tmp_path, fake_kit):
    text = (CASES / "netlist_garbled.cdl").read_text()
    place(fake_kit, f"libs.ref/{kit.LIBRARY}/cdl/{kit.LIBRARY}.cdl", text)
    with pytest.raises(netlist.NetlistError, match="unknown parameter 'stretch'"):
        netlist.write("garbled_parameter", build=tmp_path / "build")
    assert not (tmp_path / "build").exists()


# comparison with the kit CDL in Netgen

def compare(ours, cell, workdir):
    """Run Netgen on one of our netlists against the kit CDL; True when they match."""
    if shutil.which("netgen") is None:
        raise AssertionError("netgen is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "comparison.out"
    script = workdir / "compare.tcl"
    script.write_text("\n".join([
        f"set ours [readnet spice {NETGEN / 'devices.spice'}]",
        f"readnet spice {Path(ours).resolve()} $ours",
        f"set theirs [readnet spice {kit.cdl()}]",
        f'lvs "$ours {cell}" "$theirs {cell}" {NETGEN / "setup.tcl"} {report}',
        "",
    ]))
    run = subprocess.run(["netgen", "-batch", "source", script.name], cwd=workdir,
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not report.exists():
        raise AssertionError(f"netgen failed (status {run.returncode}):\n{run.stdout}\n{run.stderr}")
    text = report.read_text()
    finals = [line for line in text.splitlines() if line.startswith("Final result:")]
    if len(finals) != 1:
        raise AssertionError(f"{report}: no single final result\n{text}")
    return finals[0] == "Final result: Circuits match uniquely." and "property error" not in text.lower()


@pytest.mark.parametrize("cell", [INV, NOR])
def test_netlist_matches_kit_cdl(tmp_path, cell):
    assert compare(netlist.write(cell, build=tmp_path / "build"), cell, tmp_path / "netgen")


def variant(tmp_path, cell, edit):
    text = netlist.write(cell, build=tmp_path / "build").read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "variant.spice"
    path.write_text(changed)
    return path


def drop_device(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("XMN2 ")) + "\n"


def resize_device(text):
    return "\n".join(line.replace(" w=1 ", " w=0.94 ") if line.startswith("XMP1 ") else line
                     for line in text.splitlines()) + "\n"


def lengthen_device(text):
    return "\n".join(line.replace(" l=0.15 ", " l=0.18 ") if line.startswith("XMN0 ") else line
                     for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("edit", [drop_device, resize_device, lengthen_device])
def test_changed_nor3_1_fails(tmp_path, edit):
    assert not compare(variant(tmp_path, NOR, edit), NOR, tmp_path / "netgen")


def test_changed_multiplier_fails(tmp_path):
    path = variant(tmp_path, INV, lambda text: text.replace(" m=2\n", "\n", 1))
    assert not compare(path, INV, tmp_path / "netgen")
