import os
import re
import subprocess
from pathlib import Path

import pytest
from conftest import THREADS

from flintcv import jobs

ROOT = Path(__file__).parents[1]


def dry_run(*arguments):
    # make test WORKERS=2 hands WORKERS to this make through the environment, so it is dropped
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "WORKERS")}
    done = subprocess.run(["make", "-n", "test", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def cores_and_pytest(lines):
    cores = [i for i, line in enumerate(lines) if "== cores:" in line]
    steps = [i for i, line in enumerate(lines) if "step" in line]
    assert len(cores) == 1 and steps and cores[0] < steps[0], lines
    (command,) = [line for line in lines if line.lstrip().startswith("step pytest")]
    return lines[cores[0]], int(re.search(r" -n (\d+)", command).group(1))


def test_pytest_runs_on_the_cores_by_default():
    # conftest sets OMP_NUM_THREADS=1, which nproc would report as the core count
    assert os.environ["OMP_NUM_THREADS"] == "1"
    count = len(os.sched_getaffinity(0))
    line, workers = cores_and_pytest(dry_run())
    assert f"== cores: {count} (nproc), workers: {count}" in line
    assert workers == count


def test_pytest_runs_on_the_workers_given():
    line, workers = cores_and_pytest(dry_run("WORKERS=3"))
    assert "workers: 3" in line and workers == 3


def test_pytest_prints_its_slowest_tests_and_reads_the_sample_s_tables():
    lines = dry_run()
    steps = [line.split()[1] for line in lines if line.lstrip().startswith("step ")]
    assert steps.index("sample") < steps.index("pytest")
    (command,) = [line for line in lines if line.lstrip().startswith("step pytest")]
    words = command.rstrip("; \\").split()
    assert "--durations=25" in words and "FLINTCV_TEST_TABLES=build" in words


def test_garbled_makefile_output_fails():
    with pytest.raises(AssertionError):
        cores_and_pytest(["step pytest pytest -n 2", 'echo "== cores: 2 (nproc), workers: 2"'])
    with pytest.raises(AssertionError):
        cores_and_pytest(["step sample flint-cv sample"])


# test pools

@pytest.mark.parametrize("text, count", [("1", 1), ("3", 3), (" 2\n", 2)])
def test_pool_size_from_the_environment(monkeypatch, text, count):
    monkeypatch.setenv("FLINTCV_WORKERS", text)
    assert jobs.workers_default() == count


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_garbled_pool_size_fails(monkeypatch, text):
    monkeypatch.setenv("FLINTCV_WORKERS", text)
    with pytest.raises(ValueError, match="FLINTCV_WORKERS"):
        jobs.workers_default()


def test_pool_size_without_the_environment_is_the_cores(monkeypatch):
    monkeypatch.delenv("FLINTCV_WORKERS")
    assert jobs.workers_default() == min(len(os.sched_getaffinity(0)), 8)


def test_test_processes_get_a_small_pool():
    assert os.environ["FLINTCV_WORKERS"] == "2"
    assert all(os.environ[name] == "1" for name in THREADS)


# xdist groups

@pytest.fixture(scope="module")
def shared():
    return object()


def test_module_fixture_puts_the_test_in_its_module_group(request, shared):
    mark = request.node.get_closest_marker("xdist_group")
    assert mark is not None and mark.args == ("tests/test_makefile.py",)


def test_test_without_a_module_fixture_has_no_group(request):
    assert request.node.get_closest_marker("xdist_group") is None
