"""A thin local job runner: one fresh process, one libngspice and one run folder a job.

A job is a module-level function called as `function(session, *args)` in its own process,
so a job's second deck load never pays ngspice's growing reload time and no state leaks
from one job into the next. Results come back in job order, whatever the worker count.
With `keep_going`, a job that raises gives a `Failed` in its place and the others go on.
The device and junction table jobs of a set of cells or device sizes are planned here too.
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

from . import junction, kit, netlist, tables

# a progress line at least this often when the output is not a terminal
PROGRESS_JOBS = 50
PROGRESS_SHARE = 10


class JobError(ValueError):
    pass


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
    """FLINTCV_WORKERS when it is set, otherwise the cores we may use, at most 8.

    The tests set FLINTCV_WORKERS to a small count, because pytest-xdist already runs one
    test process per core and a pool of one process per core in each would multiply.
    """
    text = os.environ.get("FLINTCV_WORKERS")
    if text is None:
        return max(1, min(len(os.sched_getaffinity(0)), 8))
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise JobError(f"FLINTCV_WORKERS must be a whole number of at least 1, not {text!r}")
    return count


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


# device table jobs

def job_name(flavour, w, l, process, grid):
    return f"tables_{kit.flavour(flavour).short}_w{w:g}_l{l:g}_{process}_{grid}"


def devices_of(cells, build="build"):
    """The sorted (flavour, w, l) of every transistor of the cells, from their written netlists."""
    cells = list(cells)
    if not cells:
        raise tables.TableError("no cells given, so no devices to sweep")
    found = set()
    for cell in cells:
        for device in netlist.load_cell(cell, build).devices:
            found.add((device.flavour, device.w, device.l))
    return sorted(found)


def process_temps(corners):
    """{process: sorted table temperatures}, the union over the corners of each process."""
    corners = list(corners)
    if not corners:
        raise tables.TableError("no corners given, so no process or temperature to sweep at")
    temps = {}
    for name in corners:
        c = kit.corner(name)
        temps.setdefault(c.process, set()).update(float(t) for t in c.table_temps)
    return {process: tuple(sorted(t)) for process, t in temps.items()}


def table_jobs(sizes, corners, build="build", grids=tables.SWEEPS):
    """One job a (device, process, grid), each at every table temperature of its process."""
    sizes = list(sizes)
    if not sizes:
        raise tables.TableError("no devices given to sweep")
    unknown = [g for g in grids if g not in tables.SWEEPS]
    if unknown or not grids:
        raise tables.TableError(f"unknown grids {unknown or grids} "
                                f"(known: {', '.join(tables.SWEEPS)})")
    temps = process_temps(corners)
    work = []
    for f, w, l in sizes:
        for process in temps:
            for grid in grids:
                sweep = junction.sweep_job if grid == junction.GRID else tables.sweep_job
                work.append(Job(job_name(f, w, l, process, grid), sweep,
                                (f, w, l, process, grid, temps[process], str(build))))
    return work


def run_cells(cells, corners, build="build", workers=None, grids=tables.SWEEPS):
    """Device tables of every transistor size in the cells, for every process of the corners."""
    # the corners are refused before any netlist is read
    process_temps(corners)
    return run_devices(devices_of(cells, build), corners, build, workers, grids)


def run_devices(sizes, corners, build="build", workers=None, grids=tables.SWEEPS):
    """Device tables of (flavour, w, l) sizes, for every process of the corners.

    A job that fails is printed and the others go on. Returns the results of the jobs that ran
    and {(flavour, w, l, process): error} of the devices whose sweep failed.
    """
    start = time.perf_counter()
    work = table_jobs(sizes, corners, build, grids)
    outcome = run(work, build=build, workers=workers, desc="device tables", keep_going=True)
    results, failed = [], {}
    for job, r in zip(work, outcome):
        if isinstance(r, Failed):
            flavour, w, l, process, grid = job.args[:5]
            failed[(flavour, w, l, process)] = f"{grid} sweep failed: {r.error}"
            print(f"  {kit.flavour(flavour).short} {w:g}/{l:g} {process} {grid}: {r.error}")
            continue
        results.append(r)
        times = r["times"]
        temps = ", ".join(f"{t:g} C {times[f'{t:g} C']:.1f} s" for t in r["temps"])
        print(f"  {kit.flavour(r['flavour']).short} {r['w']:g}/{r['l']:g} {r['process']} "
              f"{r['grid']}: load {times['load']:.1f} s, {temps}, "
              f"failed biases {sum(r['failed'].values())}")
    print(f"device tables: {len(work)} jobs in {time.perf_counter() - start:.1f} s, "
          f"{len(work) - len(results)} failed", flush=True)
    return results, failed
