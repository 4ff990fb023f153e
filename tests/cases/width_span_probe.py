"""How far apart the two widths of a pair may be for Id linear in W to hold within 3%.

Run as `python tests/cases/width_span_probe.py FOLDER`. For each flavour and each candidate
wide width it runs the DC grid (base axes, tt, 27 C) directly at the narrow width, at the wide
width and at W one third of the way between them (to 10 nm), and prints one JSON line with
the worst Id error of W-linear interpolation against the direct run at that W, as a share of
the off-grid bound (3% of the larger of |Id| and 1 pA) and with its bias. It uses the direct
runs of verify.py, cached under FOLDER, and writes no table.
"""

import json
import sys

import numpy as np

from flintcv import jobs, kit, spice, tables, verify

CANDIDATES = {
    "sky130_fd_pr__nfet_01v8": (0.15, 0.65, (0.75, 0.8, 0.9)),
    "sky130_fd_pr__nfet_01v8_lvt": (0.15, 0.65, (0.75, 0.9)),
    "sky130_fd_pr__pfet_01v8": (0.15, 1.0, (1.26, 1.5, 2.0)),
    "sky130_fd_pr__pfet_01v8_hvt": (0.15, 1.0, (1.26, 1.5, 2.0)),
    "sky130_fd_pr__nfet_g5v0d10v5": (0.5, 1.0, (1.26, 1.5, 2.0)),
    "sky130_fd_pr__pfet_g5v0d10v5": (0.5, 1.0, (1.26, 1.5, 2.0)),
}


def probe(session, flavour, l, narrow, wide, build):
    axes = tables.base_axes(flavour, "dc")
    w = verify.width_gate((narrow, wide))
    found = {}
    for width in (narrow, wide, w):
        direct = verify.Direct(session, flavour, width, l, "tt", "dc", build)
        found[width] = direct.sweep(27.0, axes, "width span probe")["id"]
    share = (w - narrow) / (wide - narrow)
    looked = (1 - share) * found[narrow] + share * found[wide]
    points = verify.mesh(axes)
    row = verify.worst("id", points, found[w].ravel(), looked.ravel())
    return {"flavour": kit.flavour(flavour).short, "narrow": narrow, "wide": wide, "w": w,
            "share": round(row["share"], 3), "error": round(row["error"], 4),
            "bias": [round(x, 4) for x in row["point"]], "direct_a": row["direct"],
            "outside": row["misses"], "points": row["points"]}


def main(folder):
    work = [jobs.Job(f"span_{kit.flavour(f).short}_{wide:g}", probe, (f, l, narrow, wide, folder))
            for f, (l, narrow, wides) in CANDIDATES.items() for wide in wides]
    for result in jobs.run(work, build=folder, desc="width span probe"):
        print(json.dumps(result), flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
