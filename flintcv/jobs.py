"""A thin local job runner: one fresh process, one libngspice and one run folder a job.

A job is a module-level function called as `function(session, *args)` in its own process,
so a job's second deck load never pays ngspice's growing reload time and no state leaks
from one job into the next. Results come back in job order, whatever the worker count.
With `keep_going`, a job that raises gives a `Failed` in its place and the others go on.
"""

import math
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

# a progress line at least this often when the output is not a terminal
PROGRESS_JOBS = 50
PROGRESS_SHARE = 10


@dataclass
class Job:
    name: str
    function: object
    args: tuple = ()
    kwargs: dict = field(default_factory=dict)


@dataclass
class Failed:
    """The place of a job that raised or whose process died, with the error on one line."""
    name: str
    error: str

    def __str__(self):
        return f"{self.name}: {self.error}"


def one_line(error):
    text = " ".join(str(error).split())
    return f"{type(error).__name__}: {text}" if text else type(error).__name__


def _call(job, runs):
    from . import spice
    session = spice.Session(Path(runs) / job.name)
    return job.function(session, *job.args, **job.kwargs)


def workers_default():
    return max(1, min(len(os.sched_getaffinity(0)), 8))


def progress_step(total):
    """Jobs between two progress lines: at most 50, at most a tenth of the work."""
    return max(1, min(PROGRESS_JOBS, math.ceil(total / PROGRESS_SHARE)))


class Progress:
    """A bar on a terminal, otherwise a plain line every `progress_step` jobs and at the end."""

    def __init__(self, total, desc, stream=None):
        self.total, self.desc, self.done = total, desc, 0
        self.stream = stream or sys.stderr
        self.started = time.monotonic()
        self.step = progress_step(total)
        self.bar = tqdm(total=total, desc=desc, unit="job", file=self.stream) if self._tty() else None

    def _tty(self):
        isatty = getattr(self.stream, "isatty", None)
        return bool(isatty and isatty())

    def update(self, failed=None):
        self.done += 1
        if self.bar is not None:
            self.bar.update(1)
            if failed is not None:
                self.bar.write(f"{self.desc}: {failed}")
            return
        if failed is not None:
            print(f"{self.desc}: {failed}", file=sys.stdout, flush=True)
        if self.done % self.step == 0 or self.done == self.total:
            print(f"{self.desc}: {self.done} of {self.total} jobs done, "
                  f"{time.monotonic() - self.started:.0f} s", file=sys.stdout, flush=True)

    def close(self):
        if self.bar is not None:
            self.bar.close()


def _pool(workers, count):
    context = multiprocessing.get_context("spawn")
    return ProcessPoolExecutor(max_workers=min(workers, count), mp_context=context,
                               max_tasks_per_child=1)


def run(jobs, build="build", workers=None, desc="jobs", keep_going=False, stream=None):
    """Run jobs in fresh processes and return their results in order.

    Without `keep_going` the first error is raised. With it, a job that raises gives a
    `Failed`; a process that dies breaks the pool, so the jobs it left unfinished run again
    one at a time, each in a pool of its own, to find which one died.
    """
    runs = Path(build) / "runs"
    workers = workers or workers_default()
    if not jobs:
        return []
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise ValueError("job names must be unique, one run folder each")
    # one thread a run: numpy's BLAS would otherwise start a thread pool in every worker
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(name, "1")
    results = [None] * len(jobs)
    finished = set()
    progress = Progress(len(jobs), desc, stream)
    try:
        with _pool(workers, len(jobs)) as pool:
            futures = {pool.submit(_call, job, str(runs)): i for i, job in enumerate(jobs)}
            for future in as_completed(futures):
                i = futures[future]
                try:
                    results[i] = future.result()
                except BrokenProcessPool:
                    if not keep_going:
                        raise
                    continue
                except Exception as error:
                    if not keep_going:
                        raise
                    results[i] = Failed(jobs[i].name, one_line(error))
                finished.add(i)
                progress.update(results[i] if isinstance(results[i], Failed) else None)

        # after a process died: the rest one at a time
        for i in [i for i in range(len(jobs)) if i not in finished]:
            with _pool(1, 1) as pool:
                try:
                    results[i] = pool.submit(_call, jobs[i], str(runs)).result()
                except BrokenProcessPool:
                    results[i] = Failed(jobs[i].name, "its worker process died")
                except Exception as error:
                    results[i] = Failed(jobs[i].name, one_line(error))
            progress.update(results[i] if isinstance(results[i], Failed) else None)
    finally:
        progress.close()
    return results
