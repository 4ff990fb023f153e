"""Shared fixtures of the base-module tests."""

import pytest

CORNER = "tt_025C_1v80"


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """An empty sky130A folder under a temporary PDK_ROOT; a test adds the files it needs."""
    root = tmp_path / "pdk"
    kit_dir = root / "sky130A"
    kit_dir.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return kit_dir


def place(kit_dir, relative, text):
    path = kit_dir / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
