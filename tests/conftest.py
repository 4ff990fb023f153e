"""Shared fixtures of the base-module tests."""

import json
import subprocess
import sys
from pathlib import Path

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


def run_probe(name, folder):
    """Run tests/cases/NAME.py into a folder and return the JSON of its last line."""
    script = Path(__file__).parent / "cases" / f"{name}.py"
    done = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])
