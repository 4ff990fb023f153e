"""The flint-cv command: one subcommand a stage, `run` for any cells and `sample` for the CI sample.

Every error of the package ends the command with one line on stderr and exit status 2. In
`run` and `sample` a cell that fails a stage or misses a gate is left out of the library
and the others go on; the check at the end says which pending rows the left-out cells need.
"""

import argparse
import shlex
import sys
import time
from dataclasses import replace
from pathlib import Path

from . import jobs, kit

SLICE_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor3_1")
SLICE_CORNERS = ("tt_025C_1v80",)


class Stages:
    """Prints the wall time, jobs and model loads of each stage as it ends, and all of them at
    the close."""

    def __init__(self):
        self.times = []

    def run(self, name, function, *args, **kwargs):
        start = time.monotonic()
        jobs_before, loads_before = jobs.totals.jobs, jobs.totals.loads
        print(f"== stage {name}", flush=True)
        result = function(*args, **kwargs)
        seconds = time.monotonic() - start
        count, loads = jobs.totals.jobs - jobs_before, jobs.totals.loads - loads_before
        self.times.append((name, seconds, count, loads))
        print(f"== stage {name}: {seconds:.1f} s, {count} jobs, {loads} loads", flush=True)
        return result

    def summary(self):
        print("== stage times")
        for name, seconds, count, loads in self.times:
            print(f"  {name:<26} {seconds:8.1f} s {count:5d} jobs {loads:5d} loads")
        print(f"  {'total':<26} {sum(t[1] for t in self.times):8.1f} s "
              f"{sum(t[2] for t in self.times):5d} jobs {sum(t[3] for t in self.times):5d} loads",
              flush=True)


class MissingInput(RuntimeError):
    pass


class TablesFailed(RuntimeError):
    pass


def one_line(error):
    return " ".join(str(error).split())


def require(cells, corner, build, logic_results=False, table_files=False):
    """Refuse to start a stage before the files it reads are there, saying which stage makes them."""
    from . import logic, netlist, tables
    names = " ".join(cells)
    for cell in cells:
        path = netlist.netlist_path(cell, build)
        if not path.exists():
            raise MissingInput(f"netlist not written yet: {path}; run `flint-cv netlist {names}` first")
        if logic_results and not logic.logic_path(cell, build).exists():
            raise MissingInput(f"logic not derived yet: {logic.logic_path(cell, build)}; run "
                               f"`flint-cv logic {names} --corner {corner}` first")
    if not table_files:
        return
    c = kit.corner(corner)
    for cell in cells:
        for device in netlist.load_cell(cell, build).devices:
            for temp in tables.corner_temps(device.flavour, corner):
                for grid in tables.GRIDS:
                    path = tables.table_path(device.flavour, device.w, device.l, c.process, temp,
                                             grid, build)
                    if not path.exists():
                        raise MissingInput(f"table file not found: {path} (for {cell} "
                                           f"{device.name}); run `flint-cv tables {names} "
                                           f"--corners {corner}` first")


def _logic_job(session, cell, corner, build):
    from . import logic
    logic.analyse(session, cell, corner, build)
    return cell


def _logic_deck(cell, corner, build):
    """The jobs.Deck of a cell's logic bench; none where the netlist cannot be read, so that
    the job itself fails with the reason."""
    from . import logic, netlist
    try:
        return jobs.Deck(*logic.deck_of(netlist.load_cell(cell, build), corner,
                                        netlist.netlist_path(cell, build)))
    except (netlist.NetlistError, kit.KitError):
        return None


# stages

def stage_netlist(cells, build):
    from . import netlist
    netlist.refuse_unknown_devices(cells)
    for cell in cells:
        print(f"  {netlist.write(cell, build)}")


def stage_logic(cells, corner, build, workers):
    """Logic of every cell; a cell whose analysis fails gets failure records in the later stages."""
    from . import logic, nldm, pincap
    require(cells, corner, build)
    work = [jobs.Job(f"logic-{corner}-{c}", _logic_job, (c, corner, build),
                     deck=_logic_deck(c, corner, build)) for c in cells]
    results = jobs.run(work, build, workers, desc="logic", keep_going=True)
    failed = {}
    for cell, result in zip(cells, results):
        if isinstance(result, jobs.Failed):
            failed[cell] = f"logic: {result.error}"
            pincap.write_failure(cell, corner, failed[cell], build)
            nldm.write_failure(cell, corner, failed[cell], build)
            print(f"  {cell}: left out, {failed[cell]}")
            continue
        function = logic.load(cell, build).function
        print(f"  {cell}: {', '.join(f'{o} = {f}' for o, f in function.items())}")
    return failed


def stage_tables(cells, corners, build, workers, grids=None, extra=()):
    """Tables of the cells' devices and of the `extra` table sets; returns {cell: what failed}
    for cells with a failed sweep, and raises if a sweep of an extra set failed."""
    from . import netlist, tables
    for corner in corners:
        require(cells, corner, build)
    _, failed = jobs.run_cells(cells, corners, build=build, workers=workers,
                               grids=grids or tables.SWEEPS, extra=extra)
    own = set(jobs.devices_of(cells, build))
    others = {key: error for key, error in failed.items() if key[:3] not in own}
    if others:
        raise TablesFailed(f"{len(others)} device table set(s) of the job failed: "
                           + "; ".join(f"{kit.flavour(f).short} {w:g}/{l:g} {p}: {e}"
                                       for (f, w, l, p), e in sorted(others.items())))
    hit = {}
    for cell in cells:
        for device in netlist.load_cell(cell, build).devices:
            for (flavour, w, l, process), error in failed.items():
                if (device.flavour, device.w, device.l) == (flavour, w, l):
                    hit.setdefault(cell, {})[process] = (f"device tables of {device.name} "
                                                         f"({w:g}/{l:g}, {process}): {error}")
    return hit


def parse_devices(words):
    """FLAVOUR:W:L words, W and L in um, as (flavour, w, l)."""
    found = []
    for word in words:
        parts = word.split(":")
        try:
            if len(parts) != 3:
                raise ValueError
            flavour, w, l = kit.flavour(parts[0]).name, float(parts[1]), float(parts[2])
        except ValueError:
            raise MissingInput(f"device '{word}' is not FLAVOUR:W:L with W and L in um") from None
        found.append((flavour, w, l))
    return found


def stage_analytic_check(cells, corner, build, workers, devices=None, reports=None):
    """The tables of the cells' devices (or of the devices named) held against the calculator."""
    from . import analytic, project
    if devices:
        c = kit.corner(corner)
        points = [(f, w, l, c.process, t) for f, w, l in devices for t in c.table_temps]
    else:
        require(cells, corner, build)
        points = analytic.check_devices(cells, corner, build)
    problems, record = analytic.check(points, corner, build, workers)
    command = command_line("flint-cv analytic --check")
    path = Path(reports or Path(build) / "reports") / "analytic.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(analytic.report(record, command, project.commit(build)))
    print(f"  {path}")
    return problems


CALCULATOR = ("tox", "cgso", "cgdo", "cgbo", "cj", "cjsw", "cjswg", "mj", "mjsw", "mjswg", "pb",
              "pbsw", "pbswg", "epsrox", "dlc", "dwc", "permod")


def stage_analytic(args):
    """The calculator's terms at one bias, for given parameters or for a sky130 device."""
    from . import analytic, spice
    if args.w is None or args.l is None:
        raise MissingInput("give --w and --l in um")
    given = {name: getattr(args, name) for name in CALCULATOR if getattr(args, name) is not None}
    if args.flavour:
        if given or args.vt is not None:
            raise MissingInput("--flavour reads every model parameter and Vt from ngspice; "
                               f"leave out --{', --'.join(sorted(given) or ['vt'])}")
        session = spice.Session(Path(args.build) / "runs" / "analytic")
        result = analytic.sky130(session, args.flavour, args.w, args.l, args.process, args.temp,
                                 [(args.vgs, args.vds, args.vsb)])
        found = result["points"][0]
        heading = (f"{kit.flavour(args.flavour).short} W {args.w:g} um L {args.l:g} um, bin "
                   f"{result['bin']}, {args.process} {args.temp:g} C, Vgs {args.vgs:g} V, Vds "
                   f"{args.vds:g} V, Vsb {args.vsb:g} V, Vt {found['vt']:.4g} V from ngspice")
    else:
        missing = [name for name in ("tox", "cgso", "cgdo", "cj", "cjsw")
                   if name not in given] + [name for name in ("ad", "as_", "pd", "ps", "vt")
                                            if getattr(args, name) is None]
        if missing:
            raise MissingInput("without --flavour the calculator needs "
                               f"--{', --'.join(m.rstrip('_') for m in missing)}")
        if "permod" in given:
            given["permod"] = int(given["permod"])
        params = analytic.Params(**given)
        geometry = analytic.Geometry(args.w * 1e-6, args.l * 1e-6, args.ad * 1e-12,
                                     args.as_ * 1e-12, args.pd * 1e-6, args.ps * 1e-6)
        found = analytic.terms(params, geometry, args.vgs, args.vds, args.vt, args.vsb)
        heading = (f"W {args.w:g} um L {args.l:g} um, Vgs {args.vgs:g} V, Vds {args.vds:g} V, "
                   f"Vsb {args.vsb:g} V, Vt {args.vt:g} V")
    for line in analytic.describe(found, heading):
        print(line)


def stage_pincap(cells, corner, build, workers, reports=None):
    from . import pincap
    require(cells, corner, build, table_files=True)
    require(cells, corner, build, logic_results=True)
    return pincap.run(cells, corner, build=build, workers=workers, reports=reports)


def pincap_run_key(cell, corner):
    """The pending row of a pin capacitance run that could not be measured."""
    return f"pincap-run:{cell}/{corner}"


def pincap_problems(cells, corner, build, pending=None):
    """Failed runs and gate misses in the pin capacitance results of the cells, printed.

    A gate miss is always a problem. A run that failed, for example on the three-frequency
    rule, is a problem unless the pending list holds its row (`pincap_run_key`), and such a
    row is a problem once the run succeeds.
    """
    from . import gates, pincap, project
    keys = {key for key, _ in project.read_pending(pending)}
    found = []
    for cell in cells:
        key = pincap_run_key(cell, corner)
        data = pincap.load_result(cell, corner, build)
        failed = gates.failed(cell, "pin capacitance", data)
        if failed and key in keys:
            print(f"  {failed[0]} (pending row {key})")
            continue
        if failed:
            found += [f"{line}; the pending list has no row {key}" for line in failed]
            continue
        if key in keys:
            found.append(f"{cell}: the pin capacitance run at {corner} succeeded, so nothing "
                         f"stands under the pending row {key}; remove the row")
        found += gates.pincap_misses(cell, corner, build)
    found = [f"pin capacitance {corner}: {line}" for line in found]
    for line in found:
        print(f"  {line}")
    return found


def stage_nldm(cells, corner, build, workers):
    from . import nldm
    require(cells, corner, build, logic_results=True)
    _, failed = nldm.run(cells, corner, build=build, workers=workers)
    return failed


def stage_liberty(cells, corner, build, workers=None, reports=None):
    """The library of the cells that meet every gate; the others are left out and named.

    Each cell that meets the pin capacitance and NLDM gates gets its own Liberty file, and the
    transient charge check then runs on every pin that file gives a capacitance. The merged
    library holds the cells that meet every gate. Returns {cell: what it misses}.
    """
    from . import charge, gates, liberty
    candidates, left_out = gates.sort(cells, corner, build, charge_check=False)
    written = liberty.write_cells(candidates, corner, build)
    for cell, result in written.items():
        if isinstance(result, liberty.LibertyError):
            left_out[cell] = [f"{cell}: {one_line(result)}"]
        else:
            print(f"  {result}")
    checked = [c for c in candidates if c not in left_out]
    if checked:
        charge.run(checked, corner, build, workers, reports)
    good, missed = gates.sort(checked, corner, build)
    left_out.update(missed)
    left_out = {cell: left_out[cell] for cell in cells if cell in left_out}
    for cell, problems in left_out.items():
        liberty.remove(cell, corner, build)
        print(f"  left out {cell}: {'; '.join(problems)}")
    for cell in good:
        for key, lines in gates.left_out_groups(cell, corner, build):
            print(f"  left out of {cell}: {lines[0]} (pending row {key})")
    merged = liberty.merged_path(corner, build)
    if not good:
        merged.unlink(missing_ok=True)
        print(f"  no cell of {', '.join(cells)} meets its gates at {corner}, so no library is "
              f"written and {merged} is removed")
        return left_out
    print(f"  {liberty.write_merged(good, corner, build)}")
    others = liberty.not_merged(good, corner, build)
    if others:
        print(f"  the merged library holds only {', '.join(good)}; the per-cell files of "
              f"{', '.join(others)} in {build}/lib/{corner} are not in it")
    return left_out


def points_of(sets):
    """(flavour, w, l, process, temp) of every table of the sets."""
    return [(s.flavour, s.w, s.l, s.process, t) for s in sets for t in s.temps]


def stage_invariants(sets, build, reports=None, stale=False):
    """The region and charge rules on every written table of the sets; returns the problems.

    With `stale`, which only the default job sets, a pending invariant row whose rule every
    table of its flavour meets is a problem too.
    """
    from . import invariants
    command = command_line("flint-cv invariants")
    path = Path(reports or Path(build) / "reports") / "invariants.md"
    return invariants.main_check(points_of(sets), build, report_path=path, command=command,
                                 stale=stale)


# the arguments `main` was given, which reports name as the command that made them
ARGUMENTS = []


def command_line(default="flint-cv"):
    return shlex.join(["flint-cv"] + ARGUMENTS) if ARGUMENTS else default


def stage_cin(build, workers, reports=None, corners=None, pairs=True, ramp=True):
    """The inverter input-capacitance sweeps; returns the problems."""
    from . import cin
    return cin.run(build, workers, reports, command_line(), corners, pairs, ramp)


def stage_verify(build, workers, reports=None):
    """The off-grid gate of every flavour's W pair; returns the problems."""
    from . import verify
    path = Path(reports or Path(build) / "reports") / "verify.md"
    return verify.run_gate(jobs.pairs(), build, workers, path, command_line())


def plot_devices(sets):
    """Per flavour, the first size with a tt table at 27 C and the processes it has at 27 C."""
    chosen = {}
    for s in sets:
        if s.process == "tt" and 27.0 in s.temps and s.flavour not in chosen:
            chosen[s.flavour] = (s.w, s.l)
    return [(f, w, l, tuple(s.process for s in sets
                            if (s.flavour, s.w, s.l) == (f, w, l) and 27.0 in s.temps))
            for f, (w, l) in chosen.items()]


def stage_plots(sets, build):
    from . import report
    for path in report.cgg_plots(plot_devices(sets), build, Path(build) / "reports"):
        print(f"  {path}")


def stage_bench(args):
    from . import bench
    fl = kit.flavour(args.flavour)
    found = bench.run(fl.name, args.w, args.l, args.process, args.temp, args.build)
    for line in bench.describe(found, f"{fl.short} {args.w:g}/{args.l:g} {args.process} "
                                      f"{args.temp:g} C"):
        print(line)
    return found


def stage_compare(cells, corners, build, reports=None, signoff=None, corner_cells=None):
    """The comparison report of every corner; returns the gate's problems."""
    from . import compare
    return compare.run(cells, corners, build, reports, signoff, command_line(), corner_cells)


SDF_KEY = "sdf-readback:{design}/{library}"


def three_state_ends(record, top):
    """{"arcs": {"INST/EN -> INST/OUT"}, "endpoints": {PORT}} of the three-state outputs of a
    mapped or checked design: each enable arc and the output port it drives."""
    from . import mapping
    cells = mapping.library_cells(record.liberty)
    design = mapping.Design(record.design, Path(record.netlist), top)
    module = mapping.inspect(design, cells, record.liberty, record.run / "ends")
    ports = {bit: name for name, port in module.get("ports", {}).items()
             if port["direction"] == "output" for bit in port["bits"]}
    arcs, endpoints = set(), set()
    for name, instance in module.get("cells", {}).items():
        cell = cells.get(instance["type"])
        if cell is None:
            continue
        for pin, enable in cell.three_state.items():
            for control in cell.inputs:
                if mapping.depends(cell, enable, control):
                    arcs.add(f"{name}/{control} -> {name}/{pin}")
            endpoints.update(ports[b] for b in instance["connections"].get(pin, []) if b in ports)
    return {"arcs": arcs, "endpoints": endpoints}


def place_and_read_back(record, top, sdc, build, pending):
    """Place a mapped design, write its SPEF and SDF and read the SDF back; returns the report's
    entry and the problem, if any. Endpoints of three-state outputs are left out of the SDF
    comparison only where the pending list holds the design's row (OpenSTA's SDF writer)."""
    from . import mapping, placement
    key = SDF_KEY.format(design=record.design, library=record.library)
    folder = Path(build) / "placement" / record.design / record.library
    try:
        if sdc is None:
            raise placement.PlacementError(f"{record.design} has no SDC file beside it; give "
                                           "--sdc")
        placed = placement.place(record.netlist, top, record.liberty, folder)
        ends = three_state_ends(record, top)
        found = placement.sdf_readback(record.liberty, record.netlist, top, placed["spef"], sdc,
                                       folder, ends if key in pending else None)
    except (placement.PlacementError, mapping.MappingError) as error:
        message = one_line(error)
        if key not in pending and "unannotated" in message:
            message += f" (three-state arcs stand in the pending list only under {key})"
        return {"worst_arrival_ns": None, "readback": f"fail: {message}"}, \
            f"{record.design} with {record.library}: {message}"
    entry = {"worst_arrival_ns": found["worst_arrival_ns"], "readback": "pass",
             "worst_difference_ps": found["worst_difference_ps"], "left_out": found["left_out"],
             "spef": placed["spef"], "sdf": found["sdf"]}
    return entry, None


def stage_map(libs, design, top, build, reports=None, sdc=None):
    """The designs mapped onto each library and proved, placed, and their SDF read back; exits
    1 when any of them fails."""
    from . import mapping, project
    if bool(design) != bool(top):
        raise MissingInput("--design and --top go together")
    if sdc and not design:
        raise MissingInput("--sdc goes with --design")
    designs = [mapping.user_design(design, top)] if design else list(mapping.DESIGNS)
    tops = {d.name: d.top for d in designs}
    sdcs = {d.name: Path(sdc) if sdc else d.sdc for d in designs}
    for path in sdcs.values():
        if path is not None and not path.exists():
            raise MissingInput(f"constraints not found: {path}")
    libraries = [Path(l) for l in libs] if libs else mapping.default_libraries(build)
    for path in libraries:
        if not path.exists():
            raise MissingInput(f"library not found: {path}")
    pending = dict(project.read_pending())
    records = mapping.map_all(designs, libraries, build)
    results, problems = {}, []
    for r in records:
        if r.error:
            problems.append(f"{r.design} with {r.library}: {r.error}")
            print(f"  {r.design} with {r.library}: failed: {r.error}")
            continue
        entry, problem = place_and_read_back(r, tops[r.design], sdcs[r.design], build, pending)
        results[(r.design, r.library)] = entry
        if problem:
            problems.append(problem)
        left = (f", {', '.join(entry['left_out'])} left out of the SDF comparison under "
                f"{SDF_KEY.format(design=r.design, library=r.library)}"
                if entry.get("left_out") else "")
        arrival = ("none" if entry["worst_arrival_ns"] is None
                   else f"{entry['worst_arrival_ns']:.3f} ns")
        print(f"  {r.design} with {r.library}: {sum(r.cells.values())} cells, area {r.area:.3f}, "
              f"{r.equivalence}, worst arrival {arrival}, read-back {entry['readback']}{left}")
    used = {SDF_KEY.format(design=r.design, library=r.library) for r in records
            if results.get((r.design, r.library), {}).get("left_out")}
    stale = sorted(k for k in pending if k.startswith("sdf-readback:") and k not in used
                   and any(k == SDF_KEY.format(design=r.design, library=r.library)
                           for r in records))
    problems += [f"pending row {k} stands, but no endpoint of its design was left out" for k in stale]
    text = mapping.report(records, command_line("flint-cv map"), project.commit(build),
                          {k: {"worst_arrival_ns": v["worst_arrival_ns"], "readback": v["readback"]}
                           for k, v in results.items()})
    text += readback_notes(records, results, pending)
    path = Path(reports or Path(build) / "reports") / "mapping.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"  {path}")
    return problems


def stage_designs(libraries, build, reports=None):
    """The designs mapped, placed and read back with every merged library of a job's run."""
    if not libraries:
        return ["designs: no merged library was written, so no design could be mapped"]
    problems = stage_map([str(p) for p in libraries], None, None, build, reports)
    for line in problems:
        print(f"  {line}")
    return problems


def stage_paths(libs, design, top, build, reports=None, sdc=None, workers=None,
                nets_only=False, misses=None):
    """The timed paths of the designs with each library, OpenSTA against ngspice; returns the
    problems, the gate's miss among them. With `nets_only`, only the deck's capacitance on
    every net against OpenSTA's report_net, and no report. A dict `misses` takes the gate's
    miss of each library instead, as {library: (worst entry, |error|)}, so that a run can leave
    that corner out."""
    from . import mapping, paths, project
    if bool(design) != bool(top):
        raise MissingInput("--design and --top go together")
    if sdc and not design:
        raise MissingInput("--sdc goes with --design")
    designs = [mapping.user_design(design, top)] if design else list(mapping.DESIGNS)
    if sdc:
        if not Path(sdc).exists():
            raise MissingInput(f"constraints not found: {sdc}")
        sdcs = {designs[0].name: Path(sdc)}
    else:
        sdcs = {d.name: d.sdc for d in designs}
    libraries = [Path(l) for l in libs] if libs else mapping.default_libraries(build)
    for path in libraries:
        if not path.exists():
            raise MissingInput(f"library not found: {path}")
    corners = {path: paths.corner_of(path) for path in libraries}
    command = command_line("flint-cv paths")
    commit = project.commit(build)
    problems = []
    for liberty in libraries:
        corner = corners[liberty]
        results = []
        for d in designs:
            try:
                if nets_only:
                    result = paths.prepare(d, liberty, corner, build, sdc=sdcs[d.name]).result
                else:
                    result = paths.run(d, liberty, corner, build, workers, sdc=sdcs[d.name])
            except Exception as error:
                if not type(error).__module__.startswith("flintcv"):
                    raise
                result = paths.Result(d.name, liberty.stem, corner, None, None,
                                      problems=[one_line(error)])
            results.append(result)
            if nets_only:
                print(f"  {d.name} with {liberty.stem}: {len(result.capacitance)} nets held "
                      f"against OpenSTA's report_net, {len(result.problems)} problem(s)")
                problems += [f"{corner}: {d.name} with {liberty.stem}: {p}"
                             for p in result.problems]
                continue
            worst = (f", worst error {max(abs(e.error) for e in result.entries):.2%}"
                     if result.entries else "")
            print(f"  {d.name} with {liberty.stem}: {len(result.entries)} paths run, "
                  f"{len(result.problems)} problem(s){worst}")
        if nets_only:
            continue
        found = paths.problems(results, gate=misses is None)
        problems += [f"{corner}: {p}" for p in found]
        second, error = None, None
        try:
            second = second_simulation(results, liberty, designs, sdcs, build)
        except Exception as caught:
            if not type(caught).__module__.startswith("flintcv"):
                raise
            error = one_line(caught)
            problems.append(f"{corner}: {error}")
        worst, figure = paths.summary(results)
        if misses is not None and worst is not None and not paths.passes(figure):
            misses[liberty] = (worst, figure)
        written = paths.write_report(results, corner, command, commit,
                                     Path(reports or Path(build) / "reports"), second, error)
        print(f"  {written}")
    return problems


def second_simulation(results, liberty, designs, sdcs, build):
    """OpenSTA's write_path_spice deck of one path against its whole-design run, on the first
    design in order that has a path where both set the same side levels; raises past 3%."""
    from . import path_spice
    tops = {d.name: d.top for d in designs}
    reasons = []
    for result in results:
        if not result.entries:
            continue
        folder = Path(build) / "paths" / result.design / result.library / "path_spice"
        try:
            second = path_spice.second_simulation(result, liberty, tops[result.design],
                                                  sdcs[result.design], folder, build)
        except path_spice.SecondSimulationError as error:
            if "no second simulation runs" not in str(error):
                raise
            reasons.append(str(error))
            continue
        print(f"  second simulation on {result.design}: OpenSTA's deck {second.deck:.4f} ns, "
              f"the whole-design run {second.design:.4f} ns, {second.error:+.2%}")
        return path_spice.check(second)
    raise path_spice.SecondSimulationError("second simulation: " + ("; ".join(reasons) or
                                           "no design has a path that was run"))


def stage_run_paths(libraries, build, workers, reports=None):
    """The timed paths of a job's run with every merged library. A corner whose worst path
    misses the gate is left out: its library moves to BUILD/lib/left_out/, and the pending
    list must hold the corner's row with the figure."""
    from . import paths, project
    if not libraries:
        return ["paths: no merged library was written, so no path could be timed"]
    rows = dict(project.read_pending())
    misses = {}
    problems = stage_paths([str(p) for p in libraries], None, None, build, reports,
                           workers=workers, misses=misses)
    for liberty in libraries:
        liberty = Path(liberty)
        corner = paths.corner_of(liberty)
        key = paths.corner_key(corner)
        if liberty in misses:
            worst, figure = misses[liberty]
            moved = paths.leave_out(liberty)
            print(f"left out at {corner}: the library, worst path error {figure:.2%} on "
                  f"{worst.path.label}, moved to {moved}, pending row {key}")
            if key not in rows:
                problems.append(f"{corner}: the worst timed path is {figure:.2%} off ngspice on "
                                f"{worst.path.label}, so {liberty.name} is left out, and the "
                                f"pending list has no row {key}; add it with the figure as its "
                                "reason")
        else:
            stale = liberty.parent / "left_out" / liberty.name
            if stale.exists():
                stale.unlink()
        if liberty not in misses and key in rows:
            problems.append(f"{corner}: every timed path is within the gate, so nothing stands "
                            f"under the pending row {key}; remove the row")
    for line in problems:
        print(f"  {line}")
    return problems


def readback_notes(records, results, pending):
    """The report's section on SDF read-back: the worst difference of each pair and each
    endpoint left out with the pending row that stands for it."""
    lines = ["", "## SDF read back", "",
             "OpenROAD places each design on the kit's tech and cell LEF, routes it globally and "
             "writes its SPEF. OpenSTA reads the library, the netlist, the SPEF and the SDC, "
             "writes the SDF with six digits, and a fresh session reads the SDF alone. The ten "
             "worst arrivals of the two sessions must agree within 1 ps.", "",
             "| design | library | worst difference (ps) | left out |", "|---|---|---|---|"]
    for r in records:
        entry = results.get((r.design, r.library))
        if entry is None or "worst_difference_ps" not in entry:
            continue
        key = SDF_KEY.format(design=r.design, library=r.library)
        left = (f"{', '.join(entry['left_out'])} ({key}: {pending[key]})"
                if entry["left_out"] else "none")
        lines.append(f"| {r.design} | {r.library} | {entry['worst_difference_ps']:.4f} | {left} |")
    return "\n".join(lines) + "\n"


def stage_check(cells, corner, build):
    """The problems the gate check finds, printed; the caller decides the exit."""
    from . import gates
    problems = gates.check(cells, corner, build)
    for line in problems:
        print(f"  {line}")
    if not problems:
        print("  every written cell meets its gates, every left-out cell stands on the pending "
              "list, and the list holds no accuracy row")
    return problems


def characterise(cells, corners, build, workers, sets=(), reports=None, stale=False,
                 pincap_cells=(), pincap_corners=(), corner_cells=None, path_corners=()):
    """Every stage for the cells at every corner, each cell on its own from the tables stage on.

    With table sets (the default job or the CI sample), their tables are swept in the same
    stage, and the invariants and Cgg plots run on them before the cells' stages. The pincap
    cells get the logic and pin capacitance stages at the pincap corners on top, and a failed
    run or a gate miss of any cell in those stages fails the command. `corner_cells` maps
    further corners to the cells whose Liberty is written there too, and the paths stage
    times the libraries of `path_corners`, or of every corner written when it is empty.
    """
    from . import gates, pincap, tables
    stages = Stages()
    cells = list(dict.fromkeys(cells))
    written_at = jobs.libraries(cells, corners, corner_cells)
    corner_cells = {c: v for c, v in written_at.items() if c not in corners}
    pincap_cells = list(dict.fromkeys(pincap_cells))
    pincap_corners = list(dict.fromkeys(pincap_corners))
    if bool(pincap_cells) != bool(pincap_corners):
        raise MissingInput("pincap cells and pincap corners go together, and one of them is empty")
    every_cell = list(dict.fromkeys(cells + pincap_cells + sum(corner_cells.values(), [])))
    every_corner = list(dict.fromkeys(list(corners) + list(corner_cells) + pincap_corners))
    for corner in every_corner:
        kit.corner(corner)
    stages.run("netlist", stage_netlist, every_cell, build)

    # the pincap cells' devices at the pincap corners, on the grids the prediction reads
    extra = list(sets)
    if pincap_cells:
        extra += [replace(s, grids=tables.GRIDS) for s in
                  jobs.table_sets(jobs.devices_of(pincap_cells, build), pincap_corners)]
    for corner, named in corner_cells.items():
        extra += [replace(s, grids=tables.GRIDS) for s in
                  jobs.table_sets(jobs.devices_of(named, build), [corner])]
    no_tables = stages.run("tables", stage_tables, every_cell, corners, build, workers, extra=extra)
    problems = []
    if sets:
        problems += stages.run("invariants", stage_invariants, sets, build, reports, stale)
        stages.run("plots", stage_plots, sets, build)
        problems += stages.run("verify", stage_verify, build, workers, reports)
        problems += stages.run("cin", stage_cin, build, workers, reports)
    for corner in corners:
        measured = [c for c in cells if kit.corner(corner).process not in no_tables.get(c, {})]
        if measured:
            problems += stages.run(f"analytic {corner}", stage_analytic_check, measured, corner,
                                   build, workers)

    left_out = {}
    for corner in every_corner:
        written = written_at.get(corner, [])
        swept = list(dict.fromkeys(written + (pincap_cells if corner in pincap_corners else [])))
        failed = stages.run(f"logic {corner}", stage_logic, swept, corner, build, workers)
        running = [c for c in swept if c not in failed]
        measured = []
        for cell in running:
            error = no_tables.get(cell, {}).get(kit.corner(corner).process)
            if error:
                pincap.write_failure(cell, corner, error, build)
                print(f"  {cell}: no pin capacitance at {corner}, {error}")
            else:
                measured.append(cell)
        if measured:
            stages.run(f"pincap {corner}", stage_pincap, measured, corner, build, workers)
        if corner in pincap_corners:
            problems += pincap_problems(pincap_cells, corner, build)
        if not written:
            continue
        running = [c for c in written if c not in failed]
        if running:
            stages.run(f"nldm {corner}", stage_nldm, running, corner, build, workers)
        left_out[corner] = stages.run(f"liberty {corner}", stage_liberty, written, corner, build,
                                      workers)
    problems += sum((stages.run(f"check {corner}", stage_check, named, corner, build)
                     for corner, named in written_at.items()), [])
    if sets:
        from . import liberty
        libraries = [liberty.merged_path(c, build) for c in written_at
                     if liberty.merged_path(c, build).exists()]
        problems += stages.run("designs", stage_designs, libraries, build, reports)
        timed = [p for p in libraries
                 if not path_corners or p.stem.removeprefix("flint_cv__") in path_corners]
        problems += stages.run("paths", stage_run_paths, timed, build, workers, reports)
    stages.summary()
    for corner, cells_out in left_out.items():
        for cell, misses in cells_out.items():
            print(f"left out at {corner}: {cell}, pending row {gates.pending_key(cell, corner)}: "
                  f"{'; '.join(misses)}")
    if problems:
        raise SystemExit(f"check: {len(problems)} problem(s)")


def characterise_job(args):
    """`run` and `sample`: the named job of the jobs file, or the cells and corners given."""
    name = "sample" if args.command == "sample" else "default"
    if args.command == "run" and args.cells:
        characterise(args.cells, args.corners or list(SLICE_CORNERS), args.build, args.workers)
        return
    plan = jobs.plan(name)
    pincap_cells, pincap_corners = pincap_plan(name)
    print(f"== job {name}: {len(plan.sets)} table sets, "
          f"{sum(len(s.temps) for s in plan.sets)} temperatures of tables, cells "
          f"{', '.join(plan.cells)} at {', '.join(args.corners or plan.corners)}", flush=True)
    corner_cells = {} if args.corners else dict(plan.corner_cells)
    for corner, named in corner_cells.items():
        print(f"== Liberty of {', '.join(named)} at {corner} as well", flush=True)
    if pincap_cells:
        print(f"== pin capacitance of {', '.join(pincap_cells)} at {', '.join(pincap_corners)}",
              flush=True)
    characterise(plan.cells, args.corners or plan.corners, args.build, args.workers, plan.sets,
                 args.reports, stale=name == "default", pincap_cells=pincap_cells,
                 pincap_corners=pincap_corners, corner_cells=corner_cells,
                 path_corners=() if args.corners else plan.path_corners)


def pincap_plan(name, path=None):
    """The `pincap_cells` and `pincap_corners` of a job in the jobs file, both or neither."""
    path = Path(path or jobs.JOBS_FILE)
    try:
        entry = jobs.read_jobs_file(path)[name]
    except KeyError:
        raise jobs.JobError(f"{path} holds no job '{name}'") from None
    cells, corners = entry.get("pincap_cells", []), entry.get("pincap_corners", [])
    where = f"{path} [{name}]"
    if not (isinstance(cells, list) and isinstance(corners, list)
            and all(isinstance(x, str) for x in cells + corners)):
        raise jobs.JobError(f"{where}: pincap_cells and pincap_corners must be lists of names")
    if bool(cells) != bool(corners):
        raise jobs.JobError(f"{where}: pincap_cells and pincap_corners go together, and one of "
                            "them is missing or empty")
    try:
        for corner in corners:
            kit.corner(corner)
    except kit.KitError as error:
        raise jobs.JobError(f"{where}: {error}") from None
    return tuple(cells), tuple(corners)


# arguments

def parser():
    top = argparse.ArgumentParser(prog="flint-cv", description=__doc__.splitlines()[0])
    top.add_argument("--build", default="build", help="build folder (default: build)")
    top.add_argument("--workers", type=int, default=None, help="worker processes")
    top.add_argument("--scheduler", default=None, metavar="ADDRESS",
                     help="run the jobs on the Dask cluster of this scheduler address")
    # the same options after the subcommand; SUPPRESS keeps the value given before it
    common = argparse.ArgumentParser(add_help=False, argument_default=argparse.SUPPRESS)
    common.add_argument("--build", help="build folder (default: build)")
    common.add_argument("--workers", type=int, help="worker processes")
    common.add_argument("--scheduler", metavar="ADDRESS",
                        help="run the jobs on the Dask cluster of this scheduler address")
    sub = top.add_subparsers(dest="command", required=True)

    def stage(name, text, description):
        return sub.add_parser(name, help=text, description=description, parents=[common])

    def with_cells(p, corner=True):
        p.add_argument("cells", nargs="*", default=list(SLICE_CELLS))
        if corner:
            p.add_argument("--corner", default=SLICE_CORNERS[0], choices=sorted(kit.CORNERS))
        return p

    with_cells(stage("netlist", "write the cells' netlists from the kit CDL",
                     "Reads the kit CDL and writes BUILD/netlist/CELL.spice for every cell."),
               corner=False)
    for name, text, description in (
            ("logic", "truth table, function and arcs of the cells",
             "Reads the cells' netlists and writes BUILD/logic/CELL.json."),
            ("nldm", "NLDM delay and slew tables of every arc",
             "Reads the cells' netlists and logic and writes BUILD/nldm/CORNER/CELL.json."),
            ("liberty", "Liberty files of the cells that meet their gates",
             "Reads the pincap, NLDM and logic results and writes each cell's "
             "BUILD/lib/CORNER/CELL.lib. It then runs the transient charge check of every "
             "written pin, writes BUILD/charge/CORNER/CELL.json and "
             "BUILD/reports/charge_CORNER.md, and writes the merged "
             "BUILD/lib/flint_cv__CORNER.lib of the cells that meet every gate."),
            ("check", "every problem the gates find",
             "Reads the pincap, NLDM, charge and logic results, the merged library and "
             "signoff/pending, and prints every problem.")):
        p = with_cells(stage(name, text, description))
        if name == "liberty":
            p.add_argument("--reports", default=None,
                           help="folder for charge_CORNER.md (default: BUILD/reports)")
    p = with_cells(stage("pincap", "pin capacitance of the cells",
                         "Reads the cells' netlists, logic and device tables and writes "
                         "BUILD/pincap/CORNER/CELL.json and BUILD/reports/pincap_CORNER.md."))
    p.add_argument("--reports", default=None,
                   help="folder for the report (default: BUILD/reports; reports/ is the committed one)")
    p = with_cells(stage("tables", "the device tables of the cells' transistors",
                         "Reads the cells' netlists, or the sizes given with --devices, and "
                         "writes BUILD/tables/PROCESS/TEMPC/*.npz (AC, DC) and *.csv "
                         "(junction) with their JSON sidecars, and the junction sweeps' cache "
                         "under BUILD/cache."), corner=False)
    p.add_argument("--corners", nargs="+", default=list(SLICE_CORNERS), choices=sorted(kit.CORNERS))
    p.add_argument("--grids", nargs="+", choices=["ac", "dc", "junction"], default=None,
                   help="sweep only these (default: all three)")
    p.add_argument("--devices", nargs="+", metavar="FLAVOUR:W:L", default=None,
                   help="sweep these devices (W and L in um) in place of the cells' own")
    p.add_argument("--job", choices=["default", "sample"], default=None,
                   help="sweep every table set of this job of flintcv/default.toml")
    p = stage("invariants", "the region and charge rules on written device tables",
              "Reads the device tables of a job of flintcv/default.toml, or of the devices "
              "given at the corners given, and signoff/pending, and writes "
              "BUILD/reports/invariants.md. Exits 1 on a broken rule that the pending list "
              "does not hold.")
    p.add_argument("--job", choices=["default", "sample"], default="sample")
    p.add_argument("--devices", nargs="+", metavar="FLAVOUR:W:L", default=None,
                   help="these devices at the table temperatures of --corners, in place of a job")
    p.add_argument("--corners", nargs="+", default=list(SLICE_CORNERS), choices=sorted(kit.CORNERS))
    p.add_argument("--reports", default=None, help="folder for invariants.md")
    p = stage("cin", "input capacitance of inverters against Vin, its minimum and maximum",
              "Sweeps the input of inv_2 at the three Liberty corners and of two-device "
              "inverters (the 1.8 V and 5 V pairs, Wn = 1 and 2 um, k = 2 and 3) from 0 to VDD, "
              "locates the minimum and maximum, predicts inv_2's from the device tables, runs "
              "a slow ramp on inv_2 at tt as a second simulation, and writes "
              "BUILD/cin/cin.json, BUILD/reports/cin.md and BUILD/reports/cin_INVERTER.png. "
              "Exits 1 on a problem.")
    p.add_argument("--corners", nargs="+", default=None, choices=sorted(kit.CORNERS),
                   help="inv_2 at these corners only (default: the three)")
    p.add_argument("--no-pairs", action="store_true", help="leave out the two-device inverters")
    p.add_argument("--no-ramp", action="store_true", help="leave out the slow ramp")
    p.add_argument("--reports", default=None, help="folder for cin.md")
    stage("refine", "refine each flavour's grid axes and table temperatures",
          "Runs the narrow W of each flavour's [[pair]] of flintcv/default.toml directly at the "
          "centres of its grid intervals and temperature intervals, and writes the points and "
          "temperatures where the tables miss to flintcv/refined.toml, which every sweep "
          "reads. Sweeps that pair's tables at tt on the way.")
    p = stage("verify", "the off-grid gate of the device tables",
              "Reads the W pairs' tables at tt, runs each flavour directly at points that no "
              "grid holds (voltage, temperature and width), and writes BUILD/verify/gate.json "
              "and BUILD/reports/verify.md. Exits 1 when a flavour misses or its gate did "
              "not run.")
    p.add_argument("--reports", default=None, help="folder for verify.md")
    p = stage("bench", "the cost of the batched AC deck against bare AC analyses",
              "Sweeps one device with the batched AC deck and with one bare single-excitation "
              "AC analysis a bias, in run folders under BUILD/runs, and prints the cost of "
              "each and their ratio. Writes no table.")
    p.add_argument("--flavour", default="sky130_fd_pr__nfet_01v8")
    p.add_argument("--w", type=float, default=0.65, help="W in um")
    p.add_argument("--l", type=float, default=0.15, help="L in um")
    p.add_argument("--process", default="tt", choices=list(kit.PROCESSES))
    p.add_argument("--temp", type=float, default=27.0, help="temperature in C (default 27)")
    p = with_cells(stage("analytic", "the analytic calculator, or with --check the tables held "
                                     "against it",
                         "Prints the calculator's terms for one device, or with --check reads "
                         "the device tables and writes BUILD/reports/analytic.md."))
    p.add_argument("--check", action="store_true",
                   help="hold the tables of the cells' devices against the calculator")
    p.add_argument("--devices", nargs="+", metavar="FLAVOUR:W:L", default=None,
                   help="with --check: these devices in place of the cells' own")
    p.add_argument("--reports", default=None, help="with --check: folder for analytic.md")
    p.add_argument("--flavour", help="a sky130 flavour, whose bin parameters ngspice gives")
    p.add_argument("--w", type=float, help="W in um")
    p.add_argument("--l", type=float, help="L in um")
    p.add_argument("--process", default="tt", choices=list(kit.PROCESSES))
    p.add_argument("--temp", type=float, default=27.0, help="temperature in C (default 27)")
    for name in ("vgs", "vds", "vsb"):
        p.add_argument(f"--{name}", type=float, default=0.0, help=f"{name} in V, own frame")
    p.add_argument("--vt", type=float, help="Vt in V, without --flavour")
    for name in CALCULATOR:
        p.add_argument(f"--{name}", type=float, help="model parameter in SI units")
    p.add_argument("--ad", type=float, help="drain area in um2")
    p.add_argument("--as", dest="as_", type=float, help="source area in um2")
    p.add_argument("--pd", type=float, help="drain perimeter in um")
    p.add_argument("--ps", type=float, help="source perimeter in um")
    p = with_cells(stage("compare", "the comparison report against the kit and direct runs",
                         "Reads signoff's reference table and report.json, the cells' pin "
                         "capacitance and NLDM results at each corner and the kit's tt Liberty, "
                         "and writes compare_CORNER.md and the histograms "
                         "BUILD/reports/compare_CORNER_*.png. Exits 1 when the pin capacitance "
                         "median misses its bound, and 2 when an input is missing or garbled."),
                   corner=False)
    p.add_argument("--corners", nargs="+", default=list(SLICE_CORNERS), choices=sorted(kit.CORNERS))
    p.add_argument("--reports", default=None,
                   help="folder for compare_CORNER.md (default: BUILD/reports)")
    p.add_argument("--signoff", default=None, metavar="FOLDER",
                   help="signoff's output folder (default: BUILD/signoff/flint-cv)")
    p.add_argument("--job", choices=["default", "sample"], default=None,
                   help="the cells and corners of this job of flintcv/default.toml, in place "
                        "of those given")
    p = stage("map", "map the designs onto the written libraries with Yosys and prove them",
              "Maps the RTL of flintcv/designs/alu4.v with Yosys and ABC onto every merged "
              "library BUILD/lib/flint_cv__*.lib, or onto the libraries given, proves each "
              "mapped netlist equivalent to the RTL with the cells' functions read from the "
              "same library, and checks against each library the structural chain of its "
              "own cells (flintcv/designs/chain.v is the nine-cell one), written under "
              "BUILD/mapping/chain/LIBRARY/. Each design is then placed with OpenROAD, which "
              "writes its DEF and SPEF under BUILD/placement/, and OpenSTA writes its SDF and "
              "reads it back. With --design and --top it maps that Verilog instead; a netlist of "
              "library cells alone is checked, not mapped. Writes BUILD/mapping/DESIGN/LIBRARY/ "
              "and BUILD/reports/mapping.md. Exits 1 when a mapping, a proof, a placement or a "
              "read-back fails.")
    p.add_argument("--libs", nargs="+", default=None, metavar="LIB",
                   help="Liberty files (default: BUILD/lib/flint_cv__*.lib)")
    p.add_argument("--design", default=None, metavar="FILE", help="a Verilog file of your own")
    p.add_argument("--top", default=None, metavar="NAME", help="its top module, with --design")
    p.add_argument("--sdc", default=None, metavar="FILE",
                   help="its constraints, with --design (default: the .sdc file beside it)")
    p.add_argument("--reports", default=None,
                   help="folder for mapping.md (default: BUILD/reports; reports/ is the "
                        "committed one)")
    p = stage("paths", "time the designs' worst paths in OpenSTA and in ngspice",
              "Maps and places each design (flintcv/designs/alu4.v and the chain of the "
              "library's own cells) with every merged library BUILD/lib/flint_cv__*.lib, or "
              "with the libraries given, takes OpenSTA's ten worst paths to a rising and to a "
              "falling output, finds a sensitising vector for each and times it again at that "
              "vector, and runs each path in ngspice on the whole design with its SPEF. Writes "
              "BUILD/reports/paths_CORNER.md and paths_CORNER.png. Exits 1 when a path has no "
              "vector, a run fails, a net's capacitance in the deck is off OpenSTA's, or the "
              "worst |OpenSTA / ngspice - 1| is past 10%.")
    p.add_argument("--libs", nargs="+", default=None, metavar="LIB",
                   help="Liberty files (default: BUILD/lib/flint_cv__*.lib)")
    p.add_argument("--design", default=None, metavar="FILE", help="a Verilog file of your own")
    p.add_argument("--top", default=None, metavar="NAME", help="its top module, with --design")
    p.add_argument("--sdc", default=None, metavar="FILE",
                   help="its constraints, with --design (default: the .sdc file beside it)")
    p.add_argument("--reports", default=None,
                   help="folder for paths_CORNER.md (default: BUILD/reports)")
    p.add_argument("--nets-only", action="store_true",
                   help="only map and place, and hold the deck's capacitance on every net "
                        "against OpenSTA's report_net of the same SPEF (no ngspice run, no "
                        "report)")
    for name, text, description in (
            ("sample", "every stage of the CI sample, with stage times",
             "Runs every stage on the CI sample of flintcv/default.toml (its device tables, "
             "the invariants and Cgg plots on them, and its cells), so it reads and writes "
             "what each stage does, and prints the time of each stage. Its pincap cells get "
             "the logic and pin capacitance stages at its pincap corners as well, and a failed "
             "run or a gate miss there makes it exit with an error."),
            ("run", "every stage of the default job, or for the cells given",
             "Runs every stage on the default job of flintcv/default.toml (every device "
             "table, the invariants and Cgg plots on them, and its cells), or with --cells "
             "on those cells alone, so it reads and writes what each stage does, and prints "
             "the time of each stage.")):
        p = stage(name, text, description)
        if name == "run":
            p.add_argument("--cells", nargs="+", default=None,
                           help="these cells alone, with the tables of their own devices")
        p.add_argument("--corners", nargs="+", default=None, choices=sorted(kit.CORNERS))
        p.add_argument("--reports", default=None, help="folder for invariants.md")
    return top


def dispatch(args):
    if args.command == "netlist":
        stage_netlist(args.cells, args.build)
    elif args.command == "logic":
        failed = stage_logic(args.cells, args.corner, args.build, args.workers)
        return 1 if failed else 0
    elif args.command == "tables":
        if args.job:
            from . import tables
            _, failed = jobs.run_sets(jobs.plan(args.job).sets, args.build, args.workers,
                                      args.grids or tables.SWEEPS)
            return 1 if failed else 0
        if args.devices:
            from . import tables
            _, failed = jobs.run_devices(parse_devices(args.devices), args.corners, args.build,
                                         args.workers, args.grids or tables.SWEEPS)
            return 1 if failed else 0
        hit = stage_tables(args.cells, args.corners, args.build, args.workers, args.grids)
        return 1 if hit else 0
    elif args.command == "analytic":
        if not args.check:
            stage_analytic(args)
            return 0
        devices = parse_devices(args.devices) if args.devices else None
        problems = stage_analytic_check(args.cells, args.corner, args.build, args.workers,
                                        devices, args.reports)
        if problems:
            raise SystemExit(f"analytic check: {len(problems)} problem(s) at {args.corner}")
    elif args.command == "pincap":
        summaries, failed = stage_pincap(args.cells, args.corner, args.build, args.workers,
                                         args.reports)
        return 1 if failed or any(s["misses"] for s in summaries) else 0
    elif args.command == "nldm":
        failed = stage_nldm(args.cells, args.corner, args.build, args.workers)
        return 1 if failed else 0
    elif args.command == "liberty":
        left_out = stage_liberty(args.cells, args.corner, args.build, args.workers, args.reports)
        return 1 if left_out else 0
    elif args.command == "check":
        problems = stage_check(args.cells, args.corner, args.build)
        if problems:
            raise SystemExit(f"check: {len(problems)} problem(s) at {args.corner}")
    elif args.command == "compare":
        if args.job:
            plan = jobs.plan(args.job)
            problems = stage_compare(plan.cells, plan.corners, args.build, args.reports,
                                     args.signoff, dict(plan.corner_cells))
        else:
            problems = stage_compare(args.cells, args.corners, args.build, args.reports,
                                     args.signoff)
        return 1 if problems else 0
    elif args.command == "invariants":
        if args.devices:
            sets = jobs.table_sets(parse_devices(args.devices), args.corners)
        else:
            sets = jobs.plan(args.job).sets
        problems = stage_invariants(sets, args.build, args.reports,
                                    stale=not args.devices and args.job == "default")
        return 1 if problems else 0
    elif args.command == "cin":
        problems = stage_cin(args.build, args.workers, args.reports, args.corners,
                             not args.no_pairs, not args.no_ramp)
        return 1 if problems else 0
    elif args.command == "refine":
        from . import verify
        problems = verify.refine(jobs.pairs(), args.build, args.workers, command_line())
        return 1 if problems else 0
    elif args.command == "verify":
        problems = stage_verify(args.build, args.workers, args.reports)
        return 1 if problems else 0
    elif args.command == "map":
        problems = stage_map(args.libs, args.design, args.top, args.build, args.reports,
                             args.sdc)
        if problems:
            raise SystemExit(f"map: {len(problems)} problem(s): " + "; ".join(problems))
        return 0
    elif args.command == "paths":
        problems = stage_paths(args.libs, args.design, args.top, args.build, args.reports,
                               args.sdc, args.workers, args.nets_only)
        for line in problems:
            print(f"  {line}")
        if problems:
            raise SystemExit(f"paths: {len(problems)} problem(s)")
        return 0
    elif args.command == "bench":
        stage_bench(args)
    elif args.command in ("sample", "run"):
        characterise_job(args)
    return 0


def main(argv=None):
    ARGUMENTS[:] = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    try:
        if args.scheduler:
            jobs.use_scheduler(args.scheduler)
        return dispatch(args)
    except Exception as error:
        # errors of the package are for the user; anything else is a fault of ours
        if not type(error).__module__.startswith("flintcv"):
            raise
        print(f"flint-cv {args.command}: {one_line(error)}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
