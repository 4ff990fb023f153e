"""Shared fixtures of the base-module tests."""

import os

# One BLAS thread and a pool of two job processes in each test process. They are set here,
# before numpy is first imported, because pytest-xdist already runs one test process per core.
THREADS = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")
os.environ.update(dict.fromkeys(THREADS, "1"))
os.environ["FLINTCV_WORKERS"] = "2"

import json
import subprocess
import sys
from pathlib import Path

import pytest

CORNER = "tt_025C_1v80"

WIDE_SCOPES = ("class", "module", "package")


def uses_a_module_fixture(item):
    info = getattr(item, "_fixtureinfo", None)
    if info is None:
        return False
    return any(defs and defs[-1].scope in WIDE_SCOPES for defs in info.name2fixturedefs.values())


def pytest_collection_modifyitems(config, items):
    # Tests that share a module fixture (an ngspice probe of tens of seconds) go to one
    # xdist worker under --dist loadgroup, so that the probe runs once, not once per worker.
    for item in items:
        if uses_a_module_fixture(item):
            item.add_marker(pytest.mark.xdist_group(item.nodeid.split("::")[0]))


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


class FakeBench:
    """Stands in for a loaded pin capacitance bench: C at the pin is `c` farads times
    `scale(volts, frequencies)`, an array over the three frequencies of a band, and every
    driven input reads back its own AC magnitude."""

    deck_path = "fake-bench"

    def __init__(self, cell, pin, scale, c):
        self.cell, self.pin, self.scale, self.c = cell, pin, scale, c
        self.sources, self.ac = {}, {}

    def set(self, sources=None, ac=None, **_):
        self.sources.update(sources or {})
        self.ac.update(ac or {})

    def run(self, analysis, names):
        import numpy as np
        if analysis == "op":
            return {n: np.array([0.0]) for n in names}
        _, _, count, low, high = analysis.split()
        frequency = np.linspace(float(low), float(high), int(count))
        source = f"v{self.pin.lower()}"
        scale = self.scale(self.sources[source], frequency)
        out = {"frequency": frequency.astype(complex),
               f"{source}#branch": -1j * 2 * np.pi * frequency * self.c * scale}
        for p in self.cell.inputs:
            out[p.lower()] = np.full(len(frequency), self.ac.get(f"v{p.lower()}", 0.0))
        return out


# device tables that several slow tests read, swept once for the whole run

SHARED_DEVICES = (("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15))
SHARED_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@pytest.fixture(scope="session")
def shared_tables(tmp_path_factory, worker_id):
    """A build folder with the tables of inv_2's two devices at tt and ss, at the temperatures
    that a cell run sweeps there (those that refinement added included), on every grid at tt
    and on the AC and DC grids at ss, as the CI sample sweeps them.

    The xdist workers share one folder: the first to take the lock sweeps, and the others
    wait for it and read. A test must not write into it; `link_tables` gives a test its own
    build folder with the tables in it. Where FLINTCV_TEST_TABLES names a build folder (make
    test names the CI sample's, which it has swept by then), its tables are linked in first,
    and the jobs keep each one whose key is the key they would sweep under and sweep the rest.
    """
    import fcntl
    from dataclasses import replace
    from flintcv import jobs, tables
    base = tmp_path_factory.getbasetemp()
    root = base if worker_id == "master" else base.parent
    build = root / "shared-tables"
    done = root / "shared-tables.done"
    with open(root / "shared-tables.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.exists():
            source = os.environ.get("FLINTCV_TEST_TABLES")
            if source:
                link_tables(Path(source).resolve(), build)
            sets = [s if s.process == "tt" else replace(s, grids=tables.GRIDS)
                    for s in jobs.table_sets(SHARED_DEVICES, SHARED_CORNERS)]
            _, failed = jobs.run_sets(sets, build, workers=2)
            assert failed == {}, failed
            done.write_text("swept\n")
    return build


def link_tables(shared, build):
    """Link the table files of the shared devices in a folder into a build folder of a test's
    own; a sweep there that replaces a file replaces the link, never the shared file."""
    from flintcv import kit
    build = Path(build)
    names = tuple(f"{kit.flavour(f).short}_w{w:g}_l{l:g}_" for f, w, l in SHARED_DEVICES)
    for path in (Path(shared) / "tables").rglob("*"):
        if path.is_file() and path.name.startswith(names):
            target = build / path.relative_to(shared)
            target.parent.mkdir(parents=True, exist_ok=True)
            if not target.exists():
                target.symlink_to(path)
    return build
