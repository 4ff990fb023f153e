from pathlib import Path

import pytest

from conftest import CORNER, place
from flintcv import kit

CASES = Path(__file__).parent / "cases"
KIT_THRESHOLDS = kit.thresholds(CORNER)


def place_header(kit_dir, thresholds, corner=CORNER):
    """A kit Liberty for one corner that holds only a header with the given keys."""
    lines = [f"    {key} : {value};" for key, value in thresholds.items()]
    text = 'library ("nokit") {\n' + "\n".join(lines) + '\n    cell ("nokit") {\n    }\n}\n'
    return place(kit_dir, f"libs.ref/{kit.LIBRARY}/lib/{kit.LIBRARY}__{corner}.lib", text)


# header thresholds

def test_thresholds_of_tt_liberty():
    found = kit.thresholds(CORNER)
    for edge in ("rise", "fall"):
        assert found[f"input_threshold_pct_{edge}"] == 50.0
        assert found[f"output_threshold_pct_{edge}"] == 50.0
        assert found[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert found[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert found["slew_derate_from_library"] == 1.0
    assert found["default_max_transition"] == 1.5


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_default_max_transition_of_every_corner(corner):
    assert kit.thresholds(corner)["default_max_transition"] == 1.5


def test_default_max_transition_follows_the_header(fake_kit):
    place_header(fake_kit, {**KIT_THRESHOLDS, "default_max_transition": 1.2})
    assert kit.thresholds(CORNER) == {**KIT_THRESHOLDS, "default_max_transition": 1.2}


def test_header_without_default_max_transition_fails(fake_kit):
    place_header(fake_kit, {k: v for k, v in KIT_THRESHOLDS.items() if k != "default_max_transition"})
    with pytest.raises(kit.KitError, match="header has no default_max_transition"):
        kit.thresholds(CORNER)


def test_header_missing_a_key_fails(fake_kit):
    place(fake_kit, f"libs.ref/{kit.LIBRARY}/lib/{kit.LIBRARY}__{CORNER}.lib",
          (CASES / "base_header_missing.lib").read_text())
    with pytest.raises(kit.KitError, match="header has no slew_upper_threshold_pct_rise"):
        kit.thresholds(CORNER)


def test_missing_liberty_fails(fake_kit):
    with pytest.raises(kit.KitError, match=f"kit file not found: .*{CORNER}.lib"):
        kit.thresholds(CORNER)


# corners and flavours

def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        kit.corner("nokit")
    with pytest.raises(kit.KitError, match=rf"kit file not found: .*{kit.LIBRARY}__nokit\.lib"):
        kit.thresholds("nokit")


def test_known_corner():
    corner = kit.corner(CORNER)
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.80, 25.0)
    assert corner.table_temps == (-40.0, 27.0)


def test_flavour_by_short_and_full_name():
    assert kit.flavour("nfet_01v8") is kit.flavour("sky130_fd_pr__nfet_01v8")
    assert kit.flavour("pfet_01v8_hvt").polarity == "p"
    with pytest.raises(kit.KitError, match="unknown device flavour 'nokit'"):
        kit.flavour("nokit")


# LEF outlines

def test_lef_area_of_inv_2():
    assert kit.lef_area("sky130_fd_sc_hd__inv_2") == pytest.approx(3.7536, rel=1e-12)


def test_lef_macro_without_size_fails():
    path = CASES / "base_nosize.lef"
    assert kit.lef_area("base_sized", path) == pytest.approx(1.38 * 2.72, rel=1e-12)
    with pytest.raises(kit.KitError, match="MACRO base_nosize has no SIZE"):
        kit.lef_area("base_nosize", path)
    with pytest.raises(kit.KitError, match="no MACRO nokit$"):
        kit.lef_area("nokit", path)


# model files

def test_model_files_of_tt():
    files = kit.model_files("tt")
    names = [f.name for f in files]
    assert names[0] == "parameters_fet_tt.spice"
    assert "models_fet.spice" in names
    assert "all.spice" in names
    assert len(set(files)) == len(files)
    assert all(f.exists() for f in files)


def nested_kit(kit_dir, nested_text):
    place(kit_dir, "libs.tech/combined/sky130.lib.spice", (CASES / "base_models.lib.spice").read_text())
    place(kit_dir, "libs.tech/combined/continuous/parameters_fet_tt.spice",
          '* parameters\n.include "../nested/first.spice"\n')
    place(kit_dir, "libs.tech/combined/continuous/models_missing.spice", "* models\n")
    return place(kit_dir, "libs.tech/combined/nested/first.spice", nested_text)


def test_nested_includes_are_followed(fake_kit):
    nested_kit(fake_kit, "* first\n.inc second.spice\n.include '../continuous/parameters_fet_tt.spice'\n")
    place(fake_kit, "libs.tech/combined/nested/second.spice", "* second\n")
    names = [f.relative_to(fake_kit / "libs.tech/combined").as_posix() for f in kit.model_files("tt")]
    assert names == ["continuous/parameters_fet_tt.spice", "nested/first.spice", "nested/second.spice",
                     "continuous/models_missing.spice"]


def test_missing_nested_include_fails(fake_kit):
    nested_kit(fake_kit, "* first\n.include second.spice\n")
    with pytest.raises(kit.KitError, match="kit file not found: .*nested/second.spice"):
        kit.model_files("tt")


def test_nested_lib_call_is_refused(fake_kit):
    nested_kit(fake_kit, "* first\n.lib other.spice tt\n")
    with pytest.raises(kit.KitError, match=r"first.spice: a .lib call \(.lib other.spice tt\) is not followed"):
        kit.model_files("tt")


def test_model_files_of_unknown_process_fail():
    with pytest.raises(kit.KitError, match="unknown process corner 'nokit'"):
        kit.model_files("nokit")


def test_missing_model_file_fails(fake_kit):
    place(fake_kit, "libs.tech/combined/sky130.lib.spice", (CASES / "base_models.lib.spice").read_text())
    place(fake_kit, "libs.tech/combined/continuous/parameters_fet_tt.spice", "* parameters\n")
    with pytest.raises(kit.KitError, match="kit file not found: .*continuous/models_missing.spice"):
        kit.model_files("tt")


def test_section_without_includes_fails(fake_kit):
    place(fake_kit, "libs.tech/combined/sky130.lib.spice", (CASES / "base_models.lib.spice").read_text())
    with pytest.raises(kit.KitError, match="section 'ss' of .* includes no files"):
        kit.model_files("ss")


def test_missing_model_library_fails(fake_kit):
    with pytest.raises(kit.KitError, match="kit file not found: .*sky130.lib.spice"):
        kit.models_lib()


def test_pdk_root_unset_or_wrong_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.cdl()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=f"kit file not found: {tmp_path}/sky130A"):
        kit.cdl()
