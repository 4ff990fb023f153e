import re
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
    ("netlist_garbled.cdl", "garbled_flavour",
     r"garbled_flavour: MMIN1 is sky130_fd_pr__nokit, which is not among the device flavours "
     r"flint-cv sweeps \(nfet_01v8, .*\); pick a cell whose devices are all among them "
     r"\(.* line 23\)"),
    ("netlist_garbled.cdl", "garbled_ends", r"line 32: subcircuit garbled_ends has no \.ENDS"),
    ("netlist_garbled.cdl", "garbled_pininfo", r"garbled_pininfo port VPWR has no PININFO direction"),
    ("netlist_garbled.cdl", "garbled_nokit", r"no subcircuit garbled_nokit in .*; check the cell name"),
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


# cells refused before any stage runs

DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
KNOWN = "nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, nfet_g5v0d10v5, pfet_g5v0d10v5"
# the special_nfet_01v8 devices of each, read from its subcircuit in the kit CDL
DFRTP_LINE = (f"{DFRTP}: MI42, MI4, MI655 and MI649 are sky130_fd_pr__special_nfet_01v8, which is "
              f"not among the device flavours flint-cv sweeps ({KNOWN}); pick a cell whose devices "
              "are all among them")
DFXTP_LINE = f"{DFXTP}: MI657, MI648, MI642 and MI652 are sky130_fd_pr__special_nfet_01v8, which"


def test_known_cells_pass_and_come_back_read():
    cells = netlist.refuse_unknown_devices([INV, NOR, INV])
    assert [c.name for c in cells] == [INV, NOR]
    assert cells[0].devices == netlist.read_cell(INV).devices


def test_unknown_device_names_cell_instance_and_device(tmp_path):
    with pytest.raises(netlist.NetlistError) as error:
        netlist.refuse_unknown_devices([INV, DFRTP])
    text = str(error.value)
    assert text.startswith(DFRTP_LINE + " (the kit CDL ") and text.endswith(".cdl line 5672)")
    assert "\n" not in text
    out = tmp_path / "build"
    with pytest.raises(netlist.NetlistError, match="^" + re.escape(DFRTP_LINE)):
        netlist.write(DFRTP, build=out)
    assert not out.exists()


def test_every_refused_cell_is_named_in_one_error():
    for cells in ([DFRTP, INV, DFXTP], [DFXTP, INV, DFRTP]):
        with pytest.raises(netlist.NetlistError) as error:
            netlist.refuse_unknown_devices(cells)
        text = str(error.value)
        assert "\n" not in text and text.startswith("2 of 3 cells refused: ")
        lines = text.removeprefix("2 of 3 cells refused: ").split(" | ")
        assert len(lines) == 2
        order = [DFRTP_LINE, DFXTP_LINE] if cells[0] == DFRTP else [DFXTP_LINE, DFRTP_LINE]
        for line, start in zip(lines, order):
            assert line.startswith(start)


TWO_MODELS = """.SUBCKT two_models A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nokit m=1 w=0.65 l=0.15
MMP0 Y A VPWR VPB pfet_nokit m=1 w=1.0 l=0.15
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMN2 Y A VGND VNB nokit m=1 w=0.65 l=0.15
.ENDS two_models
"""


def test_two_unknown_models_in_one_cell(tmp_path):
    path = tmp_path / "two_models.cdl"
    path.write_text(TWO_MODELS)
    with pytest.raises(netlist.NetlistError, match="^" + re.escape(
            "two_models: MMN0 and MMN2 are sky130_fd_pr__nokit and MMP0 is "
            "sky130_fd_pr__pfet_nokit, which are not among the device flavours") + r".* line 3\)$"):
        netlist.refuse_unknown_devices(["two_models"], cdl_path=path)


def test_mistyped_cell_name_gives_one_line():
    name = "sky130_fd_sc_hd__nand2_9"
    with pytest.raises(netlist.NetlistError) as error:
        netlist.refuse_unknown_devices([INV, name])
    assert re.fullmatch(f"no subcircuit {name} in the kit CDL /.*/sky130_fd_sc_hd.cdl; "
                        "check the cell name", str(error.value))
    with pytest.raises(netlist.NetlistError) as error:
        netlist.refuse_unknown_devices([name, DFRTP])
    text = str(error.value)
    assert "\n" not in text and text.startswith("2 of 2 cells refused: ")
    first, second = text.removeprefix("2 of 2 cells refused: ").split(" | ")
    assert first.startswith(f"no subcircuit {name} in the kit CDL")
    assert second.startswith(DFRTP_LINE)


def test_refusal_of_no_cells_and_of_a_missing_or_garbled_cdl(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no cells given"):
        netlist.refuse_unknown_devices([])
    with pytest.raises(kit.KitError, match="kit file not found: .*nokit.cdl"):
        netlist.refuse_unknown_devices([INV], cdl_path=tmp_path / "nokit.cdl")
    with pytest.raises(netlist.NetlistError, match="line 17: unknown parameter 'stretch'"):
        netlist.refuse_unknown_devices(["garbled_parameter"], cdl_path=CASES / "netlist_garbled.cdl")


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
