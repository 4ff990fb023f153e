"""The flint-cv command: one subcommand a stage, and `sample` for the CI sample in order."""

import argparse
import sys
import time

from . import jobs, kit

SLICE_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor3_1")
SLICE_CORNERS = ("tt_025C_1v80",)


class Stages:
    """Prints the wall time of each stage as it ends, and all of them at the close."""

    def __init__(self):
        self.times = []

    def run(self, name, function, *args, **kwargs):
        start = time.monotonic()
        print(f"== stage {name}", flush=True)
        result = function(*args, **kwargs)
        seconds = time.monotonic() - start
        self.times.append((name, seconds))
        print(f"== stage {name}: {seconds:.1f} s", flush=True)
        return result

    def summary(self):
        print("== stage times")
        for name, seconds in self.times:
            print(f"  {name:<12} {seconds:8.1f} s")
        print(f"  {'total':<12} {sum(s for _, s in self.times):8.1f} s", flush=True)


def _logic_job(session, cell, corner, build):
    from . import logic
    logic.analyse(session, cell, corner, build)
    return cell


def stage_netlist(cells, build):
    from . import netlist
    for cell in cells:
        print(f"  {netlist.write(cell, build)}")


def stage_logic(cells, corner, build, workers):
    from . import logic
    jobs.run([jobs.Job(f"logic-{corner}-{c}", _logic_job, (c, corner, build)) for c in cells],
             build, workers, desc="logic")
    for cell in cells:
        result = logic.load(cell, build)
        print(f"  {cell}: {', '.join(f'{o} = {f}' for o, f in result.function.items())}")


def stage_tables(build, workers):
    from . import tables
    tables.run_slice(build=build, workers=workers)


def stage_pincap(cells, corner, build, workers, reports=None):
    from . import pincap
    pincap.run(cells, corner, build=build, workers=workers, reports=reports)


def stage_nldm(cells, corner, build, workers):
    from . import nldm
    nldm.run(cells, corner, build=build, workers=workers)


def stage_liberty(cells, corner, build):
    from . import liberty
    for path in liberty.write(cells, corner, build):
        print(f"  {path}")


def stage_check(cells, corner, build):
    from . import gates
    problems = gates.check(cells, corner, build)
    for line in problems:
        print(f"  {line}")
    if problems:
        raise SystemExit(f"check: {len(problems)} problem(s)")
    print("  every accuracy gate met; pending list holds no accuracy row")


def sample(args):
    stages = Stages()
    cells, build, workers = list(args.cells), args.build, args.workers
    stages.run("netlist", stage_netlist, cells, build)
    for corner in args.corners:
        stages.run("logic", stage_logic, cells, corner, build, workers)
    stages.run("tables", stage_tables, build, workers)
    for corner in args.corners:
        stages.run("pincap", stage_pincap, cells, corner, build, workers)
        stages.run("nldm", stage_nldm, cells, corner, build, workers)
        stages.run("liberty", stage_liberty, cells, corner, build)
        stages.run("check", stage_check, cells, corner, build)
    stages.summary()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flint-cv", description=__doc__)
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--workers", type=int, default=None, help="worker processes")
    sub = parser.add_subparsers(dest="command", required=True)

    def with_cells(p):
        p.add_argument("cells", nargs="*", default=list(SLICE_CELLS))
        p.add_argument("--corner", default=SLICE_CORNERS[0], choices=sorted(kit.CORNERS))
        return p

    for name in ("netlist", "logic", "nldm", "liberty", "check"):
        with_cells(sub.add_parser(name, help=f"the {name} stage"))
    p = with_cells(sub.add_parser("pincap", help="the pincap stage"))
    p.add_argument("--reports", default=None,
                   help="folder for the report (default: BUILD/reports; reports/ is the committed one)")
    sub.add_parser("tables", help="the device tables of the first slice")
    p = sub.add_parser("sample", help="every stage of the CI sample, with stage times")
    p.add_argument("--cells", nargs="+", default=list(SLICE_CELLS))
    p.add_argument("--corners", nargs="+", default=list(SLICE_CORNERS))
    p = sub.add_parser("run", help="the default job (the first slice for now)")
    p.add_argument("--cells", nargs="+", default=list(SLICE_CELLS))
    p.add_argument("--corners", nargs="+", default=list(SLICE_CORNERS))
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            stage_netlist(args.cells, args.build)
        elif args.command == "logic":
            stage_logic(args.cells, args.corner, args.build, args.workers)
        elif args.command == "tables":
            stage_tables(args.build, args.workers)
        elif args.command == "pincap":
            stage_pincap(args.cells, args.corner, args.build, args.workers, args.reports)
        elif args.command == "nldm":
            stage_nldm(args.cells, args.corner, args.build, args.workers)
        elif args.command == "liberty":
            stage_liberty(args.cells, args.corner, args.build)
        elif args.command == "check":
            stage_check(args.cells, args.corner, args.build)
        elif args.command in ("sample", "run"):
            sample(args)
    except kit.KitError as error:
        print(f"flint-cv: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
