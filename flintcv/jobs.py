"""A thin job runner: one fresh process, one libngspice and one run folder a job.

A job is a module-level function called as `function(session, *args)` in its own process,
so a job's second deck load never pays ngspice's growing reload time and no state leaks
from one job into the next. The processes are those of a local pool, or children of the
workers of a Dask cluster. Results come back in job order, whatever the worker count.
With `keep_going`, a job that raises gives a `Failed` in its place and the others go on.
The device and junction table jobs of a set of cells or device sizes are planned here too.
"""

import ctypes
import functools
import math
import multiprocessing
import os
import pickle
import signal
import subprocess
import sys
import time
import tomllib
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from contextlib import contextmanager
from dataclasses import astuple, dataclass, field
from pathlib import Path

from tqdm import tqdm

from . import devices, junction, kit, netlist, tables

# a progress line at least this often when the output is not a terminal
PROGRESS_JOBS = 50
PROGRESS_SHARE = 10

# how long a Client waits for the Dask scheduler before we give up on it
SCHEDULER_TIMEOUT = "10s"

THREADS = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")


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


# a job under Dask

CHILD = "from flintcv.jobs import child; child()"
PR_SET_PDEATHSIG = 1


def _call_alone(job, runs, folder):
    """Run one job in a Python process of its own and return its result, for a Dask worker.

    A Dask worker lives long and libngspice keeps its state per process, so each job gets a
    fresh child. The child starts in `folder`, the working folder of the run() that sent the
    job, so that relative paths in the job mean what they mean to a local pool. The job goes
    in on the child's standard input, pickled after our import path so that the child can
    find the job's module, and the outcome comes back on its output.
    """
    payload = pickle.dumps((os.getpid(), sys.path, pickle.dumps((job, runs))))
    done = subprocess.run([sys.executable, "-c", CHILD], input=payload, stdout=subprocess.PIPE,
                          cwd=folder, env={**os.environ, **dict.fromkeys(THREADS, "1")})
    try:
        succeeded, value = pickle.loads(done.stdout)
    except Exception:
        succeeded = None
    if done.returncode or succeeded is None:
        raise BrokenProcessPool(f"the process of job {job.name} exited with status "
                                f"{done.returncode} and returned no result")
    if not succeeded:
        raise value
    return value


def child():
    """The body of the child process that `_call_alone` starts."""
    out = os.fdopen(os.dup(1), "wb")
    # the job's prints and ngspice's own go to standard error, so the output holds only the outcome
    os.dup2(2, 1)
    parent, path, blob = pickle.load(sys.stdin.buffer)

    # A Dask worker that is killed would leave this job running, while its rescheduled copy
    # writes the same files, so we ask Linux to kill us when the parent goes.
    ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, int(signal.SIGKILL))
    if os.getppid() != parent:
        sys.exit("the Dask worker that started this job has gone")

    sys.path[:] = path + [p for p in sys.path if p not in path]
    try:
        job, runs = pickle.loads(blob)
        outcome = (True, _call(job, runs))
    except Exception as error:
        traceback.print_exc()
        outcome = (False, error)
    # the outcome is unpickled here too, because an exception whose class takes other
    # arguments pickles but fails to unpickle in the worker
    try:
        data = pickle.dumps(outcome)
        pickle.loads(data)
    except Exception as error:
        succeeded, value = outcome
        text = f"its result cannot be pickled: {one_line(error)}" if succeeded else one_line(value)
        data = pickle.dumps((False, JobError(text)))
    out.write(data)
    out.close()


# the scheduler address of every run() given none of its own
default_scheduler = None


def use_scheduler(address):
    """Send every later run() that names no scheduler to the Dask cluster at `address`."""
    global default_scheduler
    default_scheduler = address


@contextmanager
def _cluster(address):
    """A concurrent.futures executor on the Dask cluster of a scheduler address."""
    from distributed import Client
    try:
        client = Client(address, timeout=SCHEDULER_TIMEOUT, set_as_default=False)
    except Exception as error:
        raise JobError(f"cannot reach the Dask scheduler at {address}: {one_line(error)}") from None
    # pure=False, because Dask would otherwise hand back a result it still holds for an
    # identical call instead of running the job again
    executor = client.get_executor(pure=False)
    try:
        yield executor
    except BaseException:
        executor.shutdown(wait=False)
        raise
    finally:
        client.close()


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


def run(jobs, build="build", workers=None, desc="jobs", keep_going=False, stream=None,
        scheduler=None):
    """Run jobs in fresh processes and return their results in order.

    Without `keep_going` the first error is raised. With it, a job that raises gives a
    `Failed`; a process that dies breaks the pool, so the jobs it left unfinished run again
    one at a time, each in a pool of its own, to find which one died.

    With `scheduler`, the address of a Dask scheduler (by default the one given to
    `use_scheduler`), the jobs run on its cluster instead and `workers` is not used. Each job
    then starts a process of its own inside a Dask worker, so a process that dies is known at
    once and nothing runs again.
    """
    runs = Path(build) / "runs"
    workers = workers or workers_default()
    scheduler = scheduler or default_scheduler
    if not jobs:
        return []
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise ValueError("job names must be unique, one run folder each")
    # one thread a run: numpy's BLAS would otherwise start a thread pool in every worker
    for name in THREADS:
        os.environ.setdefault(name, "1")
    results = [None] * len(jobs)
    progress = Progress(len(jobs), desc, stream)
    try:
        if scheduler:
            call = functools.partial(_call_alone, folder=os.getcwd())
            with _cluster(scheduler) as executor:
                died = _gather(executor, call, jobs, runs, results, keep_going, progress)
            for i in died:
                results[i] = Failed(jobs[i].name, "its worker process died")
                progress.update(results[i])
            return results

        with _pool(workers, len(jobs)) as pool:
            unfinished = _gather(pool, _call, jobs, runs, results, keep_going, progress)

        # after a process died: the rest one at a time
        for i in unfinished:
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


def _gather(executor, call, jobs, runs, results, keep_going, progress):
    """Submit every job and fill `results` in job order; return the jobs a dead process left."""
    futures = {executor.submit(call, job, str(runs)): i for i, job in enumerate(jobs)}
    died = []
    for future in as_completed(futures):
        i = futures[future]
        try:
            results[i] = future.result()
        except BrokenProcessPool:
            if not keep_going:
                raise
            died.append(i)
            continue
        except Exception as error:
            if not keep_going:
                raise
            results[i] = Failed(jobs[i].name, one_line(error))
        progress.update(results[i] if isinstance(results[i], Failed) else None)
    return sorted(died)


# device table jobs

@dataclass(frozen=True)
class TableSet:
    """One device at one process corner, at each of its table temperatures, on its grids."""
    flavour: str
    w: float
    l: float
    process: str
    temps: tuple
    grids: tuple = tables.SWEEPS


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


def table_sets(sizes, corners):
    """The table sets of (flavour, w, l) sizes at the table temperatures of the corners."""
    sizes = list(sizes)
    if not sizes:
        raise tables.TableError("no devices given to sweep")
    temps = process_temps(corners)
    return merge_sets(TableSet(kit.flavour(f).name, float(w), float(l), process, t)
                      for f, w, l in sizes for process, t in temps.items())


def merge_sets(sets):
    """One set a device and process, holding the union of the temperatures, in a fixed order."""
    merged = {}
    for s in sets:
        if s.process not in kit.PROCESSES:
            raise tables.TableError(f"unknown process corner '{s.process}' "
                                    f"(known: {', '.join(kit.PROCESSES)})")
        if not s.temps:
            raise tables.TableError(f"{kit.flavour(s.flavour).short} {s.w:g}/{s.l:g} {s.process}: "
                                    "no temperature to sweep at")
        unknown = [g for g in s.grids if g not in tables.SWEEPS]
        if unknown or not s.grids:
            raise tables.TableError(f"unknown grids {unknown or list(s.grids)} "
                                    f"(known: {', '.join(tables.SWEEPS)})")
        key = (kit.flavour(s.flavour).name, float(s.w), float(s.l), s.process)
        temps, grids = merged.setdefault(key, (set(), set()))
        temps.update(float(t) for t in s.temps)
        grids.update(s.grids)
    return [TableSet(*key, tuple(sorted(t)), tuple(g for g in tables.SWEEPS if g in grids))
            for key, (t, grids) in sorted(merged.items())]


def set_jobs(sets, build="build", grids=tables.SWEEPS):
    """One job a table set and grid."""
    sets = merge_sets(sets)
    if not sets:
        raise tables.TableError("no devices given to sweep")
    unknown = [g for g in grids if g not in tables.SWEEPS]
    if unknown or not grids:
        raise tables.TableError(f"unknown grids {unknown or grids} "
                                f"(known: {', '.join(tables.SWEEPS)})")
    work = []
    for s in sets:
        for grid in [g for g in grids if g in s.grids]:
            sweep = junction.sweep_job if grid == junction.GRID else tables.sweep_job
            work.append(Job(job_name(s.flavour, s.w, s.l, s.process, grid), sweep,
                            (s.flavour, s.w, s.l, s.process, grid, s.temps, str(build))))
    return work


# rough seconds a temperature of each sweep on the 1.8 V grids, for the submission order only,
# which puts the longest jobs first so that none starts last
SWEEP_WEIGHT = {"ac": 7.0, "dc": 8.0, "junction": 1.0}


def _weight(job):
    flavour, _, _, _, grid, temps = job.args[:6]
    return SWEEP_WEIGHT[grid] * len(temps) * (2.5 if tables.scale_of(flavour) > 1 else 1.0)


def table_jobs(sizes, corners, build="build", grids=tables.SWEEPS):
    """One job a (device, process, grid), each at every table temperature of its process."""
    return set_jobs(table_sets(sizes, corners), build, grids)


def run_cells(cells, corners, build="build", workers=None, grids=tables.SWEEPS, extra=(),
              scheduler=None):
    """Device tables of every transistor size in the cells, for every process of the corners,
    and of the `extra` table sets."""
    # the corners are refused before any netlist is read
    process_temps(corners)
    sets = table_sets(devices_of(cells, build), corners) + list(extra)
    return run_sets(sets, build, workers, grids, scheduler)


def run_devices(sizes, corners, build="build", workers=None, grids=tables.SWEEPS, scheduler=None):
    """Device tables of (flavour, w, l) sizes, for every process of the corners."""
    return run_sets(table_sets(sizes, corners), build, workers, grids, scheduler)


def run_sets(sets, build="build", workers=None, grids=tables.SWEEPS, scheduler=None):
    """Device tables of table sets.

    A job that fails is printed and the others go on. Returns the results of the jobs that ran
    and {(flavour, w, l, process): error} of the devices whose sweep failed.
    """
    start = time.perf_counter()
    work = set_jobs(sets, build, grids)
    order = sorted(range(len(work)), key=lambda i: -_weight(work[i]))
    options = {"scheduler": scheduler} if scheduler else {}
    ran = run([work[i] for i in order], build=build, workers=workers, desc="device tables",
              keep_going=True, **options)
    outcome = [None] * len(work)
    for i, r in zip(order, ran):
        outcome[i] = r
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


# the W pairs of the off-grid check

# the table temperatures every pair is planned with, before temperature refinement
PAIR_PROCESS = "tt"
PAIR_TEMPERATURES = (-40.0, 27.0, 125.0)


@dataclass(frozen=True)
class Pair:
    """Two widths of one flavour in one model bin, at one L."""
    flavour: str
    widths: tuple
    l: float


def pair_temps(flavour):
    """A pair's table temperatures: the planned ones and those refinement added."""
    entry = tables.refined(flavour)
    added = [] if entry is None else [float(t) for t in entry["temperatures"]]
    return tuple(sorted(set(PAIR_TEMPERATURES) | set(added)))


def read_jobs_file(path):
    """The jobs file as TOML, refused with its path when missing or not TOML."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise JobError(f"jobs file not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise JobError(f"{path}: not TOML ({error})") from None


def pair_sets(pairs, wide_temps=PAIR_TEMPERATURES):
    """The table sets of the pairs at tt, AC and DC: the narrow width at `pair_temps`, which
    the temperature gate reads, and the wide one at `wide_temps`, which must hold the 27 C
    that the width gate reads."""
    wide_temps = tuple(sorted(float(t) for t in wide_temps))
    if 27.0 not in wide_temps:
        raise JobError(f"wide widths at {wide_temps} C: the width gate reads 27 C")
    found = []
    for p in pairs:
        narrow, wide = sorted(p.widths)
        found += [TableSet(p.flavour, narrow, p.l, PAIR_PROCESS, pair_temps(p.flavour), tables.GRIDS),
                  TableSet(p.flavour, wide, p.l, PAIR_PROCESS, wide_temps, tables.GRIDS)]
    return found


def pairs(path=None):
    """The [[pair]] entries of the jobs file, one a flavour, each checked to lie in one bin."""
    path = Path(path or JOBS_FILE)
    data = read_jobs_file(path)
    found = []
    try:
        for entry in data["pair"]:
            fl = kit.flavour(entry["flavour"])
            widths = tuple(sorted(float(w) for w in entry["widths"]))
            if len(widths) != 2 or widths[0] == widths[1]:
                raise ValueError(f"{fl.short}: a pair needs two different widths, not {widths}")
            pair = Pair(fl.name, widths, float(entry["l"]))
            tables.pair_bin(fl.name, widths, pair.l, f"{fl.short} pair")
            found.append(pair)
    except KeyError as error:
        raise JobError(f"{path} [[pair]]: no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise JobError(f"{path} [[pair]]: garbled entry ({error})") from None
    except (kit.KitError, tables.TableError) as error:
        raise JobError(f"{path} [[pair]]: {error}") from None
    names = [p.flavour for p in found]
    if len(set(names)) != len(names):
        raise JobError(f"{path} [[pair]]: a flavour has more than one pair")
    missing = sorted(set(kit.FLAVOURS) - set(names))
    if missing:
        raise JobError(f"{path} [[pair]]: no pair of {', '.join(missing)}")
    return found


# the default job and the CI sample

JOBS_FILE = Path(__file__).parent / "default.toml"


@dataclass(frozen=True)
class Plan:
    """A named job of the jobs file: its table sets, cells and Liberty corners.

    `corner_cells` holds ((corner, cells), ...) of Liberty written at other corners than
    `corners`, for fewer cells: the CI sample's inv_2 at ss and ff.
    """
    name: str
    sets: tuple
    cells: tuple
    corners: tuple
    corner_cells: tuple = ()


def libraries(cells, corners, corner_cells=None):
    """{corner: cells} of the Liberty written: every cell at `corners`, and the cells that
    `corner_cells` names at its further corners."""
    found = {corner: list(dict.fromkeys(cells)) for corner in dict.fromkeys(corners)}
    for corner, named in dict(corner_cells or {}).items():
        if corner in found:
            raise JobError(f"{corner} is given twice, once with every cell")
        found[corner] = list(dict.fromkeys(named))
    return found


def plan(name, path=JOBS_FILE):
    """The `default` job or the CI `sample` from the jobs file, every entry checked."""
    path = Path(path)
    data = read_jobs_file(path)
    if name not in data:
        raise JobError(f"{path} holds no job '{name}' (known: {', '.join(sorted(data))})")
    entry = data[name]
    where = f"{path} [{name}]"
    try:
        cells = tuple(entry["cells"])
        corners = tuple(entry["corners"])
        for corner in corners:
            kit.corner(corner)
        if "device" in entry:
            temps = tuple(float(t) for t in entry["temperatures"])
            sets = [TableSet(d["flavour"], float(w), float(l), process, temps)
                    for d in entry["device"] for w, l in d["sizes"]
                    for process in entry["processes"]]
        else:
            sets = []
            for group in entry["tables"]:
                grids = tuple(group.get("grids", tables.SWEEPS))
                if "corners" in group:
                    found = table_sets([tuple(x) for x in group["sizes"]], group["corners"])
                    sets += [TableSet(*astuple(s)[:5], grids) for s in found]
                else:
                    sets += [TableSet(f, float(w), float(l), group["process"],
                                      tuple(float(t) for t in group["temperatures"]), grids)
                             for f, w, l in group["sizes"]]
    except KeyError as error:
        raise JobError(f"{where}: no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise JobError(f"{where}: garbled entry ({error})") from None
    except kit.KitError as error:
        raise JobError(f"{where}: {error}") from None
    try:
        sets = merge_sets(sets + pair_sets(pairs(path), entry.get("wide_temperatures",
                                                               PAIR_TEMPERATURES)))
        for s in sets:
            devices.bin_for(s.flavour, s.w, s.l)
    except (kit.KitError, tables.TableError) as error:
        raise JobError(f"{where}: {error}") from None
    if not sets or not cells:
        raise JobError(f"{where}: no table sets or no cells")
    corner_cells = entry.get("corner_cells", {})
    if not isinstance(corner_cells, dict) or not all(
            isinstance(v, list) and v and all(isinstance(c, str) for c in v)
            for v in corner_cells.values()):
        raise JobError(f"{where}: corner_cells must map corners to lists of cells")
    try:
        for corner in corner_cells:
            kit.corner(corner)
    except kit.KitError as error:
        raise JobError(f"{where}: corner_cells: {error}") from None
    unknown = sorted({c for v in corner_cells.values() for c in v} - set(cells))
    if unknown:
        raise JobError(f"{where}: corner_cells names {', '.join(unknown)}, not among its cells")
    repeated = sorted(set(corner_cells) & set(corners))
    if repeated:
        raise JobError(f"{where}: corner_cells names {', '.join(repeated)}, a corner of every cell")
    return Plan(name, tuple(sets), cells, corners,
                tuple((c, tuple(v)) for c, v in corner_cells.items()))
