"""The frequency, charge and region invariants of written device tables.

Each point's AC and DC grids are read back from their files with `tables.read_grid`, so a
fault in the table writer shows here. The frequency and charge rules are judged at every
bias. The three region rules describe grounded-body C-V curves, so only the Vsb = 0 plane
gates them, and their worst margin over the body-biased planes is reported beside it.

Every rule gives a margin in percent, the signed distance from its bound, positive inside.
A rule that a flavour's tables miss must stand on the pending list under the key
`invariant:RULE:FLAVOURSHORT`, for example `invariant:cutoff:nfet_01v8`, with the worst figure
of the default job as the reason. One row covers every size, corner and temperature of the
flavour, because the default job checks 252 tables; the report gives each one's margin.
"""

from pathlib import Path

import numpy as np

from . import kit, project, tables
from .sweep import AGREEMENT, FRAME, FREQUENCIES, MIDDLE, TableError

RULES = ("frequency", "charge", "saturation", "cutoff", "linear-against-saturation")
REGION_RULES = RULES[2:]

# bounds, in percent
CHARGE_LIMIT = 0.1
SATURATION_LIMIT = 10.0

# region edges against Vt, in volts
SATURATION_OVERDRIVE = 0.1
SATURATION_HEADROOM = 0.1
CUTOFF_UNDERDRIVE = 0.3
LINEAR_OVERDRIVE = 0.2

# constant-current threshold: 100 nA times W/L at Vds = 50 mV, Vsb = 0
THRESHOLD_CURRENT = 100e-9
THRESHOLD_VDS = 0.05

# terminal order (d, g, s, b)
D, G, S, B = range(4)

KEY_PREFIX = "invariant:"


class InvariantError(RuntimeError):
    pass


def label(flavour, w, l, process, temp):
    return f"{kit.flavour(flavour).short} {float(w):g}/{float(l):g} {process} {float(temp):g} C"


def pending_key(rule, flavour):
    return f"{KEY_PREFIX}{rule}:{kit.flavour(flavour).short}"


def record_key(record):
    return pending_key(record["rule"], record["flavour"])


def _index(axis, value, what, where):
    found = np.flatnonzero(np.abs(np.asarray(axis) - value) < 1e-9)
    if len(found) != 1:
        raise InvariantError(f"{where}: the {what} axis has no point at {value:g} V")
    return int(found[0])


# threshold

def threshold(dc_axes, current, w, l, where):
    """Vt by the constant-current method: where Id at Vds = 50 mV and Vsb = 0 reaches
    100 nA x W/L, with ln Id interpolated linearly between the two Vgs points around it.

    The current must cross the target exactly once, from below, or the table is refused.
    """
    gs, ds, sb = (np.asarray(a, dtype=float) for a in dc_axes)
    j = _index(ds, THRESHOLD_VDS, "DC Vds", where)
    k = _index(sb, 0.0, "DC Vsb", where)
    column = np.asarray(current, dtype=float)[:, j, k]
    target = THRESHOLD_CURRENT * float(w) / float(l)
    below = column < target
    steps = np.flatnonzero(below[:-1] != below[1:])
    if len(steps) == 0:
        side = "below" if below[0] else "at or above"
        raise InvariantError(f"{where}: Id at Vds = {THRESHOLD_VDS * 1e3:g} mV, Vsb = 0 stays "
                             f"{side} the threshold current {target * 1e9:.4g} nA from "
                             f"{gs[0]:g} to {gs[-1]:g} V, so it never crosses it")
    if len(steps) > 1 or not below[steps[0]]:
        at = ", ".join(f"{gs[i]:g}" for i in steps)
        raise InvariantError(f"{where}: Id at Vds = {THRESHOLD_VDS * 1e3:g} mV, Vsb = 0 does not "
                             f"rise through the threshold current {target * 1e9:.4g} nA once "
                             f"(it crosses between Vgs = {at} V and the next point)")
    i = int(steps[0])
    low, high = column[i], column[i + 1]
    if low <= 0:
        raise InvariantError(f"{where}: Id is {low:g} A at Vgs = {gs[i]:g} V, next to the "
                             "threshold, so its logarithm is not defined")
    share = (np.log(target) - np.log(low)) / (np.log(high) - np.log(low))
    return float(gs[i] + share * (gs[i + 1] - gs[i]))


# margins

def _gate_row(c):
    """Cgg, Cgs, Cgd and Cgb at 1 MHz over the grid."""
    m = c[..., MIDDLE, :, :]
    return m[..., G, G], -m[..., G, S], -m[..., G, D], -m[..., G, B]


def frequency_spread(c):
    """The largest gate-row spread over the three frequencies, in percent of Cgg at 1 MHz.

    This is the figure behind `tables.frequency_failures`; a bias whose Cgg is not positive
    or whose gate row is not finite gets infinity.
    """
    gate = c[..., G, :]
    cgg = c[..., MIDDLE, G, G]
    with np.errstate(invalid="ignore", divide="ignore"):
        spread = (gate.max(axis=-2) - gate.min(axis=-2)).max(axis=-1) / np.abs(cgg)
    bad = ~np.isfinite(gate).all(axis=(-2, -1)) | ~(cgg > 0) | ~np.isfinite(spread)
    return np.where(bad, np.inf, 100 * spread)


def margins(rule, c, failed, ac_axes, vt, vdd, where):
    """(margin, value, mask) over the AC grid for one rule.

    `margin` is in percent, positive inside the bound. `value` is the figure the rule looks
    at (spread, charge error, Cgd change, Cgb excess or Cgg excess, all in percent). `mask`
    holds the biases the rule judges, without the failed biases and those whose reference
    bias failed.
    """
    gs, ds, sb = ac_axes
    cgg, cgs, cgd, cgb = _gate_row(c)
    shape = cgg.shape
    vgs = gs[:, None, None]
    vds = ds[None, :, None]
    value = np.full(shape, np.nan)
    with np.errstate(invalid="ignore", divide="ignore"):
        if rule == "frequency":
            value = frequency_spread(c)
            return 100 * AGREEMENT - value, value, np.ones(shape, dtype=bool)
        if rule == "charge":
            value = 100 * np.abs(cgs + cgd + cgb - cgg) / cgg
            return CHARGE_LIMIT - value, value, ~failed
        if rule == "saturation":
            zero = _index(gs, 0.0, "AC Vgs", where)
            mask = ((vgs > vt + SATURATION_OVERDRIVE) & (vds > vgs - vt + SATURATION_HEADROOM)
                    & ~failed & ~failed[zero][None])
            value = 100 * (cgd / cgd[zero][None] - 1)
            return SATURATION_LIMIT - np.abs(value), value, mask
        if rule == "cutoff":
            mask = np.broadcast_to(vgs < vt - CUTOFF_UNDERDRIVE, shape) & ~failed
            value = 100 * (cgb - np.maximum(cgs, cgd)) / cgg
            return value, value, mask
        if rule == "linear-against-saturation":
            low = _index(ds, 0.0, "AC Vds", where)
            top = _index(ds, vdd, "AC Vds", where)
            mask = np.zeros(shape, dtype=bool)
            mask[:, top] = (gs[:, None] > vt + LINEAR_OVERDRIVE) & ~failed[:, low] & ~failed[:, top]
            value[:, top] = 100 * (cgg[:, low] / cgg[:, top] - 1)
            return value, value, mask
    raise InvariantError(f"unknown invariant '{rule}' (known: {', '.join(RULES)})")


def meets(rule, margin):
    # Cgg at Vds = 0 must exceed Cgg at VDD, so a tie misses; the other bounds hold at equality
    if margin is None or not np.isfinite(margin):
        return False
    return margin > 0 if rule == "linear-against-saturation" else margin >= 0


def _worst(margin, value, mask, ac_axes):
    """The least margin under the mask, its value and bias; the first such bias on a tie."""
    if not mask.any():
        return None
    flat = np.where(mask, margin, np.inf).ravel()
    flat = np.where(np.isnan(flat), -np.inf, flat)
    at = np.unravel_index(int(np.argmin(flat)), margin.shape)
    return {"margin": float(margin[at]), "value": float(value[at]),
            "bias": [float(a[i]) for a, i in zip(ac_axes, at)]}


def judge(flavour, w, l, process, temp, ac, dc, source=None):
    """The records of one point from its read grids, one a rule; `source` names the DC
    table in the threshold's errors."""
    fl = kit.flavour(flavour)
    where = label(fl.name, w, l, process, temp)
    _, ac_axes, ac_arrays = ac
    _, dc_axes, dc_arrays = dc
    vt = threshold(dc_axes, dc_arrays["id"], w, l, f"{where} ({source})" if source else where)
    c, failed = ac_arrays["c"], ac_arrays["failed"]
    if c.shape[-3:] != (len(FREQUENCIES), 4, 4):
        raise InvariantError(f"{where}: the AC array has shape {c.shape}")
    grounded = np.zeros(failed.shape, dtype=bool)
    grounded[:, :, _index(ac_axes[2], 0.0, "AC Vsb", where)] = True
    records = []
    for rule in RULES:
        margin, value, mask = margins(rule, c, failed, ac_axes, vt, fl.vdd, where)
        record = {"flavour": fl.name, "w": float(w), "l": float(l), "process": process,
                  "temp": float(temp), "rule": rule, "vt": vt, "vdd": fl.vdd,
                  "frame": list(FRAME[fl.polarity]), "failed": int(failed.sum())}
        if rule in REGION_RULES:
            worst = _worst(margin, value, mask & grounded, ac_axes)
            body = _worst(margin, value, mask & ~grounded, ac_axes)
            record["body"] = body and {**body, "met": meets(rule, body["margin"])}
        else:
            worst = _worst(margin, value, mask, ac_axes)
            record["body"] = None
        if rule == "frequency":
            record["met"] = not tables.frequency_failures(c).any()
        else:
            record["met"] = worst is not None and meets(rule, worst["margin"])
        record.update(worst or {"margin": None, "value": None, "bias": None})
        records.append(record)
    return records


def check_point(flavour, w, l, process, temp, build="build"):
    """The records of one (flavour, w, l, process, temp) point, read from its written tables."""
    where = label(flavour, w, l, process, temp)
    try:
        ac = tables.read_grid(flavour, w, l, process, temp, "ac", build)
        dc = tables.read_grid(flavour, w, l, process, temp, "dc", build)
    except TableError as error:
        raise InvariantError(f"invariants of {where} could not run: {error}") from None
    return judge(flavour, w, l, process, temp, ac, dc,
                 tables.table_path(flavour, w, l, process, temp, "dc", build))


def check(points, build="build"):
    """Records of every (flavour, w, l, process, temp) point and rule; a table that is
    missing or refused raises."""
    points = list(points)
    if not points:
        raise InvariantError("no tables to check the invariants of")
    return [r for point in points for r in check_point(*point, build=build)]


# lines and the pending list

def _bias(record, bias):
    names = [n.capitalize() for n in record["frame"]]
    return ", ".join(f"{n} {v:g}" for n, v in zip(names, bias)) + " V"


def describe(record, body=False):
    """What a record found, in one line without its verdict."""
    found = record["body"] if body else record
    if found is None or found["bias"] is None:
        return "no bias of the table lies where the rule applies"
    rule, value = record["rule"], found["value"]
    names = [n.capitalize() for n in record["frame"]]
    at = _bias(record, found["bias"])
    if rule == "frequency":
        text = (f"the gate row spreads by {value:.3g}% of Cgg over the three frequencies at {at} "
                f"(limit {100 * AGREEMENT:g}%), {record['failed']} failed biases")
    elif rule == "charge":
        text = f"Cgs + Cgd + Cgb differs from Cgg by {value:.3g}% at {at} (limit {CHARGE_LIMIT:g}%)"
    elif rule == "saturation":
        text = (f"Cgd is {value:+.3g}% from its {names[0]} = 0 value at {at} "
                f"(limit {SATURATION_LIMIT:g}%)")
    elif rule == "cutoff":
        text = (f"Cgb less the larger of Cgs and Cgd is {value:+.3g}% of Cgg at {at} "
                f"(must not be negative)")
    else:
        vgs, _, vsb = found["bias"]
        text = (f"Cgg at {names[1]} = 0 is {value:+.3g}% from Cgg at {names[1]} = "
                f"{record['vdd']:g} V at {names[0]} {vgs:g}, {names[2]} {vsb:g} V (must be above)")
    return f"{text}, Vt {record['vt']:.4g} V"


def line(record):
    """A record as the line the check prints, which starts with MISS when it misses."""
    where = label(record["flavour"], record["w"], record["l"], record["process"], record["temp"])
    text = f"{'' if record['met'] else 'MISS '}{record['rule']} of {where}: {describe(record)}"
    text += ", met" if record["met"] else ""
    if record["body"] is not None:
        verdict = "met" if record["body"]["met"] else "outside the rule"
        text += f"; body-biased planes, not gated: {describe(record, body=True)}, {verdict}"
    return text


def problems(records, pending_keys, stale=True):
    """Every rule and flavour with a miss that the pending list does not hold, each pending
    invariant row that names no rule, and with `stale` every row whose rule and flavour were
    checked and met at every table.

    Staleness is judged only on the run whose figures the rows give (the default job): a
    smaller set of tables, such as the CI sample, can meet a rule that other sizes miss.
    """
    keys = {k for k in pending_keys if k.startswith(KEY_PREFIX)}
    found = []
    for key in sorted(keys):
        rule = key[len(KEY_PREFIX):].split(":", 1)[0]
        if rule not in RULES:
            found.append(f"pending row {key} names no invariant (known: {', '.join(RULES)})")
    groups = {}
    for record in records:
        groups.setdefault(record_key(record), []).append(record)
    for key, members in groups.items():
        misses = [r for r in members if not r["met"]]
        if misses and key not in keys:
            found += [f"{line(r)}; the pending list has no row {key}" for r in misses]
        elif stale and not misses and key in keys:
            found.append(f"{members[0]['rule']} of {kit.flavour(members[0]['flavour']).short} "
                         f"is met at all {len(members)} tables checked, so nothing stands under "
                         f"the pending row {key}; remove the row")
    return found


# report

def worst_of(records):
    """The worst record of each flavour, process, temperature and rule, over sizes.

    A record with no judged bias counts as worse than any margin. The first of equal
    margins is kept. The body-biased planes are picked on their own.
    """
    groups = {}
    for record in records:
        group = (record["flavour"], record["process"], record["temp"], record["rule"])
        groups.setdefault(group, []).append(record)

    def rank(found):
        return -np.inf if found is None or found["margin"] is None else found["margin"]

    picked = {}
    for group, members in groups.items():
        worst = min(members, key=lambda r: rank(r))
        body = min(members, key=lambda r: rank(r["body"]) if r["body"] is not None else np.inf)
        picked[group] = {"worst": worst, "body": body if body["body"] is not None else None}
    return picked


def _margin_text(found):
    return "none" if found is None or found["margin"] is None else f"{found['margin']:+.3f}"


def report(records, command, commit):
    """The worst margin of each rule over the checked sizes, as a Markdown report."""
    lines = [
        "# Invariants of the device tables",
        "",
        "Each device table was read back from its written files. The frequency and charge "
        "rules are judged at every bias. The saturation, cutoff and linear against saturation "
        "rules are judged on the Vsb = 0 plane, and their worst margin on the body-biased "
        "planes is shown beside it without gating. Vt is taken from the DC grid by the "
        f"constant-current method ({THRESHOLD_CURRENT * 1e9:g} nA x W/L at Vds = "
        f"{THRESHOLD_VDS * 1e3:g} mV, Vsb = 0). Voltages are in the device's own frame "
        "(Vsg, Vsd and Vbs for a PMOS).",
        "",
        "| rule | bound | margin (%) |",
        "|---|---|---|",
        f"| frequency | the gate row agrees within {100 * AGREEMENT:g}% of Cgg at 1 MHz over "
        "0.9, 1.0 and 1.1 MHz | the bound less the largest spread |",
        f"| charge | Cgs + Cgd + Cgb equals Cgg within {CHARGE_LIMIT:g}% | the bound less the "
        "error |",
        f"| saturation | where Vgs > Vt + {SATURATION_OVERDRIVE:g} V and Vds > Vgs - Vt + "
        f"{SATURATION_HEADROOM:g} V, Cgd is within {SATURATION_LIMIT:g}% of Cgd at Vgs = 0 and "
        "the same Vds | the bound less the change |",
        f"| cutoff | where Vgs < Vt - {CUTOFF_UNDERDRIVE:g} V, Cgb is the largest of Cgs, Cgd "
        "and Cgb | Cgb less the larger of Cgs and Cgd, in % of Cgg |",
        f"| linear against saturation | where Vgs > Vt + {LINEAR_OVERDRIVE:g} V, Cgg at Vds = 0 "
        "exceeds Cgg at Vds = VDD (1.8 or 5 V) | the excess, in % of Cgg at VDD |",
        "",
        "A positive margin is inside the bound. Each row gives the worst bias over the sizes "
        "checked of that flavour, process and temperature, and the size where it lies.",
        "",
        "| flavour | process | temp (C) | rule | size | margin (%) | at (V) | met | "
        "body-biased margin (%) | at (V) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    picked = worst_of(records)
    order = sorted(picked, key=lambda g: (g[0], g[1], g[2], RULES.index(g[3])))
    for group in order:
        worst, body = picked[group]["worst"], picked[group]["body"]
        flavour, process, temp, rule = group
        at = ", ".join(f"{v:g}" for v in worst["bias"]) if worst["bias"] else "-"
        body_margin, body_at = "-", "-"
        if body is not None:
            found = body["body"]
            body_margin = f"{_margin_text(found)} ({body['w']:g}/{body['l']:g})"
            body_at = ", ".join(f"{v:g}" for v in found["bias"])
        lines.append(f"| {kit.flavour(flavour).short} | {process} | {temp:g} | {rule} | "
                     f"{worst['w']:g}/{worst['l']:g} | {_margin_text(worst)} | {at} | "
                     f"{'yes' if worst['met'] else 'MISS'} | {body_margin} | {body_at} |")
    lines += ["", "| table | Vt (V) |", "|---|---|"]
    seen = []
    for record in records:
        where = label(record["flavour"], record["w"], record["l"], record["process"], record["temp"])
        if where not in seen:
            seen.append(where)
            lines.append(f"| {where} | {record['vt']:.4f} |")
    misses = sum(1 for r in records if not r["met"])
    lines += ["", f"{misses} of {len(records)} rule checks miss." if misses
              else f"Every one of the {len(records)} rule checks is met.", "",
              f"Made by `{command}` at commit {commit}.", ""]
    return "\n".join(lines)


# entry point

def main_check(points, build="build", pending_path=None, report_path=None, command=None,
               stale=True):
    """Check every point, print each miss, write the report, and return the problems.

    A point whose tables are missing or refused is a problem line, and the other points
    are still checked. The report goes to `report_path` (default BUILD/reports/invariants.md).
    """
    points = list(points)
    if not points:
        raise InvariantError("no tables to check the invariants of")
    keys = [key for key, _ in project.read_pending(pending_path)]
    records, found = [], []
    for point in points:
        try:
            got = check_point(*point, build=build)
        except (InvariantError, TableError) as error:
            found.append(str(error))
            print(f"  {error}")
            continue
        records += got
        for record in got:
            if not record["met"]:
                print(f"  {line(record)}")
    found += problems(records, keys, stale)
    if records:
        path = Path(report_path or Path(build) / "reports" / "invariants.md")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report(records, command or "flint-cv invariants", project.commit(build)))
        print(f"  {path}")
    print(f"invariants: {len(points)} tables, {len(found)} problems", flush=True)
    return found
