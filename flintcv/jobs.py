"""A thin local job runner: one fresh process, one libngspice and one run folder a job.

A job is a module-level function called as `function(session, *args)` in its own process,
so a job's second deck load never pays ngspice's growing reload time and no state leaks
from one job into the next. Results come back in job order, whatever the worker count.
"""

import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm


@dataclass
class Job:
    name: str
    function: object
    args: tuple = ()
    kwargs: dict = field(default_factory=dict)


def _call(job, runs):
    from . import spice
    session = spice.Session(Path(runs) / job.name)
    return job.function(session, *job.args, **job.kwargs)


def workers_default():
    return max(1, min(len(os.sched_getaffinity(0)), 8))


def run(jobs, build="build", workers=None, desc="jobs"):
    """Run jobs in fresh processes and return their results in order."""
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
    context = multiprocessing.get_context("spawn")
    results = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=context,
                             max_tasks_per_child=1) as pool:
        futures = {pool.submit(_call, job, str(runs)): i for i, job in enumerate(jobs)}
        bar = tqdm(total=len(jobs), desc=desc, unit="job", disable=None)
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                bar.update(1)
        finally:
            bar.close()
    return results

