"""The cost of the batched AC deck against bare single-excitation AC analyses.

Both run on the same device at the same biases, each in a job of its own because a second
deck load in one process is slow. The batched deck gives the full 4 x 4 admittance of a bias;
a bare analysis excites the gate alone and gives one column. Load time is left out of both.
The gate column of the two must agree, so the batched deck is also checked against a second
simulation at every benchmark bias.
"""

import time

import numpy as np

from . import devices, jobs, kit, tables
from .sweep import FRAME, FREQUENCIES, MIDDLE, NODE_SIGN, TableError, template

# the benchmark biases: the whole Vgs axis at these Vds points, Vsb = 0
DS_STRIDE = 4
# the ratio of batched cost a full-matrix bias to one bare analysis that the sweep aims at
GOAL = 0.5
# how far apart the two gate columns may lie, relative to the largest entry of the column
AGREE = 1e-6


def biases(flavour):
    gs, ds, _ = tables.axes(flavour, "ac")
    return gs, ds[::DS_STRIDE]


def single_deck(flavour, w, l, process):
    fl = kit.flavour(flavour)
    kit.model_files(process)
    names = FRAME[fl.polarity]
    signs = NODE_SIGN[fl.polarity]
    nodes = {"d": "nd", "g": "ng", "s": "0", "b": "nb"}
    sources = [f"vm{t} {t} {nodes[t]} dc 0{' ac 1' if t == 'g' else ''}" for t in tables.TERMINALS]
    return template("ac_single.spice").substitute(
        flavour=fl.name, models=kit.models_lib(), process=process,
        gate=tables.source_line(names[0], "ng", signs[0], 0.0),
        drain=tables.source_line(names[1], "nd", signs[1], 0.0),
        body=tables.source_line(names[2], "nb", signs[2], 0.0),
        sources="\n".join(sources),
        device=devices.instance("m", "d", "g", "s", "b", fl.name, w, l))


def batched_job(session, flavour, w, l, process, temp):
    """Seconds of the batched sweep over the benchmark biases, and its gate column at 1 MHz."""
    fl = kit.flavour(flavour)
    gs, ds = biases(fl.name)
    circuit = session.load("bench_batched", tables.ac_deck(fl.name, w, l, process))
    circuit.set(temp=temp)
    original = tables.axes
    try:
        tables.axes = lambda f, grid: (gs, ds, np.array([0.0]))
        start = time.perf_counter()
        y = tables.sweep_ac(circuit, fl.name)
        seconds = time.perf_counter() - start
    finally:
        tables.axes = original
    return {"seconds": seconds, "biases": len(gs) * len(ds), "column": y[:, :, 0, MIDDLE, :, 1]}


def bare_job(session, flavour, w, l, process, temp):
    """Seconds of one bare analysis a bias over the benchmark biases, and its gate column."""
    fl = kit.flavour(flavour)
    gs, ds = biases(fl.name)
    gs_name, ds_name, sb_name = FRAME[fl.polarity]
    circuit = session.load("bench_bare", single_deck(fl.name, w, l, process))
    circuit.set(temp=temp, sources={sb_name: 0.0})
    names = [f"vm{t}#branch" for t in tables.TERMINALS]
    analysis = f"ac lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"
    column = np.empty((len(gs), len(ds), 4), dtype=complex)
    start = time.perf_counter()
    for j, vds in enumerate(ds):
        for i, vgs in enumerate(gs):
            circuit.set(sources={ds_name: vds if vds > 0 else tables.ZERO_VDS, gs_name: vgs})
            result = circuit.run(analysis, names)
            column[i, j] = [-result[n][MIDDLE] for n in names]
    seconds = time.perf_counter() - start
    return {"seconds": seconds, "biases": len(gs) * len(ds), "column": column}


def run(flavour, w, l, process="tt", temp=27.0, build="build"):
    """Both benchmarks on one device; returns the figures that `describe` prints."""
    fl = kit.flavour(flavour)
    work = [jobs.Job(f"bench_{kind}_{fl.short}", function, (fl.name, float(w), float(l), process,
                                                             float(temp)))
            for kind, function in (("batched", batched_job), ("bare", bare_job))]
    batched, bare = jobs.run(work, build=build, workers=1, desc="bench")
    return figures(batched, bare)


def figures(batched, bare):
    for name, part in (("batched", batched), ("bare", bare)):
        if not part["biases"] or part["seconds"] <= 0:
            raise TableError(f"the {name} benchmark ran no bias")
    if np.shape(batched["column"]) != np.shape(bare["column"]):
        raise TableError("the batched and bare benchmarks ran different biases")
    scale = np.abs(bare["column"]).max(axis=-1, keepdims=True)
    apart = float((np.abs(batched["column"] - bare["column"]) / scale).max())
    per_bias = batched["seconds"] / batched["biases"]
    per_analysis = bare["seconds"] / bare["biases"]
    return {"batched_ms": 1e3 * per_bias, "bare_ms": 1e3 * per_analysis,
            "ratio": per_bias / per_analysis, "biases": batched["biases"], "apart": apart}


def describe(found, label):
    verdict = "met" if found["ratio"] <= GOAL else "missed"
    agree = "agree" if found["apart"] <= AGREE else "DISAGREE"
    return [f"{label}: {found['biases']} biases",
            f"  batched deck ({tables.CHUNK} Vgs slots of four copies): "
            f"{found['batched_ms']:.3f} ms a full-matrix bias",
            f"  bare single-excitation AC analysis: {found['bare_ms']:.3f} ms an analysis",
            f"  ratio {found['ratio']:.2f} (goal {GOAL} or less: {verdict})",
            f"  gate columns of the two {agree}: largest difference {found['apart']:.2e} of the "
            f"column's largest entry (bound {AGREE:g})"]
