"""Plots of the written device tables for the reports.

Each flavour gets one figure of Cgg against Vgs at Vds = 0 and Vds = VDD, at Vsb = 0 and
27 C, for the first size given for it, with tt, ss and ff side by side. The curves are read
back from the written AC tables.
"""

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import kit, tables
from .sweep import FRAME, MIDDLE, TableError

PLOT_PROCESSES = ("tt", "ss", "ff")
PLOT_TEMP = 27.0


class ReportError(RuntimeError):
    pass


def _first_sizes(devices):
    """{flavour: (w, l, processes)} of the first size given for each flavour, with the
    processes of every entry of that same size."""
    first = {}
    for flavour, w, l, processes in devices:
        name = kit.flavour(flavour).name
        unknown = [p for p in processes if p not in kit.PROCESSES]
        if unknown:
            raise ReportError(f"{kit.flavour(name).short} {w:g}/{l:g}: unknown process "
                              f"{', '.join(unknown)} (known: {', '.join(kit.PROCESSES)})")
        w, l = float(w), float(l)
        if name not in first:
            first[name] = (w, l, set())
        if first[name][:2] == (w, l):
            first[name][2].update(processes)
    return first


def _index(axis, value, what, where):
    found = np.flatnonzero(np.abs(axis - value) < 1e-9)
    if len(found) != 1:
        raise ReportError(f"{where}: the AC {what} axis has no point at {value:g} V")
    return int(found[0])


def cgg_curves(flavour, w, l, process, build="build"):
    """(Vgs axis, Cgg at Vds = 0, Cgg at Vds = VDD, failed count) at Vsb = 0 and 27 C, in
    volts and farads, read from the written AC table; failed biases are NaN."""
    fl = kit.flavour(flavour)
    try:
        _, (gs, ds, sb), arrays = tables.read_grid(fl.name, w, l, process, PLOT_TEMP, "ac", build)
    except TableError as error:
        raise ReportError(f"Cgg plot of {fl.short} {w:g}/{l:g} {process}: {error}") from None
    where = tables.table_path(fl.name, w, l, process, PLOT_TEMP, "ac", build)
    k = _index(sb, 0.0, FRAME[fl.polarity][2], where)
    ends = [_index(ds, v, FRAME[fl.polarity][1], where) for v in (0.0, fl.vdd)]
    cgg = arrays["c"][..., MIDDLE, 1, 1]
    failed = arrays["failed"]
    curves = [np.where(failed[:, j, k], np.nan, cgg[:, j, k]) for j in ends]
    return gs, curves[0], curves[1], int(failed[:, ends, k].sum())


def cgg_figure(flavour, w, l, processes, build="build"):
    """The figure of one flavour and size: a panel a process, a process not in the job
    marked as such."""
    fl = kit.flavour(flavour)
    gs_name, ds_name, sb_name = (n.capitalize() for n in FRAME[fl.polarity])
    figure = Figure(figsize=(12, 4.2), layout="constrained")
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, len(PLOT_PROCESSES), sharey=True)
    figure.suptitle(f"{fl.short}, W = {w:g} um, L = {l:g} um: Cgg against {gs_name} at "
                    f"{sb_name} = 0 and {PLOT_TEMP:g} C")
    for panel, process in zip(panels, PLOT_PROCESSES):
        panel.set_title(f"{process}, {PLOT_TEMP:g} C")
        if process not in processes:
            panel.text(0.5, 0.5, f"not in this job\n(no {process} table at {PLOT_TEMP:g} C)",
                       ha="center", va="center", transform=panel.transAxes)
            panel.set_xticks([])
            continue
        panel.set_xlabel(f"{gs_name} (V)")
        panel.grid(True, alpha=0.3)
        gs, low, top, failed = cgg_curves(fl.name, w, l, process, build)
        panel.plot(gs, low * 1e15, label=f"{ds_name} = 0")
        panel.plot(gs, top * 1e15, label=f"{ds_name} = {fl.vdd:g} V")
        if failed:
            panel.text(0.02, 0.02, f"{failed} failed biases not drawn", transform=panel.transAxes)
        panel.legend(loc="lower right")
    panels[0].set_ylabel("Cgg (fF)")
    return figure


def cgg_plots(devices, build="build", out="build/reports"):
    """out/cgg_FLAVOURSHORT.png for each flavour of the job, and the paths written.

    `devices` holds (flavour, w, l, processes) for the tables the job holds at 27 C. A table
    the job holds but that is missing or refused fails the plot.
    """
    first = _first_sizes(devices)
    if not first:
        raise ReportError("no devices to plot")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for flavour, (w, l, processes) in first.items():
        figure = cgg_figure(flavour, w, l, processes, build)
        path = out / f"cgg_{kit.flavour(flavour).short}.png"
        figure.savefig(path, dpi=110)
        written.append(path)
    return written
