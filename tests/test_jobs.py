import os
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from flintcv import jobs

POLLS = 3000


def marked_job(session, index, wait_for=None, mark=None):
    """Return the job's index, its run folder and when it finished; optionally wait for a mark."""
    if wait_for:
        for _ in range(POLLS):
            if Path(wait_for).exists():
                break
            time.sleep(0.01)
        else:
            raise RuntimeError(f"no mark {wait_for} after {POLLS} polls")
    if mark:
        Path(mark).write_text("done\n")
    return index, str(session.run_dir), time.monotonic(), os.getpid()


def failing_job(session, message):
    raise ValueError(message)


def crashing_job(session):
    os._exit(7)


def test_results_in_job_order_when_completion_is_reversed(tmp_path):
    mark = tmp_path / "second.done"
    work = [jobs.Job("first", marked_job, (0,), {"wait_for": str(mark)}),
            jobs.Job("second", marked_job, (1,), {"mark": str(mark)})]
    results = jobs.run(work, build=tmp_path / "build", workers=2)
    assert [r[0] for r in results] == [0, 1]
    assert results[1][2] < results[0][2]


def test_results_in_job_order_with_one_worker(tmp_path):
    work = [jobs.Job(f"job-{i}", marked_job, (i,)) for i in range(3)]
    results = jobs.run(work, build=tmp_path / "build", workers=1)
    assert [r[0] for r in results] == [0, 1, 2]
    assert [r[1] for r in results] == [str(tmp_path / "build/runs" / f"job-{i}") for i in range(3)]
    assert all(Path(r[1]).is_dir() for r in results)
    assert len({r[3] for r in results}) == 3


def test_duplicate_job_names_are_refused(tmp_path):
    work = [jobs.Job("same", marked_job, (0,)), jobs.Job("same", marked_job, (1,))]
    with pytest.raises(ValueError, match="job names must be unique"):
        jobs.run(work, build=tmp_path, workers=1)
    assert not (tmp_path / "runs").exists()


def test_exception_in_a_job_propagates(tmp_path):
    work = [jobs.Job("fine", marked_job, (0,)), jobs.Job("failing", failing_job, ("planted job failure",))]
    with pytest.raises(ValueError, match="planted job failure"):
        jobs.run(work, build=tmp_path, workers=2)


def test_crashed_worker_propagates(tmp_path):
    with pytest.raises(BrokenProcessPool):
        jobs.run([jobs.Job("crash", crashing_job)], build=tmp_path, workers=1)


def test_no_jobs(tmp_path):
    assert jobs.run([], build=tmp_path) == []


def test_keep_going_gives_the_failed_job_its_error_and_runs_the_rest(tmp_path):
    work = [jobs.Job("failing", failing_job, ("planted job failure\nsecond line",)),
            jobs.Job("fine", marked_job, (1,))]
    results = jobs.run(work, build=tmp_path, workers=2, keep_going=True)
    assert isinstance(results[0], jobs.Failed)
    assert results[0].name == "failing"
    assert results[0].error == "ValueError: planted job failure second line"
    assert results[1][0] == 1


def test_keep_going_finds_the_job_whose_process_died(tmp_path):
    work = [jobs.Job(f"job-{i}", marked_job, (i,)) for i in range(2)]
    work.insert(1, jobs.Job("crash", crashing_job))
    results = jobs.run(work, build=tmp_path, workers=3, keep_going=True)
    assert [type(r).__name__ for r in results] == ["tuple", "Failed", "tuple"]
    assert results[1].name == "crash" and "died" in results[1].error
    assert [results[0][0], results[2][0]] == [0, 1]


@pytest.mark.parametrize("total, step", [(1, 1), (10, 1), (11, 2), (100, 10), (499, 50), (501, 50),
                                         (5000, 50)])
def test_progress_step_is_at_most_fifty_and_a_tenth(total, step):
    assert jobs.progress_step(total) == step


def test_progress_lines_when_the_output_is_not_a_terminal(tmp_path, capsys):
    import io
    work = [jobs.Job(f"job-{i}", marked_job, (i,)) for i in range(12)]
    work.append(jobs.Job("failing", failing_job, ("planted job failure",)))
    jobs.run(work, build=tmp_path, workers=3, desc="probe", keep_going=True, stream=io.StringIO())
    lines = capsys.readouterr().out.splitlines()
    counts = [line for line in lines if line.startswith("probe: ") and " jobs done" in line]
    assert [line.split()[1] for line in counts] == ["2", "4", "6", "8", "10", "12", "13"]
    assert all(line.endswith(" s") for line in counts)
    assert "probe: failing: ValueError: planted job failure" in lines


def test_a_terminal_gets_a_bar_and_no_lines(tmp_path, capsys):
    import io

    class Terminal(io.StringIO):
        def isatty(self):
            return True

    stream = Terminal()
    jobs.run([jobs.Job(f"job-{i}", marked_job, (i,)) for i in range(3)], build=tmp_path, workers=3,
             desc="probe", stream=stream)
    assert "jobs done" not in capsys.readouterr().out
    assert "probe" in stream.getvalue() and "3/3" in stream.getvalue()
