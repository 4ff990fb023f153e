import os
import re
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from flintcv import jobs

POLLS = 3000


def marked_job(session, index, wait_for=None, mark=None):
    """Return the job's index, its run folder and when it finished; optionally wait for a mark.

    A job that writes a mark takes its time first, so that a job waiting for the mark always
    finishes later.
    """
    if wait_for:
        for _ in range(POLLS):
            if Path(wait_for).exists():
                break
            time.sleep(0.01)
        else:
            raise RuntimeError(f"no mark {wait_for} after {POLLS} polls")
    finished = time.monotonic()
    if mark:
        Path(mark).write_text("done\n")
    return index, str(session.run_dir), finished, os.getpid()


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


# jobs that share a deck

def rc_deck(title="rc probe"):
    """A deck without models: a resistor whose value follows the temperature, and a parameter."""
    return jobs.Deck("rc", "\n".join([f"* {title}", ".param r=1000", "v1 a 0 1",
                                      "r1 a 0 {r} tc1=0.01", ".end", ""]))


def rc_job(session, deck, r=None, temp=None):
    """The current through the resistor, after an optional change of size and temperature."""
    circuit = session.load(deck.name, deck.text)
    if r is not None:
        circuit.set(params={"r": r})
    if temp is not None:
        circuit.set(temp=temp)
    current = float(circuit.run("op", ["v1#branch"])["v1#branch"][0])
    return current, os.getpid(), str(session.run_dir)


def test_jobs_of_one_deck_share_one_load(tmp_path, capsys):
    deck = rc_deck(tmp_path.name)
    work = [jobs.Job(f"rc-{i}", rc_job, (deck,), {"temp": 27.0 + i}, deck) for i in range(4)]
    results = jobs.run(work, build=tmp_path, workers=2, desc="rc")
    assert jobs.last_summary.loads == 1
    assert len({r[1] for r in results}) == 4
    assert [r[2] for r in results] == [str(tmp_path / "runs" / f"rc-{i}") for i in range(4)]
    assert all((tmp_path / "runs" / f"rc-{i}" / "rc.spice").read_text() == deck.text for i in range(4))
    # 1 V across 1 kohm with tc1 = 0.01 a degree above 27 C
    for i, (current, _, _) in enumerate(results):
        assert -current == pytest.approx(1e-3 / (1 + 0.01 * i), rel=1e-9)
    line = [x for x in capsys.readouterr().out.splitlines() if x.startswith("rc: 4 jobs")]
    assert len(line) == 1 and ", 1 loads, " in line[0] and " on 2 workers, busy " in line[0]


def test_each_job_loads_its_own_deck_when_not_sharing(tmp_path):
    deck = rc_deck(tmp_path.name)
    work = [jobs.Job(f"rc-{i}", rc_job, (deck,), {}, deck) for i in range(3)]
    jobs.run(work, build=tmp_path, workers=2, share=False)
    assert jobs.last_summary.loads == 3


@pytest.mark.parametrize("order", ["changed first", "changed last"])
def test_a_job_after_one_that_changed_the_session_equals_a_fresh_load(tmp_path, order):
    deck = rc_deck(tmp_path.name)
    changed = jobs.Job("changed", rc_job, (deck,), {"r": 2000.0, "temp": 125.0}, deck)
    after = jobs.Job("after", rc_job, (deck,), {}, deck)
    work = [changed, after] if order == "changed first" else [after, changed]
    shared = dict(zip([j.name for j in work], jobs.run(work, build=tmp_path / "shared", workers=1)))
    assert jobs.last_summary.loads == 1
    (fresh,) = jobs.run([jobs.Job("fresh", rc_job, (deck,), {}, deck)], build=tmp_path / "fresh",
                        workers=1, share=False)
    assert shared["after"][0] == fresh[0]
    assert shared["changed"][0] != fresh[0]


def test_a_job_may_load_no_other_deck_than_its_own(tmp_path):
    declared, other = rc_deck(tmp_path.name), rc_deck(f"another {tmp_path.name}")
    work = [jobs.Job("other", rc_job, (other,), {}, declared)]
    (result,) = jobs.run(work, build=tmp_path, workers=1, keep_going=True)
    assert isinstance(result, jobs.Failed)
    assert "may load no other deck" in result.error and "its Job.deck must be" in result.error


def test_a_deck_that_does_not_load_fails_each_of_its_jobs(tmp_path):
    broken = jobs.Deck("broken", "* broken probe\nr1 a 0 {undefined_parameter}\n.end\n")
    work = [jobs.Job(f"broken-{i}", rc_job, (broken,), {}, broken) for i in range(2)]
    work.append(jobs.Job("fine", marked_job, (2,)))
    results = jobs.run(work, build=tmp_path, workers=2, keep_going=True)
    assert [type(r).__name__ for r in results] == ["Failed", "Failed", "tuple"]
    assert all(r.error.startswith("SpiceError: ngspice could not load the deck") for r in results[:2])
    from flintcv import spice
    with pytest.raises(spice.SpiceError, match="could not load the deck"):
        jobs.run(work[:1], build=tmp_path / "again", workers=1)


def dying_rc_job(session, deck):
    session.load(deck.name, deck.text)
    os._exit(9)


def test_a_child_that_dies_fails_alone_after_a_second_try(tmp_path):
    deck = rc_deck(tmp_path.name)
    work = [jobs.Job("before", rc_job, (deck,), {}, deck), jobs.Job("dying", dying_rc_job, (deck,), {}, deck),
            jobs.Job("after", rc_job, (deck,), {}, deck)]
    results = jobs.run(work, build=tmp_path, workers=2, keep_going=True)
    assert results[1] == jobs.Failed("dying", "its worker process died")
    assert -results[0][0] == pytest.approx(1e-3) and -results[2][0] == pytest.approx(1e-3)
    # the shared host and the one of the second try
    assert jobs.last_summary.loads == 2
    with pytest.raises(BrokenProcessPool, match="job dying exited with status 9"):
        jobs.run(work[1:2], build=tmp_path / "again", workers=1)


def test_a_later_run_of_the_same_deck_takes_its_idle_host(tmp_path, monkeypatch):
    deck = rc_deck(tmp_path.name)
    first = jobs.run([jobs.Job("first", rc_job, (deck,), {"temp": 50.0}, deck)], build=tmp_path, workers=1)
    assert jobs.last_summary.loads == 1
    again = jobs.run([jobs.Job("again", rc_job, (deck,), {}, deck)], build=tmp_path, workers=1)
    assert jobs.last_summary.loads == 0
    # the idle host starts each child from its load, not from the state the first job left
    assert -again[0][0] == pytest.approx(1e-3, rel=1e-12) and first[0][0] != again[0][0]
    # another working folder, or another environment, starts a host of its own
    monkeypatch.chdir(tmp_path)
    jobs.run([jobs.Job("elsewhere", rc_job, (deck,), {}, deck)], build=tmp_path, workers=1)
    assert jobs.last_summary.loads == 1
    monkeypatch.setenv("FLINTCV_CASE", "another environment")
    jobs.run([jobs.Job("other-environment", rc_job, (deck,), {}, deck)], build=tmp_path, workers=1)
    assert jobs.last_summary.loads == 1


def test_idle_hosts_are_kept_up_to_their_count_least_recently_used_first(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "IDLE_HOSTS", 2)
    jobs.close_idle()
    decks = [rc_deck(f"{tmp_path.name} {i}") for i in range(3)]
    for i, deck in enumerate(decks):
        jobs.run([jobs.Job(f"load-{i}", rc_job, (deck,), {}, deck)], build=tmp_path, workers=1)
    assert len(jobs._idle) == 2
    loads = []
    for i, deck in enumerate(decks):
        jobs.run([jobs.Job(f"again-{i}", rc_job, (deck,), {}, deck)], build=tmp_path, workers=1)
        loads.append(jobs.last_summary.loads)
    # the first deck's host went when the third was kept, and loading it again sent the
    # second's away in turn
    assert loads == [1, 1, 1]
    jobs.close_idle()
    assert len(jobs._idle) == 0


def test_stage_lines_give_each_stage_s_jobs_and_loads(tmp_path, capsys):
    from flintcv import cli
    deck = rc_deck(tmp_path.name)
    stages = cli.Stages()

    def two_runs():
        jobs.run([jobs.Job(f"a-{i}", rc_job, (deck,), {}, deck) for i in range(3)], build=tmp_path / "a")
        jobs.run([jobs.Job("b", marked_job, (0,))], build=tmp_path / "b")

    stages.run("rc", two_runs)
    stages.run("none", lambda: None)
    stages.summary()
    out = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"== stage rc: [0-9.]+ s, 4 jobs, 1 loads", [x for x in out if x.startswith("== stage rc:")][0])
    assert re.fullmatch(r"  rc +[0-9.]+ s +4 jobs +1 loads", [x for x in out if x.startswith("  rc ")][0])
    assert re.fullmatch(r"  none +[0-9.]+ s +0 jobs +0 loads", [x for x in out if x.startswith("  none ")][0])
    assert re.fullmatch(r"  total +[0-9.]+ s +4 jobs +1 loads", out[-1])


def test_an_idle_host_runs_a_later_job_in_that_run_s_folder(tmp_path):
    deck = rc_deck(tmp_path.name)
    for name in ("first", "second"):
        (result,) = jobs.run([jobs.Job(name, rc_job, (deck,), {}, deck)], build=tmp_path / name,
                             workers=1)
        assert result[2] == str(tmp_path / name / "runs" / name)
    (result,) = jobs.run([jobs.Job("plain", marked_job, (0,))], build=tmp_path / "third", workers=1)
    (again,) = jobs.run([jobs.Job("plain", marked_job, (0,))], build=tmp_path / "fourth", workers=1)
    assert (result[1], again[1]) == (str(tmp_path / "third/runs/plain"),
                                     str(tmp_path / "fourth/runs/plain"))
