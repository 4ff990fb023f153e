"""NLDM delay and slew tables from transient runs on the cell netlist.

A job loads the bench deck of one arc, sets one sensitising side state and reruns the deck
with `alterparam` for the ramp and the load. Every run drives the input up and then down,
so it gives both output edges, and it is accepted only when the output has settled before
each edge and the time step is fine against the run's own output transitions. The slew
index ends at the kit header's default_max_transition, and max_capacitance is the load
where the slower output edge reaches it. The index grows where bilinear interpolation
misses a direct run at an interval centre, and a separate set of points at one third of
each interval is the gate. A three-state arc has a deck of its own with one input edge a run:
an enable run starts the output at the rail opposite its driven level, and a disable run pulls
the output toward that rail through a resistor and takes the delay to where the output has
left its driven rail by a share of VDD.
"""

import itertools
import json
import math
import string
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import jobs, kit, limits, logic, netlist, provenance, spice

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("positive_unate", "negative_unate")

# index, in ns and pF; the last slew is the header's default_max_transition
SLEW_FIRST = 0.005
SLEW_POINTS = 7
SLEW_EXTRA = 2
LOAD_FIRST = 0.0005
LOAD_POINTS = 7
SIGNIFICANT = 5

# max_capacitance search
BRACKET_GROWTH = 4.0
BRACKET_STEPS = 10
BISECTION_STEPS = 12

# gate and refinement, floors in ns
GATE_SHARE = limits.arc_error_share()
GATE_FLOOR = limits.arc_error_ns()
REFINE_PART = 4 / 5
REFINE_SHARE = REFINE_PART * GATE_SHARE
REFINE_FLOOR = REFINE_PART * GATE_FLOOR
REFINE_PASSES = 3

# transient settings
START = 10e-12
SETTLE_SHARE = 0.001
HOLD_EDGES = 6
RERUNS = 3
FIRST_GUESS = 0.1
MAX_POINTS = 200_000

# The time step limit is a twentieth of the faster output transition of the run itself.
# On inv_2 at tt, at slews of 5 and 100 ps into 0.5 and 10 fF, no delay or slew moved by more
# than 0.054% against a 0.05 ps step, and halving the step moved them by less than 0.02%
# (`python tests/cases/step_probe.py FOLDER` at commit 580ca4b). The input ramps need no
# limit of their own because their corners are breakpoints.
STEPS_PER_EDGE = 20
STEP_MARGIN = 0.8

DECK = Path(__file__).parent / "decks" / "nldm_arc.spice"
THREE_STATE_DECK = Path(__file__).parent / "decks" / "nldm_three_state.spice"

# three-state arcs
COMBINATIONAL = "combinational"
KINDS = (COMBINATIONAL,) + logic.THREE_STATE_KINDS
# A disable delay ends where the output has left its driven rail by DEPARTURE_SHARE of VDD,
# with the output pulled through PULL_OHMS to the opposite rail. The pull is the least value
# of the 1-2-5 series at which the enabled ebufn_2 Z sits within OFFSET_LIMIT of its rail at
# every Liberty corner: 1.07% of VDD at 500 kohm and 2.68% at 200 kohm, both at ss_100C_1v60
# with A = 1 (`python tests/cases/ebufn_2_pull_offset.py FOLDER` at commit 546c2b9). Every
# disable run checks its own start against OFFSET_LIMIT.
PULL_OHMS = 500e3
DEPARTURE_SHARE = 0.1
OFFSET_LIMIT = DEPARTURE_SHARE / 5
# An enable point is run from two starts (ENABLE_STARTS). The history start is a vector
# history: the cell drives the output to the rail opposite its enabled level, the input
# disables it at ENABLE_HISTORY, the side inputs take their own levels at ENABLE_SIDE_CHANGE
# with the output held at that rail through HOLD_OHMS, and the hold opens just before the timed
# edge at ENABLE_START. The settled start holds every input at its level before the timed edge
# from the operating point on, so inner stack nodes start at their DC levels, as after a long
# disable. The table value lies between the two and must hold against both (doc/method.rst,
# section Three-state arcs).
ENABLE_STARTS = ("history", "settled")
ENABLE_HISTORY = 1e-9
ENABLE_SIDE_CHANGE = 2e-9
ENABLE_START = 4e-9
HISTORY_EDGE = 50e-12
HOLD_OHMS = 1e3
# the hold opens this long before the timed edge and takes RELEASE_TIME to open
RELEASE_LEAD = 10e-12
RELEASE_TIME = 5e-12


class NldmError(RuntimeError):
    pass


class MeasureError(NldmError):
    pass


class Unsettled(MeasureError):
    def __init__(self, message, window):
        super().__init__(message)
        self.window = window


# thresholds and ramps

@dataclass(frozen=True)
class Levels:
    """The kit's delay and slew thresholds as fractions of the supply."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    @classmethod
    def read(cls, thresholds):
        keys = {"input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
                "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
                "lower_rise": "slew_lower_threshold_pct_rise",
                "upper_rise": "slew_upper_threshold_pct_rise",
                "lower_fall": "slew_lower_threshold_pct_fall",
                "upper_fall": "slew_upper_threshold_pct_fall"}
        missing = [k for k in list(keys.values()) + ["slew_derate_from_library"] if k not in thresholds]
        if missing:
            raise NldmError(f"thresholds lack {', '.join(missing)}")
        levels = cls(**{name: thresholds[key] / 100 for name, key in keys.items()},
                     derate=thresholds["slew_derate_from_library"])
        for edge in ("rise", "fall"):
            if not 0 <= levels.lower(edge) < levels.upper(edge) <= 1:
                raise NldmError(f"slew thresholds for {edge} out of order: {thresholds}")
        if levels.derate <= 0:
            raise NldmError(f"slew_derate_from_library must be positive, not {levels.derate}")
        return levels

    def input(self, edge):
        return self.input_rise if edge == "rise" else self.input_fall

    def output(self, edge):
        return self.output_rise if edge == "rise" else self.output_fall

    def lower(self, edge):
        return self.lower_rise if edge == "rise" else self.lower_fall

    def upper(self, edge):
        return self.upper_rise if edge == "rise" else self.upper_fall

    def ramp(self, slew, edge):
        """Full-swing time of a straight ramp whose table transition is `slew`."""
        return slew * self.derate / (self.upper(edge) - self.lower(edge))


def max_transition(thresholds):
    """The header's default_max_transition (ns), which ends the slew index."""
    value = thresholds.get("default_max_transition") if isinstance(thresholds, dict) else None
    if value is None:
        raise NldmError("thresholds lack default_max_transition")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > SLEW_FIRST:
        raise NldmError(f"default_max_transition {value!r} ns is not above the first slew "
                        f"{SLEW_FIRST} ns")
    return float(value)


@dataclass(frozen=True)
class Ramp:
    """Input up from `start`, held for `hold`, then down, and the run ends `tail` later (s)."""

    rise: float
    fall: float
    hold: float
    tail: float
    start: float = START

    @property
    def second(self):
        return self.start + self.rise + self.hold

    @property
    def stop(self):
        return self.second + self.fall + self.tail


@dataclass(frozen=True)
class Edge:
    """One input edge from `start`, `ramp` long, and the run ends `tail` after it (s)."""

    ramp: float
    tail: float
    start: float = START

    @property
    def stop(self):
        return self.start + self.ramp + self.tail


@dataclass(frozen=True)
class Event:
    """What one side state of a three-state arc does: the pin edge that enables the output
    and the level the output is driven to."""

    kind: str
    enable_edge: str
    driven: str

    @property
    def input_edge(self):
        if self.kind == logic.ENABLE:
            return self.enable_edge
        return "fall" if self.enable_edge == "rise" else "rise"

    @property
    def sense(self):
        return logic.three_state_sense(self.kind, self.enable_edge)

    @property
    def output_edge(self):
        """The output's edge: toward its driven level on enable, away from it on disable."""
        toward = "rise" if self.driven == "1" else "fall"
        if self.kind == logic.ENABLE:
            return toward
        return "fall" if toward == "rise" else "rise"

    @property
    def tables(self):
        # Liberty reads a disable's cell_rise as 0 to Z and its cell_fall as 1 to Z
        if self.kind == logic.ENABLE:
            return (f"cell_{self.output_edge}", f"{self.output_edge}_transition")
        return (f"cell_{self.output_edge}",)


# measurement

def crossing(t, wave, level, edge, begin, end, what="waveform"):
    """Time of the first `edge` crossing of `level` between begin and end, interpolated linearly."""
    inside = np.nonzero((t >= begin) & (t <= end))[0]
    if len(inside) >= 2:
        times, values = t[inside], wave[inside]
        if edge == "rise":
            hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
        else:
            hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
        if len(hits):
            k = hits[0]
            return float(times[k] + (level - values[k]) * (times[k + 1] - times[k])
                         / (values[k + 1] - values[k]))
    direction = "rising" if edge == "rise" else "falling"
    raise MeasureError(f"no {direction} crossing of {level:.4g} V on the {what} "
                       f"between {begin:.4g} s and {end:.4g} s")


def _edge(t, vin, vout, input_edge, output_edge, begin, end, vdd, levels, window=None):
    limit = SETTLE_SHARE * vdd
    far = vdd if output_edge == "rise" else 0.0
    last = float(np.interp(end, t, vout))
    if abs(last - far) > limit:
        if abs(last - (vdd - far)) <= limit:
            raise MeasureError(f"output stays at {last:.4g} V between {begin:.4g} s and "
                               f"{end:.4g} s, with no {output_edge} edge")
        window = window or ("first" if begin == 0 else "second")
        where = "when the input starts down" if window == "first" else "at the end of the run"
        raise Unsettled(f"output is {abs(last - far) * 1e3:.3g} mV from its rail {where} "
                        f"(limit {limit * 1e3:.3g} mV)", window)
    t_in = crossing(t, vin, levels.input(input_edge) * vdd, input_edge, begin, end, "input")
    t_out = crossing(t, vout, levels.output(output_edge) * vdd, output_edge, begin, end, "output")
    t_lower = crossing(t, vout, levels.lower(output_edge) * vdd, output_edge, begin, end, "output")
    t_upper = crossing(t, vout, levels.upper(output_edge) * vdd, output_edge, begin, end, "output")
    between = t_upper - t_lower if output_edge == "rise" else t_lower - t_upper
    return {f"cell_{output_edge}": t_out - t_in, f"{output_edge}_transition": between / levels.derate}


def waveforms(t, vin, vout, stop):
    """The three waveforms as float arrays, refused unless they are one numeric run from 0 to stop."""
    try:
        t, vin, vout = (np.asarray(x, dtype=float) for x in (t, vin, vout))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveforms are not numeric: {error}") from None
    if t.ndim != 1 or t.shape != vin.shape or t.shape != vout.shape or len(t) < 2:
        raise MeasureError(f"waveforms must be 1-D and of one length, not {t.shape}, "
                           f"{vin.shape} and {vout.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("waveforms hold values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase throughout the run")
    if t[0] > 0 or t[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run covers {t[0]:.4g} s to {t[-1]:.4g} s, not 0 to {stop:.4g} s")
    return t, vin, vout


def measure(t, vin, vout, ramp, sense, vdd, levels):
    """Delay and transition of both output edges of one run, in seconds.

    The output must start at its rail, lie within SETTLE_SHARE of the swing of the other
    rail when the input starts down, and be back at the first rail at the end of the run.
    An output still moving at either point raises Unsettled, so the caller can hold longer.
    """
    t, vin, vout = waveforms(t, vin, vout, ramp.stop)
    if sense not in SENSES:
        raise MeasureError(f"timing sense must be one of {', '.join(SENSES)}, not '{sense}'")

    first, second = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    rail = vdd if first == "fall" else 0.0
    if abs(vout[0] - rail) > SETTLE_SHARE * vdd:
        raise MeasureError(f"output starts at {vout[0]:.4g} V, not at the {rail:g} V rail, so the "
                           f"side state does not set up a {first} edge")
    values = _edge(t, vin, vout, "rise", first, 0.0, ramp.second, vdd, levels)
    values.update(_edge(t, vin, vout, "fall", second, ramp.second, t[-1], vdd, levels))
    return values


class NeverLeaves(MeasureError):
    pass


def measure_enable(t, vin, vout, edge, event, vdd, levels):
    """Delay and transition of an enabled output, in seconds.

    The output must start at the rail opposite its driven level and lie within SETTLE_SHARE of
    the swing of its driven rail at the end of the run; an output still moving there raises
    Unsettled, so the caller can run longer.
    """
    t, vin, vout = waveforms(t, vin, vout, edge.stop)
    if event.kind != logic.ENABLE:
        raise MeasureError(f"measure_enable is given a {event.kind} event")
    start = 0.0 if event.output_edge == "rise" else vdd
    at_edge = float(np.interp(edge.start, t, vout))
    for when, level in (("starts", vout[0]), ("stands before the input edge", at_edge)):
        if abs(level - start) > SETTLE_SHARE * vdd:
            raise MeasureError(f"output {when} at {level:.4g} V, not at the {start:g} V rail "
                               f"opposite the level it is enabled to")
    return _edge(t, vin, vout, event.input_edge, event.output_edge, edge.start, t[-1], vdd,
                 levels, window="tail")


def departure_level(driven, vdd, share=DEPARTURE_SHARE):
    """The output voltage `share` of VDD away from its driven rail."""
    if driven not in ("0", "1"):
        raise MeasureError(f"driven level must be '0' or '1', not {driven!r}")
    return vdd * (1 - share) if driven == "1" else vdd * share


def measure_disable(t, vin, vout, edge, event, vdd, levels, share=DEPARTURE_SHARE):
    """Disable delay (s) from the input's threshold crossing to the output leaving its rail by
    `share` of VDD, as {cell_rise} for 0 to Z or {cell_fall} for 1 to Z.

    Also returns the time the output takes from half the share to the share, which sets the
    time step, and the output's offset from its rail at the start, as a share of VDD. The
    output must start within OFFSET_LIMIT of its rail and hold there until the input edge. An
    output that has not left its rail by the end of the run raises NeverLeaves.
    """
    t, vin, vout = waveforms(t, vin, vout, edge.stop)
    if event.kind != logic.DISABLE:
        raise MeasureError(f"measure_disable is given a {event.kind} event")
    rail = vdd if event.driven == "1" else 0.0
    offset = abs(vout[0] - rail)
    if offset > OFFSET_LIMIT * vdd:
        raise MeasureError(f"output starts {offset * 1e3:.4g} mV from its {rail:g} V rail under "
                           f"the pull, past the limit of {OFFSET_LIMIT * vdd * 1e3:.4g} mV")
    moved = abs(float(np.interp(edge.start, t, vout)) - vout[0])
    if moved > SETTLE_SHARE * vdd:
        raise MeasureError(f"output moves by {moved * 1e3:.3g} mV before the input edge "
                           f"(limit {SETTLE_SHARE * vdd * 1e3:.3g} mV)")
    level = departure_level(event.driven, vdd, share)
    t_in = crossing(t, vin, levels.input(event.input_edge) * vdd, event.input_edge, 0.0, t[-1],
                    "input")
    try:
        t_out = crossing(t, vout, level, event.output_edge, 0.0, t[-1], "output")
    except MeasureError:
        raise NeverLeaves(f"output never leaves its {rail:g} V rail by {share:.0%} of VDD "
                          f"({level:.4g} V) up to the end of the run at {t[-1]:.4g} s; it ends "
                          f"at {vout[-1]:.4g} V") from None
    t_half = crossing(t, vout, departure_level(event.driven, vdd, share / 2), event.output_edge,
                      0.0, t[-1], "output")
    return {f"cell_{event.output_edge}": t_out - t_in}, t_out - t_half, offset / vdd


def _transitions(values):
    found = [values[k] for k in ("rise_transition", "fall_transition") if k in values]
    if not found:
        raise NldmError(f"no output transition among {', '.join(values) or 'no values'}")
    return found


def worst_offset(offsets):
    """The largest start offset of a disable arc's runs, {(slew, load): share of VDD}, with its
    point; the first one on a tie."""
    best = None
    for key, share in offsets.items():
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not math.isfinite(share):
            raise NldmError(f"disable run at {key} has no start offset ({share!r})")
        if best is None or share > offsets[best]:
            best = key
    if best is None:
        raise NldmError("no disable runs to take a start offset from")
    return {"share": offsets[best], "slew": best[0], "load": best[1]}


def faster_transition(values):
    return min(_transitions(values))


def slower_transition(values):
    return max(_transitions(values))


def hold_times(values, ramp, sense, levels):
    """Hold after each input ramp that lets its output edge finish and settle (s)."""
    first, second = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    times = []
    for output_edge, remaining in ((first, (1 - levels.input_rise) * ramp.rise),
                                   (second, levels.input_fall * ramp.fall)):
        after_ramp = values[f"cell_{output_edge}"] - remaining
        times.append(max(0.0, after_ramp)
                     + HOLD_EDGES * values[f"{output_edge}_transition"] * levels.derate)
    return times


# index and interpolation

def significant(x, digits=SIGNIFICANT):
    return float(f"{x:.{digits}g}")


def geometric(first, last, points):
    return [first * (last / first) ** (k / (points - 1)) for k in range(points)]


def slew_index(last):
    if not last > SLEW_FIRST:
        raise NldmError(f"last slew {last} ns is not above the first slew {SLEW_FIRST} ns")
    base = geometric(SLEW_FIRST, last, SLEW_POINTS)
    extra = geometric(base[-2], base[-1], SLEW_EXTRA + 2)[1:-1]
    return sorted({significant(x) for x in base + extra})


def load_index(max_capacitance):
    if not max_capacitance > LOAD_FIRST:
        raise NldmError(f"max_capacitance {max_capacitance} pF is not above the first load "
                        f"{LOAD_FIRST} pF")
    return sorted({significant(x) for x in geometric(LOAD_FIRST, max_capacitance, LOAD_POINTS)})


def centres(axis):
    return [significant(math.sqrt(a * b)) for a, b in zip(axis, axis[1:])]


def thirds(axis):
    return [significant(a + (b - a) / 3) for a, b in zip(axis, axis[1:])]


def axis_position(axis, x):
    """Lower index of the interval that OpenSTA's TableAxis::findAxisIndex picks."""
    last = len(axis) - 1
    if x <= axis[0] or last == 0:
        return 0
    if x >= axis[last]:
        return last - 1
    return int(np.searchsorted(axis, x, side="right")) - 1


def interpolate(index_1, index_2, values, x1, x2):
    """Bilinear interpolation of a two-axis table, as OpenSTA's Table2::findValue does it."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)) or len(index_1) < 2 or len(index_2) < 2:
        raise NldmError(f"table of shape {values.shape} does not fit index lengths "
                        f"{len(index_1)} and {len(index_2)}")
    i = axis_position(index_1, x1)
    j = axis_position(index_2, x2)
    dx1 = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    dx2 = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - dx1) * (1 - dx2) * values[i, j] + dx1 * (1 - dx2) * values[i + 1, j]
            + dx1 * dx2 * values[i + 1, j + 1] + (1 - dx1) * dx2 * values[i, j + 1])


# rules

def bound(direct, share, floor):
    return max(share * abs(direct), floor)


def refine_needed(direct, model):
    """True where interpolation misses by more than REFINE_PART of the gate."""
    return abs(model - direct) > bound(direct, REFINE_SHARE, REFINE_FLOOR)


def gate_met(direct, model):
    """True where interpolation is within the gate of the direct run (share or floor, the larger)."""
    return abs(model - direct) <= bound(direct, GATE_SHARE, GATE_FLOOR)


def between(values):
    """The one value that misses the least and the greatest of `values` by the same part of
    each one's gate bound, the least worst part that any single value reaches against both.
    Every value between the two is then met at least as well as the worse of them."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise NldmError(f"no finite values to take a table value between: {values!r}")
    low, high = min(values), max(values)
    low_bound, high_bound = (bound(v, GATE_SHARE, GATE_FLOOR) for v in (low, high))
    return (low * high_bound + high * low_bound) / (low_bound + high_bound)


def error_record(slew, load, direct, model, start=None):
    limit = bound(direct, GATE_SHARE, GATE_FLOOR)
    record = {"slew": slew, "load": load, "direct": direct, "model": model,
              "error": model - direct, "share": (model - direct) / abs(direct) if direct else None,
              "bound": limit, "ratio": abs(model - direct) / limit}
    if start is not None:
        record["start"] = start
    return record


def worst(records):
    """The record with the largest error against its own bound; the first one on a tie."""
    if not records:
        raise NldmError("no unseen points to judge")
    best = records[0]
    for record in records[1:]:
        if record["ratio"] > best["ratio"]:
            best = record
    return best


def max_load(transition_at, target, first=LOAD_FIRST, growth=BRACKET_GROWTH,
             grow_steps=BRACKET_STEPS, steps=BISECTION_STEPS):
    """Largest load whose output transition stays below target, by geometric bisection.

    `transition_at(load)` gives the slower output edge. The bracket grows by `growth` for at
    most `grow_steps` loads, then is halved in the logarithm `steps` times. The lower end is
    returned, rounded down to SIGNIFICANT digits.
    """
    low = first
    at_low = transition_at(low)
    if at_low >= target:
        raise NldmError(f"output transition {at_low:.4g} ns at the first load {first} pF "
                        f"already reaches {target} ns")
    high = None
    for _ in range(grow_steps):
        trial = low * growth
        if transition_at(trial) >= target:
            high = trial
            break
        low = trial
    if high is None:
        raise NldmError(f"output transition stays below {target} ns up to {low:.4g} pF "
                        f"after {grow_steps} steps")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if transition_at(middle) >= target:
            high = middle
        else:
            low = middle
    scale = 10 ** (math.floor(math.log10(low)) - SIGNIFICANT + 1)
    return significant(math.floor(low / scale) * scale)


# logic

def refuse_unbuilt(cell_logic):
    """Refuse an arc kind that is not built, and a three-state output whose logic lacks its
    enable or disable arcs, which an older logic record would."""
    for arc in cell_logic.arcs:
        if arc.kind not in KINDS:
            raise NldmError(f"{cell_logic.cell}: arc {arc.pin} to {arc.output} is of kind "
                            f"'{arc.kind}', which is not built")
    for output in cell_logic.three_state:
        kinds = {arc.kind for arc in cell_logic.arcs if arc.output == output}
        absent = [kind for kind in logic.THREE_STATE_KINDS if kind not in kinds]
        if absent:
            raise NldmError(f"{cell_logic.cell}: three-state output {output} has no "
                            f"{' or '.join(absent)} arc in its logic; derive the logic again")


def side_sense(cell_logic, pin, output, side_state):
    """positive_unate or negative_unate for one side state, from the truth table."""
    try:
        keys = [logic.vector_key(cell_logic.inputs, {**side_state, pin: level}) for level in (0, 1)]
        low, high = (cell_logic.table[k][output] for k in keys)
    except KeyError as error:
        raise NldmError(f"{cell_logic.cell}: truth table has no row {error} for {pin} with "
                        f"{side_state}") from None
    if {low, high} != {"0", "1"}:
        raise NldmError(f"{cell_logic.cell}: {side_state} does not sensitise {pin} to {output} "
                        f"({low} and {high})")
    return "positive_unate" if high == "1" else "negative_unate"


def find_arc(cell_logic, pin, output, kind=COMBINATIONAL):
    for arc in cell_logic.arcs:
        if arc.pin == pin and arc.output == output and arc.kind == kind:
            if not arc.side_states:
                raise NldmError(f"{cell_logic.cell}: arc {pin} to {output} has no side state")
            return arc
    what = "arc" if kind == COMBINATIONAL else f"{kind} arc"
    raise NldmError(f"{cell_logic.cell}: logic has no {what} from {pin} to {output}")


def three_state_event(cell_logic, pin, output, side_state, kind):
    """The Event of one side state of a three-state arc, from the truth table."""
    if kind not in logic.THREE_STATE_KINDS:
        raise NldmError(f"{cell_logic.cell}: '{kind}' is not a three-state arc kind")
    try:
        enable_edge, driven = logic.three_state_edge(cell_logic.inputs, cell_logic.table, pin,
                                                     output, side_state)
    except logic.LogicError as error:
        raise NldmError(f"{cell_logic.cell}: {error}") from None
    return Event(kind, enable_edge, driven)


# bench

def nearest(points, slew, load):
    """The point closest to (slew, load) on logarithmic axes; the lower one on a tie."""
    return min(points, key=lambda p: (math.log(p[0] / slew) ** 2 + math.log(p[1] / load) ** 2, p))


def history_times(kind):
    """The times (s) of a three-state run, the deck's t_ parameters: the history edge, the side
    inputs' change, the hold's opening and the timed edge. A disable run has no history, so
    its steps are flat and early."""
    if kind == logic.ENABLE:
        history, side, start = ENABLE_HISTORY, ENABLE_SIDE_CHANGE, ENABLE_START
        edge = HISTORY_EDGE
    else:
        history, side, start, edge = START / 5, START * 2 / 5, START, START / 10
    release = start - RELEASE_LEAD if kind == logic.ENABLE else start * 4 / 5
    return {"history": history, "history_end": history + edge, "side": side,
            "side_end": side + edge, "release": release,
            "released": release + min(RELEASE_TIME, edge), "start": start}


def input_waveform(pin, kind=COMBINATIONAL):
    """The source of one input in a cell's deck, its levels named after the pin."""
    node = pin.lower()
    if kind == COMBINATIONAL:
        low, high = f"{{low_{node}}}", f"{{high_{node}}}"
        return (f"vin_{node} {node} 0 pwl(0 {low} {START!r} {low} {{{START!r}+ramp_rise}} {high} "
                f"{{{START!r}+ramp_rise+hold}} {high} {{{START!r}+ramp_rise+hold+ramp_fall}} {low})")
    first, second, third, last = (f"{{{name}_{node}}}" for name in ("first", "second", "third", "last"))
    return (f"vin_{node} {node} 0 pwl(0 {first} {{t_history}} {first} {{t_history_end}} {second} "
            f"{{t_side}} {second} {{t_side_end}} {third} {{t_start}} {third} {{t_start+ramp}} {last})")


def level_names(cell, kind=COMBINATIONAL):
    """The deck parameters that hold the inputs' levels, in input order."""
    names = ("low", "high") if kind == COMBINATIONAL else ("first", "second", "third", "last")
    return [f"{name}_{pin.lower()}" for pin in cell.inputs for name in names]


def deck_text(cell, corner, netlist_file, template=DECK, kind=COMBINATIONAL):
    """The cell's deck at a corner, shared by every arc and side state of one kind: each input
    has its own source and levels, and each output its own load."""
    c = kit.corner(corner)
    if kind != COMBINATIONAL and len(cell.outputs) != 1:
        raise NldmError(f"{cell.name}: a three-state bench takes a cell with one output, not "
                        f"{', '.join(cell.outputs)}")
    fields = {"cell": cell.name, "corner": corner, "models": kit.models_lib(), "process": c.process,
              "netlist": Path(netlist_file).resolve(), "vdd": repr(c.vdd),
              "ports": " ".join(p.lower() for p in cell.ports),
              "levels": " ".join(f"{name}=0" for name in level_names(cell, kind)),
              "loads": " ".join(f"load_{o.lower()}=0" for o in cell.outputs),
              "inputs": "\n".join(input_waveform(p, kind) for p in cell.inputs),
              "load_lines": "\n".join(f"cload_{o.lower()} {o.lower()} 0 {{load_{o.lower()}}}"
                                      for o in cell.outputs)}
    if kind != COMBINATIONAL:
        node = cell.outputs[0].lower()
        times = history_times(logic.ENABLE)
        fields.update(pull_ohms=repr(PULL_OHMS), hold_ohms=repr(HOLD_OHMS),
                      times=" ".join(f"t_{name}={value!r}" for name, value in times.items()),
                      switch_lines="\n".join([f"spull {node} pull pull_on 0 pull_switch",
                                              f"shold {node} pull hold_on 0 hold_switch"]))
    return string.Template(Path(template).read_text()).substitute(fields)


def deck(cell_name, corner, build="build", kind=COMBINATIONAL):
    """The jobs.Deck of a cell's bench of one kind at a corner."""
    cell = netlist.load_cell(cell_name, build)
    template = DECK if kind == COMBINATIONAL else THREE_STATE_DECK
    suffix = "" if kind == COMBINATIONAL else "_three_state"
    return jobs.Deck(f"nldm_{cell_name}{suffix}",
                     deck_text(cell, corner, netlist.netlist_path(cell_name, build), template, kind))


def history_state(cell_logic, pin, output, side_state, event):
    """The side state from which an enable run starts: with the pin at its enabling level, the
    output driven to the rail opposite its enabled level, and the fewest side inputs changed
    from `side_state` (the first in the truth table's order on a tie)."""
    enabling = 1 if event.enable_edge == "rise" else 0
    opposite = "0" if event.driven == "1" else "1"
    others = [p for p in cell_logic.inputs if p != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        try:
            level = cell_logic.table[logic.vector_key(cell_logic.inputs,
                                                      {**state, pin: enabling})][output]
        except KeyError as error:
            raise NldmError(f"{cell_logic.cell}: truth table has no row {error}") from None
        if level == opposite:
            found.append((sum(state[p] != side_state[p] for p in others), state))
    if not found:
        raise NldmError(f"{cell_logic.cell}: no side state drives {output} to {opposite} with "
                        f"{pin} enabling it, so the enable run of {side_state} has no history")
    return min(found, key=lambda entry: entry[0])[1]


class Bench:
    """One arc of a cell on the cell's deck, loaded once, and the direct runs made on it."""

    kind = COMBINATIONAL
    tables = TABLES

    def __init__(self, session, cell_name, corner, pin, output, build="build"):
        self.corner = kit.corner(corner)
        self.cell = netlist.load_cell(cell_name, build)
        if pin not in self.cell.inputs or output not in self.cell.outputs:
            raise NldmError(f"{cell_name} has no input {pin} or no output {output}")
        thresholds = kit.thresholds(corner)
        self.levels = Levels.read(thresholds)
        self.max_transition = max_transition(thresholds)
        self.pin, self.output = pin, output
        own = deck(cell_name, corner, build, self.kind)
        self.circuit = session.load(own.name, own.text)
        self.circuit.set(temp=self.corner.temp)
        self.sense = None
        self.side_state = None
        self.results = {}
        self.settings = {}
        self.runs = 0

    @property
    def vdd(self):
        return self.corner.vdd

    def use(self, side_state, sense):
        """Set the side inputs; results of an earlier side state are dropped."""
        others = [p for p in self.cell.inputs if p != self.pin]
        if sorted(side_state) != sorted(others):
            raise NldmError(f"side state {side_state} must give exactly {', '.join(others)}")
        if sense not in SENSES:
            raise NldmError(f"timing sense must be one of {', '.join(SENSES)}, not '{sense}'")
        levels = {}
        for p in self.cell.inputs:
            low, high = (0.0, self.vdd) if p == self.pin else (self.vdd * int(side_state[p]),) * 2
            levels.update({f"low_{p.lower()}": low, f"high_{p.lower()}": high})
        self.circuit.set(params=levels)
        self.side_state, self.sense = dict(side_state), sense
        self.results, self.settings = {}, {}

    def where(self, slew, load):
        return (f"{self.cell.name} {self.pin} to {self.output} with {self.side_state} at slew "
                f"{slew} ns, load {load} pF (deck {self.circuit.deck_path})")

    def ramp(self, slew, hold=0.0, tail=0.0):
        return Ramp(self.levels.ramp(slew * 1e-9, "rise"), self.levels.ramp(slew * 1e-9, "fall"),
                    hold, tail)

    def transient(self, slew, load, hold, tail, step, keep=None):
        """One run; `keep` is called with the plot still loaded, for `meas` statements."""
        ramp = self.ramp(slew, hold, tail)
        self.circuit.set(params={"ramp_rise": ramp.rise, "ramp_fall": ramp.fall, "hold": ramp.hold,
                                 f"load_{self.output.lower()}": load * 1e-12})
        return (ramp,) + self._run(ramp.stop, step, slew, load, keep)

    def _run(self, stop, step, slew, load, keep):
        step = float(step)
        if stop / step > MAX_POINTS:
            raise NldmError(f"a run of {stop:.3g} s at a {step:.3g} s step would exceed "
                            f"{MAX_POINTS} points: {self.where(slew, load)}")
        analysis = f"tran {step!r} {float(stop)!r} 0 {step!r}"
        names = ["time", self.pin.lower(), self.output.lower()]
        self.runs += 1
        if keep is None:
            vectors = self.circuit.run(analysis, names)
            printed = None
        else:
            self.circuit.command(analysis)
            library = spice.library()
            plot = library.current_plot()
            try:
                printed = keep()
                vectors = {name: library.vector(f"{plot}.{name}") for name in names}
            finally:
                library.command(f"destroy {plot}")
        return [vectors[n] for n in names], printed

    def _guess(self, slew, load):
        """Delays and transitions (s) for a new point, from the nearest point run so far."""
        if not self.results:
            scale = max(slew, FIRST_GUESS) * 1e-9
            return {"cell_rise": scale, "cell_fall": scale, "rise_transition": scale,
                    "fall_transition": scale}, 1.0
        near = nearest(self.results, slew, load)
        values = {k: v * 1e-9 for k, v in self.results[near].items()}
        return values, load / near[1]

    def point(self, slew, load):
        """The four table values (ns) at one point, from a settled run with a fine enough step."""
        slew, load = significant(slew), significant(load)
        key = (slew, load)
        if key in self.results:
            return self.results[key]
        guess, growth = self._guess(slew, load)
        scaled = {k: v * max(1.0, growth) for k, v in guess.items()}
        hold, tail = hold_times(scaled, self.ramp(slew), self.sense, self.levels)
        fastest = faster_transition(guess) * self.levels.derate
        step = STEP_MARGIN * fastest * min(1.0, growth) / STEPS_PER_EDGE
        for attempt in range(RERUNS + 1):
            ramp, waves, _ = self.transient(slew, load, hold, tail, step)
            try:
                values = measure(*waves, ramp, self.sense, self.vdd, self.levels)
            except Unsettled as error:
                if attempt == RERUNS:
                    raise NldmError(f"{error} after {RERUNS} longer holds: "
                                    f"{self.where(slew, load)}") from error
                if error.window == "first":
                    hold *= 2
                else:
                    tail *= 2
                continue
            except MeasureError as error:
                raise NldmError(f"{error}: {self.where(slew, load)}") from error
            fastest = faster_transition(values) * self.levels.derate
            if step <= fastest / STEPS_PER_EDGE:
                self.results[key] = {k: v * 1e9 for k, v in values.items()}
                self.settings[key] = (hold, tail, step)
                return self.results[key]
            if attempt == RERUNS:
                raise NldmError(f"time step {step:.3g} s still above 1/{STEPS_PER_EDGE} of the "
                                f"{fastest:.3g} s output transition after {RERUNS} reruns: "
                                f"{self.where(slew, load)}")
            step = STEP_MARGIN * fastest / STEPS_PER_EDGE
            needed = hold_times(values, ramp, self.sense, self.levels)
            hold, tail = max(hold, needed[0]), max(tail, needed[1])
        raise NldmError(f"no accepted run: {self.where(slew, load)}")

    def table(self, slews, loads):
        grid = {name: np.zeros((len(slews), len(loads))) for name in self.tables}
        for i, s in enumerate(slews):
            for j, l in enumerate(loads):
                values = self.point(s, l)
                for name in self.tables:
                    grid[name][i, j] = values[name]
        return grid

    def slower_transition(self, slew, load):
        return slower_transition(self.point(slew, load))

    def directs(self, slew, load):
        """The direct runs that the table must meet at one point, by start: one here."""
        return {None: self.point(slew, load)}

    def meas_check(self, slew, load):
        """Our measurement against ngspice's `meas` on the same run, and at half the step."""
        ours = self.point(slew, load)
        hold, tail, step = self.settings[(significant(slew), significant(load))]
        statements = meas_statements(self.sense, self.pin.lower(), self.output.lower(),
                                     self.vdd, self.levels)

        def keep():
            return [self.circuit.command(s) for s in statements.values()]

        ramp, waves, printed = self.transient(slew, load, hold, tail, step, keep)
        same = {k: v * 1e9 for k, v in measure(*waves, ramp, self.sense, self.vdd, self.levels).items()}
        found = {name: parse_meas(name, lines) for name, lines in zip(statements, printed)}
        meas = {"cell_rise": found["delay_rise"], "cell_fall": found["delay_fall"],
                "rise_transition": found["slew_rise"] / self.levels.derate,
                "fall_transition": found["slew_fall"] / self.levels.derate}
        ramp, waves, _ = self.transient(slew, load, hold, tail, step / 2)
        half = {k: v * 1e9 for k, v in measure(*waves, ramp, self.sense, self.vdd, self.levels).items()}
        return {"slew": slew, "load": load, "step": step, "hold": hold, "tail": tail, "ours": ours,
                "same_run": same,
                "meas": {k: v * 1e9 for k, v in meas.items()}, "half_step": half}


class ThreeStateBench(Bench):
    """One three-state arc's deck, with one input edge a run, and the direct runs made on it."""

    def __init__(self, session, cell_name, corner, pin, output, kind, build="build"):
        if kind not in logic.THREE_STATE_KINDS:
            raise NldmError(f"a three-state bench takes {' or '.join(logic.THREE_STATE_KINDS)}, "
                            f"not {kind!r}")
        self.kind = kind
        super().__init__(session, cell_name, corner, pin, output, build)
        self.event = self.history = None
        self.edges, self.offsets, self.starts = {}, {}, {}
        self.start = None

    @property
    def tables(self):
        if self.event is None:
            raise NldmError(f"{self.cell.name} {self.pin} to {self.output}: no side state set")
        return self.event.tables

    def use(self, side_state, event, history=None):
        """Set the side inputs, the input's levels, the pull and the hold for one side state's
        event; an enable run starts from the side state `history` (history_state)."""
        others = [p for p in self.cell.inputs if p != self.pin]
        if sorted(side_state) != sorted(others):
            raise NldmError(f"side state {side_state} must give exactly {', '.join(others)}")
        if not isinstance(event, Event) or event.kind != self.kind:
            raise NldmError(f"a {self.kind} bench needs a {self.kind} event, not {event!r}")
        enable = self.kind == logic.ENABLE
        if enable != (history is not None) or (enable and sorted(history) != sorted(others)):
            raise NldmError(f"an enable run needs a history side state of {', '.join(others)}, "
                            f"and a disable run none, not {history!r}")
        params = {"keep_pull": int(not enable), "hold": int(enable)}
        params.update({f"t_{name}": value for name, value in history_times(self.kind).items()})
        self.history = dict(history) if history else None
        self.side_state, self.event, self.sense = dict(side_state), event, event.sense
        params.update(self._start_levels(ENABLE_STARTS[0] if enable else None))
        self.circuit.set(params=params, sources={"vpull": 0.0 if event.driven == "1" else self.vdd})
        self.start = ENABLE_STARTS[0] if enable else None
        self.results, self.settings, self.edges, self.offsets, self.starts = {}, {}, {}, {}, {}

    def _start_levels(self, start):
        """The input levels of a run: a disable run's (start None), or an enable run's from
        its history or from the settled disabled state, in which every input holds the level
        it has just before the timed edge from the operating point on."""
        first_level, end = ((0.0, self.vdd) if self.event.input_edge == "rise"
                            else (self.vdd, 0.0))
        pin = self.pin.lower()
        first = {None: first_level, "history": end, "settled": first_level}[start]
        levels = {f"first_{pin}": first, f"second_{pin}": first_level,
                  f"third_{pin}": first_level, f"last_{pin}": end}
        for p in self.cell.inputs:
            if p == self.pin:
                continue
            level = self.vdd * int(self.side_state[p])
            before = self.vdd * int(self.history[p]) if start == "history" else level
            levels.update({f"first_{p.lower()}": before, f"second_{p.lower()}": before,
                           f"third_{p.lower()}": level, f"last_{p.lower()}": level})
        return levels

    def use_start(self, start):
        """Make the enable runs from one of ENABLE_STARTS."""
        if self.kind != logic.ENABLE or start not in ENABLE_STARTS:
            raise NldmError(f"a {self.kind} run has no start {start!r}; an enable run starts "
                            f"from one of {', '.join(ENABLE_STARTS)}")
        if start != self.start:
            self.circuit.set(params=self._start_levels(start))
            self.start = start

    def edge(self, slew, tail=0.0):
        return Edge(self.levels.ramp(slew * 1e-9, self.event.input_edge), tail,
                    history_times(self.kind)["start"])

    def transient(self, slew, load, tail, step, keep=None):
        """One run; `keep` is called with the plot still loaded, for `meas` statements."""
        edge = self.edge(slew, tail)
        self.circuit.set(params={"ramp": edge.ramp, f"load_{self.output.lower()}": load * 1e-12})
        return (edge,) + self._run(edge.stop, step, slew, load, keep)

    def measure(self, edge, waves):
        """Values (s) of one run, the output's own edge time (s) that sets the step, and the
        disable run's start offset as a share of VDD."""
        if self.kind == logic.ENABLE:
            values = measure_enable(*waves, edge, self.event, self.vdd, self.levels)
            return values, slower_transition(values) * self.levels.derate, None
        return measure_disable(*waves, edge, self.event, self.vdd, self.levels)

    def tail_time(self, delay, edge_time, slew):
        """Run time after the input ramp that lets the output event finish (s)."""
        ramp = self.edge(slew).ramp
        if self.event.input_edge == "rise":
            remaining = (1 - self.levels.input_rise) * ramp
        else:
            remaining = self.levels.input_fall * ramp
        return max(0.0, delay - remaining) + HOLD_EDGES * edge_time

    def point(self, slew, load):
        """The event's table values (ns) at one point, from accepted runs. An enable point is
        run from each of ENABLE_STARTS, and its value is the one between them (`between`)."""
        slew, load = significant(slew), significant(load)
        key = (slew, load)
        if key in self.results:
            return self.results[key]
        if self.kind != logic.ENABLE:
            values, edge_time, offset, settings = self._accepted(slew, load)
            self.offsets[key] = offset
        else:
            found, edge_times, settings = {}, [], {}
            for start in ENABLE_STARTS:
                self.use_start(start)
                found[start], edge_time, _, settings[start] = self._accepted(slew, load)
                edge_times.append(edge_time)
            self.starts[key] = found
            values = {name: between([found[s][name] for s in ENABLE_STARTS])
                      for name in self.tables}
            edge_time = min(edge_times)
        self.results[key], self.edges[key], self.settings[key] = values, edge_time, settings
        return values

    def where(self, slew, load):
        start = f" from the {self.start} start" if self.start else ""
        return super().where(slew, load).replace(" at slew ", f"{start} at slew ", 1)

    def directs(self, slew, load):
        """The direct runs that the table must meet at one point, by start."""
        self.point(slew, load)
        key = (significant(slew), significant(load))
        return dict(self.starts[key]) if self.kind == logic.ENABLE else {None: self.results[key]}

    def _accepted(self, slew, load):
        """The values (ns) of one accepted run at the bench's start, the output's edge time
        (s), the disable run's start offset and the run's (tail, step)."""
        delay_name = self.tables[0]
        if self.results:
            near = nearest(self.results, slew, load)
            delay, edge_time = self.results[near][delay_name] * 1e-9, self.edges[near]
            growth = load / near[1]
        else:
            delay = edge_time = max(slew, FIRST_GUESS) * 1e-9
            growth = 1.0
        tail = self.tail_time(abs(delay) * max(1.0, growth), edge_time * max(1.0, growth), slew)
        step = STEP_MARGIN * edge_time * min(1.0, growth) / STEPS_PER_EDGE
        for attempt in range(RERUNS + 1):
            edge, waves, _ = self.transient(slew, load, tail, step)
            try:
                values, edge_time, offset = self.measure(edge, waves)
            except (Unsettled, NeverLeaves) as error:
                if attempt == RERUNS:
                    raise NldmError(f"{error} after {RERUNS} longer runs: "
                                    f"{self.where(slew, load)}") from error
                tail *= 2
                continue
            except MeasureError as error:
                raise NldmError(f"{error}: {self.where(slew, load)}") from error
            if step <= edge_time / STEPS_PER_EDGE:
                return {k: v * 1e9 for k, v in values.items()}, edge_time, offset, (tail, step)
            if attempt == RERUNS:
                raise NldmError(f"time step {step:.3g} s still above 1/{STEPS_PER_EDGE} of the "
                                f"{edge_time:.3g} s output edge after {RERUNS} reruns: "
                                f"{self.where(slew, load)}")
            step = STEP_MARGIN * edge_time / STEPS_PER_EDGE
            tail = max(tail, self.tail_time(abs(values[delay_name]), edge_time, slew))
        raise NldmError(f"no accepted run: {self.where(slew, load)}")

    def meas_check(self, slew, load, start=None):
        """Our measurement against ngspice's `meas` on the same run, and at half the step; an
        enable point on the run from `start` (the first of ENABLE_STARTS by default)."""
        self.point(slew, load)
        key = (significant(slew), significant(load))
        if self.kind == logic.ENABLE:
            start = start or ENABLE_STARTS[0]
            self.use_start(start)
            ours, (tail, step) = self.starts[key][start], self.settings[key][start]
        elif start is not None:
            raise NldmError(f"a {self.kind} run has no start {start!r}")
        else:
            ours, (tail, step) = self.results[key], self.settings[key]
        statements = three_state_meas_statements(self.event, self.pin.lower(),
                                                 self.output.lower(), self.vdd, self.levels)

        def keep():
            return [self.circuit.command(s) for s in statements.values()]

        edge, waves, printed = self.transient(slew, load, tail, step, keep)
        same = {k: v * 1e9 for k, v in self.measure(edge, waves)[0].items()}
        found = {name: parse_meas(name, lines) for name, lines in zip(statements, printed)}
        delay_name = self.tables[0]
        meas = {delay_name: found["delay"]}
        if "slew" in found:
            meas[f"{self.event.output_edge}_transition"] = found["slew"] / self.levels.derate
        edge, waves, _ = self.transient(slew, load, tail, step / 2)
        half = {k: v * 1e9 for k, v in self.measure(edge, waves)[0].items()}
        return {"slew": slew, "load": load, "step": step, "tail": tail, "kind": self.kind,
                "start": start, "tables": list(self.tables), "ours": ours, "same_run": same,
                "meas": {k: v * 1e9 for k, v in meas.items()}, "half_step": half}


def meas_statements(sense, pin_node, output_node, vdd, levels):
    """ngspice `meas` statements for both edges, written from the thresholds alone."""
    first, second = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    statements = {}
    for input_edge, output_edge in (("rise", first), ("fall", second)):
        trigger = f"v({pin_node}) val={levels.input(input_edge) * vdd!r} {input_edge}=1"
        target = f"v({output_node}) val={levels.output(output_edge) * vdd!r} {output_edge}=1"
        statements[f"delay_{output_edge}"] = (f"meas tran delay_{output_edge} trig {trigger} "
                                              f"targ {target}")
        start, end = ((levels.lower(output_edge), levels.upper(output_edge)) if output_edge == "rise"
                      else (levels.upper(output_edge), levels.lower(output_edge)))
        statements[f"slew_{output_edge}"] = (
            f"meas tran slew_{output_edge} trig v({output_node}) val={start * vdd!r} {output_edge}=1 "
            f"targ v({output_node}) val={end * vdd!r} {output_edge}=1")
    return statements


def three_state_meas_statements(event, pin_node, output_node, vdd, levels):
    """ngspice `meas` statements for a three-state event, written from the thresholds alone:
    the delay, and for an enable the output transition."""
    trigger = (f"v({pin_node}) val={levels.input(event.input_edge) * vdd!r} "
               f"{event.input_edge}=1")
    edge = event.output_edge
    if event.kind == logic.ENABLE:
        level = levels.output(edge) * vdd
    else:
        level = departure_level(event.driven, vdd)
    statements = {"delay": f"meas tran delay trig {trigger} targ v({output_node}) val={level!r} "
                           f"{edge}=1"}
    if event.kind == logic.ENABLE:
        start, end = ((levels.lower(edge), levels.upper(edge)) if edge == "rise"
                      else (levels.upper(edge), levels.lower(edge)))
        statements["slew"] = (f"meas tran slew trig v({output_node}) val={start * vdd!r} {edge}=1 "
                              f"targ v({output_node}) val={end * vdd!r} {edge}=1")
    return statements


def parse_meas(name, lines):
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise NldmError(f"meas {name} printed no value: {' | '.join(lines)}")


# arcs and jobs

def characterise(bench, max_capacitance=None):
    """Index, tables, refinement counts and unseen-point errors of the bench's side state.

    A disable arc is given the output's max_capacitance, because its output has no edge of
    its own to limit; every other arc finds its own.
    """
    started, runs = time.monotonic(), bench.runs
    tables = bench.tables
    last = significant(bench.max_transition)
    if (bench.kind == logic.DISABLE) != (max_capacitance is not None):
        raise NldmError(f"{bench.kind} arc {bench.pin} to {bench.output}: only a disable arc "
                        f"is given max_capacitance, and it must be (given {max_capacitance!r})")
    if max_capacitance is None:
        capacitance = max_load(lambda load: bench.slower_transition(last, load), last)
    else:
        capacitance = significant(max_capacitance)
    slews, loads = slew_index(last), load_index(capacitance)
    refinement = []
    probed = set()
    for number in range(1, REFINE_PASSES + 1):
        before = bench.runs
        grid = bench.table(slews, loads)
        probes = [(s, l) for s in centres(slews) for l in centres(loads)]
        probed.update(probes)
        failed = []
        for s, l in probes:
            # an enable point's value lies between its starts, so the table is refined where it
            # misses that value; the gate below then judges it against every start
            direct = bench.point(s, l)
            if any(refine_needed(direct[n], interpolate(slews, loads, grid[n], s, l)) for n in tables):
                failed.append((s, l))
        added_slews = sorted({s for s, _ in failed} - set(slews))
        added_loads = sorted({l for _, l in failed} - set(loads))
        refinement.append({"pass": number, "probes": len(probes), "misses": len(failed),
                           "slews_added": len(added_slews), "loads_added": len(added_loads),
                           "runs": bench.runs - before})
        if not failed:
            break
        slews = sorted(set(slews) | set(added_slews))
        loads = sorted(set(loads) | set(added_loads))
    grid = bench.table(slews, loads)

    points = [(s, l) for s in thirds(slews) for l in thirds(loads)]
    reused = [p for p in points if p in probed or p in bench.results]
    if reused:
        raise NldmError(f"unseen points {reused} coincide with points already run")
    records = {n: [] for n in tables}
    for s, l in points:
        for start, direct in bench.directs(s, l).items():
            for n in tables:
                records[n].append(error_record(s, l, direct[n],
                                               interpolate(slews, loads, grid[n], s, l), start))
    # the value at a grid point of an enable group must itself hold against every start
    starts = {n: [] for n in tables}
    for i, s in enumerate(slews):
        for j, l in enumerate(loads):
            for start, direct in bench.directs(s, l).items():
                if start is not None:
                    for n in tables:
                        starts[n].append(error_record(s, l, direct[n], float(grid[n][i, j]), start))

    result = {"pin": bench.pin, "output": bench.output, "kind": bench.kind, "sense": bench.sense,
              "side_state": bench.side_state, "when": logic.when(bench.side_state),
              "tables": list(tables), "max_capacitance": capacitance, "index_1": slews,
              "index_2": loads}
    result.update({n: grid[n].tolist() for n in tables})
    result.update({"refinement": refinement, "unseen_points": len(points),
                   "unseen": {n: worst(records[n]) for n in tables},
                   "runs": bench.runs - runs, "seconds": time.monotonic() - started})
    if bench.kind == logic.ENABLE:
        result.update({"starts": list(ENABLE_STARTS),
                       "grid_starts": {n: worst(starts[n]) for n in tables}})
    if bench.kind == logic.DISABLE:
        result.update({"pull_ohms": PULL_OHMS, "departure_share": DEPARTURE_SHARE,
                       "offset": worst_offset(bench.offsets)})
    return result


def arc_job(session, cell_name, corner, pin, output, side_state, build="build",
            kind=COMBINATIONAL, max_capacitance=None):
    """One side state of one logic arc, on the arc's own loaded deck; a job for flintcv.jobs.

    A disable arc is given its output's max_capacitance. The arc record holds `job_seconds`,
    the job's own time from its start to its end with the deck load, for the stage's busy
    share.
    """
    started = time.monotonic()
    cell_logic = logic.load(cell_name, build)
    refuse_unbuilt(cell_logic)
    arc = find_arc(cell_logic, pin, output, kind)
    if side_state not in arc.side_states:
        raise NldmError(f"{cell_name}: {side_state} is not a side state of the arc {pin} to "
                        f"{output} in its logic")

    loading = time.monotonic()
    bench = make_bench(session, cell_logic, corner, pin, output, side_state, kind, build)
    loaded = time.monotonic() - loading
    result = characterise(bench, max_capacitance)
    result["deck_load_seconds"] = loaded
    result["ngspice"] = session.version
    result["job_seconds"] = time.monotonic() - started
    return result


def make_bench(session, cell_logic, corner, pin, output, side_state, kind, build="build"):
    """The loaded bench of one arc kind, set to one side state."""
    if kind == COMBINATIONAL:
        sense = side_sense(cell_logic, pin, output, side_state)
        bench = Bench(session, cell_logic.cell, corner, pin, output, build)
        bench.use(side_state, sense)
        return bench
    event = three_state_event(cell_logic, pin, output, side_state, kind)
    bench = ThreeStateBench(session, cell_logic.cell, corner, pin, output, kind, build)
    history = (history_state(cell_logic, pin, output, side_state, event)
               if kind == logic.ENABLE else None)
    bench.use(side_state, event, history)
    return bench


def meas_job(session, cell_name, corner, pin, output, side_state, sense, slew, load, build="build"):
    """One point measured by our code and by ngspice's `meas`; a job for flintcv.jobs."""
    bench = Bench(session, cell_name, corner, pin, output, build)
    bench.use(side_state, sense)
    return bench.meas_check(slew, load)


def arc_name(cell_name, arc, sense=False):
    """The cell, pin, output, kind and side state of an arc record, for messages."""
    kind = arc.get("kind", COMBINATIONAL)
    what = "" if kind == COMBINATIONAL else f" {kind}"
    side = arc["when"] or "no side inputs"
    if sense:
        side += f", {arc['sense']}"
    return f"{cell_name} {arc['pin']} to {arc['output']}{what} ({side})"


def summary(cell_name, result):
    lines = [f"{arc_name(cell_name, result, sense=True)}: "
             f"{result['runs']} runs in {result['seconds']:.1f} s "
             f"({1e3 * result['seconds'] / max(result['runs'], 1):.0f} ms a run, deck loaded in "
             f"{result.get('deck_load_seconds', 0):.1f} s), "
             f"max_capacitance {result['max_capacitance']:.5g} pF, "
             f"index {len(result['index_1'])} x {len(result['index_2'])}"]
    for r in result["refinement"]:
        lines.append(f"  refinement pass {r['pass']}: {r['misses']} of {r['probes']} centres missed, "
                     f"{r['slews_added']} slews and {r['loads_added']} loads added, {r['runs']} runs")
    for heading, records in (("worst unseen", result["unseen"]),
                             ("worst grid point", result.get("grid_starts") or {})):
        for name, w in records.items():
            share = f"{100 * w['share']:+.2f}%" if w["share"] is not None else "n/a"
            start = f" from the {w['start']} start" if w.get("start") else ""
            lines.append(f"  {heading} {name}: {1e3 * w['error']:+.3f} ps ({share}){start} at "
                         f"slew {w['slew']} ns, load {w['load']} pF, {w['ratio']:.2f} of its bound")
    if "offset" in result:
        o = result["offset"]
        lines.append(f"  pull {result['pull_ohms'] / 1e3:g} kohm, departure "
                     f"{100 * result['departure_share']:g}% of VDD, worst start offset "
                     f"{100 * o['share']:.3f}% of VDD at slew {o['slew']} ns, load {o['load']} pF")
    return "\n".join(lines)


def sets_capacitance(arc):
    """Whether an arc record limits its output's max_capacitance: every arc that drives an edge
    into the load does, and a disable arc does not."""
    return arc.get("kind", COMBINATIONAL) != logic.DISABLE


def output_capacitance(arcs):
    """max_capacitance of each output: the least over its driving arcs and side states."""
    least = {}
    for arc in arcs:
        if sets_capacitance(arc):
            out = arc["output"]
            least[out] = min(least.get(out, math.inf), arc["max_capacitance"])
    return least


def arc_tables(arc):
    """The tables an arc record holds; a record that does not say holds all four."""
    names = arc.get("tables", TABLES)
    if (not isinstance(names, (list, tuple)) or not names
            or any(name not in TABLES for name in names) or len(set(names)) != len(names)):
        raise NldmError(f"arc tables {names!r} are not among {', '.join(TABLES)}")
    return list(names)


def result_path(cell_name, corner, build="build"):
    return Path(build) / "nldm" / corner / f"{cell_name}.json"


def arc_misses(cell_name, arc):
    """One arc record's problems (a garbled or missing record) and its gate misses (a table
    outside the gate), as two lists of lines."""
    problems, gate = [], []
    try:
        name = arc_name(cell_name, arc)
    except (KeyError, TypeError, AttributeError):
        return [f"{cell_name}: an arc lacks its pin, output or when"], []
    try:
        tables = arc_tables(arc)
    except NldmError as error:
        return [f"{name}: {error}"], []
    unseen = arc.get("unseen") or {}
    if not arc.get("unseen_points"):
        problems.append(f"{name}: no unseen points were run")
    judged = [("unseen-point", unseen)]
    if arc.get("kind") == logic.ENABLE:
        if arc.get("starts") != list(ENABLE_STARTS):
            problems.append(f"{name}: the enable runs were not made from every start "
                            f"({', '.join(ENABLE_STARTS)}), but from {arc.get('starts')!r}")
        judged.append(("grid-point", arc.get("grid_starts") or {}))
    for what, records in judged:
        for table in tables:
            record = records.get(table) if isinstance(records, dict) else None
            try:
                direct, model = float(record["direct"]), float(record["model"])
            except (KeyError, TypeError, ValueError):
                problems.append(f"{name} {table}: no {what} error")
                continue
            if not gate_met(direct, model):
                start = f" from the {record['start']} start" if record.get("start") else ""
                place = "" if what == "unseen-point" else " at a grid point"
                gate.append(f"{name} {table}{place}: {1e3 * (model - direct):+.3f} ps against "
                            f"direct {direct:.5g} ns{start} at slew {record.get('slew')} ns, "
                            f"load {record.get('load')} pF")
    return problems, gate


def _arcs(result):
    cell_name = result.get("cell", "unnamed cell") if isinstance(result, dict) else "unnamed cell"
    arcs = result.get("arcs") if isinstance(result, dict) else None
    return cell_name, arcs


def left_out_groups(result):
    """The timing groups left out of the cell's Liberty alone, with their gate misses, as
    [(arc record, lines)]: each three_state_enable group whose records are whole and whose
    tables miss the gate. No single table can hold against both starts where they lie further
    apart than the two bounds together, so such a group is written nowhere and its cell keeps
    its other groups; any other miss leaves out the cell."""
    cell_name, arcs = _arcs(result)
    found = []
    for arc in arcs or []:
        problems, gate = arc_misses(cell_name, arc)
        if gate and not problems and arc.get("kind") == logic.ENABLE:
            found.append((arc, gate))
    return found


def misses(result, groups=True):
    """Every table of every arc whose worst error is outside the gate; garbled data misses.
    With `groups` False, the gate misses of the groups that left_out_groups leaves out alone
    are not counted."""
    cell_name, arcs = _arcs(result)
    if not arcs:
        return [f"{cell_name}: no NLDM arcs"]
    alone = [] if groups else [id(arc) for arc, _ in left_out_groups(result)]
    found = []
    for arc in arcs:
        problems, gate = arc_misses(cell_name, arc)
        found += problems + ([] if id(arc) in alone else gate)
    return found


# max_capacitance is the load where the slower output edge reaches default_max_transition at
# the largest input slew; the table corner holds that very run, so it is checked there
MAX_CAPACITANCE_SHARE = 0.01


def max_capacitance_misses(result):
    """Arcs whose table corner is not at the result's default_max_transition, or an output
    limit not the least of its driving arcs. A disable arc's index must end at its output's
    limit."""
    found = []
    try:
        cell_name = result["cell"]
        try:
            limit = significant(max_transition(result.get("thresholds")))
        except NldmError as error:
            return [f"{cell_name}: max_capacitance cannot be checked, the result's {error}"]
        least = {}
        for arc in result["arcs"]:
            name = arc_name(cell_name, arc)
            if not sets_capacitance(arc):
                output_limit = result["max_capacitance"][arc["output"]]
                if arc["index_1"][-1] != limit or abs(arc["index_2"][-1] - output_limit) > 1e-12:
                    found.append(f"{name}: the index does not end at ({limit} ns, the output's "
                                 f"max_capacitance {output_limit} pF)")
                continue
            if abs(arc["index_2"][-1] - arc["max_capacitance"]) > 1e-12 or arc["index_1"][-1] != limit:
                found.append(f"{name}: the index does not end at ({limit} ns, max_capacitance)")
            transitions = [arc[k][-1][-1] for k in ("rise_transition", "fall_transition")
                           if k in arc_tables(arc)]
            if not transitions:
                found.append(f"{name}: no output transition to check max_capacitance on")
                continue
            corner = max(transitions)
            if abs(corner - limit) > MAX_CAPACITANCE_SHARE * limit:
                found.append(f"{name}: output slew {corner:.4f} ns at max_capacitance "
                             f"{arc['max_capacitance']} pF, not {limit} ns")
            least[arc["output"]] = min(least.get(arc["output"], math.inf), arc["max_capacitance"])
        for output, value in result["max_capacitance"].items():
            if value != least.get(output):
                found.append(f"{cell_name} {output}: max_capacitance {value} pF is not the least "
                             f"over its driving arcs ({least.get(output)} pF)")
    except (KeyError, TypeError, IndexError, NldmError) as error:
        found.append(f"max_capacitance cannot be checked in a garbled result ({error!r})")
    return found


def check(cells, corner, build="build"):
    """The misses of every cell's written result; a missing, unreadable, stale or failed
    result is a miss."""
    found = []
    for cell_name in cells:
        path = result_path(cell_name, corner, build)
        if not path.exists():
            found.append(f"{cell_name}: no NLDM result at {path}")
            continue
        try:
            result = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            found.append(f"{cell_name}: {path} is not readable JSON ({error})")
            continue
        if isinstance(result, dict) and "failed" in result:
            found.append(f"{cell_name}: the NLDM run failed: {result['failed']}")
            continue
        inputs = result.get("inputs") if isinstance(result, dict) else None
        found += [f"{cell_name}: {path} is stale, {line}" for line in provenance.changed(inputs)]
        found += misses(result) + max_capacitance_misses(result)
    return found


def input_files(cell_name, corner, build="build"):
    """SHA-256 of every file a cell's result is made from: model files, netlist, logic and the
    kit Liberty whose header gives the thresholds."""
    found = dict(spice.model_hashes(kit.corner(corner).process))
    found.update(provenance.hashes([netlist.netlist_path(cell_name, build),
                                    logic.logic_path(cell_name, build), kit.liberty(corner)]))
    return found


def write_failure(cell_name, corner, error, build="build"):
    """The failure record of a cell whose run raised; it replaces any older result of the cell."""
    return provenance.write_record(result_path(cell_name, corner, build),
                                   provenance.failure(cell_name, corner, error))


# errors of a cell's own inputs, which fail that cell and no other
CELL_ERRORS = (NldmError, kit.KitError, netlist.NetlistError, logic.LogicError,
               provenance.StaleError, spice.SpiceError)


def job_name(corner, cell_name, pin, output, side_state, kind=COMBINATIONAL):
    """A run folder name that is unique within a stage: the arc, its kind and side-state bits."""
    bits = "".join(f"-{name}={value}" for name, value in side_state.items())
    what = "" if kind == COMBINATIONAL else f"-{kind.removeprefix('three_state_')}"
    return f"nldm-{corner}-{cell_name}-{pin}-{output}{what}{bits}"


def job_kind(job):
    return job.kwargs.get("kind", COMBINATIONAL)


def earlier_seconds(cell_name, corner, build="build"):
    """{(pin, output, kind, when): seconds} of the cell's earlier result, or {} when it has none.

    These times only order the jobs, so an unreadable or failed earlier result gives none.
    """
    try:
        arcs = json.loads(result_path(cell_name, corner, build).read_text())["arcs"]
        return {(a["pin"], a["output"], a.get("kind", COMBINATIONAL), a["when"]): float(a["seconds"])
                for a in arcs}
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return {}


def side_state_jobs(cell_name, cell_logic, corner, build="build"):
    """One arc_job per arc and side state of a cell, in logic order, each on the cell's deck
    of its kind, so that the jobs of a cell share one load a deck."""
    found = []
    decks = {}
    for arc in cell_logic.arcs:
        if not arc.side_states:
            raise NldmError(f"{cell_name}: arc {arc.pin} to {arc.output} has no side state")
        options = {"build": build}
        if arc.kind != COMBINATIONAL:
            options["kind"] = arc.kind
        bench = COMBINATIONAL if arc.kind == COMBINATIONAL else "three_state"
        if bench not in decks:
            decks[bench] = deck(cell_name, corner, build, arc.kind)
        for side_state in arc.side_states:
            found.append(jobs.Job(job_name(corner, cell_name, arc.pin, arc.output, side_state,
                                           arc.kind),
                                  arc_job, (cell_name, corner, arc.pin, arc.output, side_state),
                                  dict(options), decks[bench]))
    names = [job.name for job in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NldmError(f"{cell_name}: logic repeats an arc and side state ({', '.join(repeated)})")
    return found


def submission_order(estimates):
    """Job positions, longest first; jobs with no estimate (None) go first, in their own order."""
    return sorted(range(len(estimates)),
                  key=lambda i: (0, 0.0) if estimates[i] is None else (1, -estimates[i]))


def _time(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def busy_share(job_seconds, wall_seconds, workers):
    """The jobs' own seconds over the wall time times the worker count."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise NldmError(f"worker count must be a positive integer, not {workers!r}")
    if not _time(wall_seconds) or wall_seconds <= 0:
        raise NldmError(f"wall time must be positive, not {wall_seconds!r} s")
    job_seconds = list(job_seconds)
    bad = [seconds for seconds in job_seconds if not _time(seconds) or seconds < 0]
    if bad:
        raise NldmError(f"job times missing or not times: {bad}")
    return sum(job_seconds) / (wall_seconds * workers)


def stage_line(corner, written, cells, failed, arcs, results, wall_seconds, workers=None,
               loads=0):
    """The stage summary; the busy share counts only the jobs that gave an arc record."""
    done = [result for result in results if isinstance(result, dict)]
    line = (f"nldm {corner}: {written} of {cells} cells written, {failed} failed, {arcs} arcs, "
            f"{sum(result['runs'] for result in done)} runs; {len(results)} jobs, {loads} loads, "
            f"{wall_seconds:.1f} s")
    if not results:
        return line + ", no jobs"
    used = min(workers or jobs.workers_default(), len(results))
    line += f" on {used} workers"
    try:
        busy = busy_share([result.get("job_seconds") for result in done], wall_seconds, used)
        line += f", busy {100 * busy:.0f}%"
    except NldmError as error:
        line += f", busy share not known ({error})"
    if len(done) < len(results):
        line += f", {len(results) - len(done)} failed jobs not counted"
    return line


def run(cells, corner, build="build", workers=None):
    """NLDM tables of every arc of the cells, one job per arc and side state, written per cell.

    Jobs are submitted longest first by the times of the cells' earlier results, and each
    record holds its arcs in logic order, whatever the order the jobs run or end in. A cell
    that can't be prepared, has a side state that fails or whose inputs change during the
    run gets a failure record in place of its result, and the others go on. Returns the
    paths of the written results and {cell: error line} of the failed cells.
    """
    started = time.monotonic()
    c = kit.corner(corner)
    thresholds = kit.thresholds(corner)
    cells = list(dict.fromkeys(cells))
    job_list = []
    estimates = []
    inputs = {}
    failed = {}
    for cell_name in cells:
        try:
            netlist.load_cell(cell_name, build)
            cell_logic = logic.load(cell_name, build)
            refuse_unbuilt(cell_logic)
            cell_jobs = side_state_jobs(cell_name, cell_logic, corner, build)
            inputs[cell_name] = input_files(cell_name, corner, build)
        except CELL_ERRORS as error:
            failed[cell_name] = jobs.one_line(error)
            continue
        earlier = earlier_seconds(cell_name, corner, build)
        for job in cell_jobs:
            _, _, pin, output, side_state = job.args
            estimates.append(earlier.get((pin, output, job_kind(job), logic.when(side_state))))
        job_list += cell_jobs

    # results go back to logic order, whatever the submission order
    results = [None] * len(job_list)
    loaded = jobs.Summary()

    def run_jobs(positions):
        if not positions:
            return
        order = submission_order([estimates[i] for i in positions])
        returned = jobs.run([job_list[positions[k]] for k in order], build=build, workers=workers,
                            desc="nldm", keep_going=True, summary=loaded)
        for k, result in zip(order, returned):
            results[positions[k]] = result

    # The driving arcs run first, because a disable arc's index ends at its output's
    # max_capacitance, which they set. A cell whose driving arc failed runs no disable arc.
    run_jobs([i for i, job in enumerate(job_list) if job_kind(job) != logic.DISABLE])
    limits, broken = {}, set()
    for job, result in zip(job_list, results):
        if job_kind(job) == logic.DISABLE:
            continue
        if not isinstance(result, dict):
            broken.add(job.args[0])
            continue
        key = (job.args[0], result["output"])
        limits[key] = min(limits.get(key, math.inf), result["max_capacitance"])
    second = []
    for i, job in enumerate(job_list):
        cell_name, _, pin, output, _ = job.args
        if job_kind(job) != logic.DISABLE or cell_name in broken:
            continue
        if (cell_name, output) not in limits:
            results[i] = jobs.Failed(job.name, f"NldmError: output {output} has no driving arc to "
                                               "give the disable arc its max_capacitance")
            continue
        job.kwargs["max_capacitance"] = limits[(cell_name, output)]
        second.append(i)
    run_jobs(second)

    by_cell = {cell_name: [] for cell_name in cells if cell_name not in failed}
    arc_errors = {}
    for job, result in zip(job_list, results):
        cell_name, _, pin, output, side_state = job.args
        if result is None:
            continue
        if isinstance(result, dict):
            by_cell[cell_name].append(result)
            continue
        error = result.error if isinstance(result, jobs.Failed) else "the job gave no arc record"
        side = logic.when(side_state) or "no side inputs"
        kind = job_kind(job)
        what = "" if kind == COMBINATIONAL else f" {kind}"
        arc_errors.setdefault(cell_name, []).append(f"{pin} to {output}{what} ({side}): {error}")
    for cell_name, errors in arc_errors.items():
        failed[cell_name] = "; ".join(errors)

    for cell_name in by_cell:
        if cell_name in failed:
            continue
        try:
            changed = input_files(cell_name, corner, build) != inputs[cell_name]
        except CELL_ERRORS as error:
            failed[cell_name] = (f"an input file is gone after its arcs were run "
                                 f"({jobs.one_line(error)})")
            continue
        if changed:
            failed[cell_name] = "an input file changed while its arcs were run"

    written = []
    for cell_name in cells:
        if cell_name in failed:
            write_failure(cell_name, corner, failed[cell_name], build)
            continue
        arcs = by_cell[cell_name]
        capacitance = output_capacitance(arcs)
        record = {"cell": cell_name, "corner": corner, "units": {"time": "ns", "capacitance": "pF"},
                  "process": c.process, "vdd": c.vdd,
                  "temperature": c.temp, "ngspice": sorted({arc["ngspice"] for arc in arcs}),
                  "thresholds": thresholds,
                  "settings": {"steps_per_edge": STEPS_PER_EDGE, "settle_share": SETTLE_SHARE,
                               "hold_edges": HOLD_EDGES, "refine": [REFINE_SHARE, REFINE_FLOOR],
                               "gate": [GATE_SHARE, GATE_FLOOR], "pull_ohms": PULL_OHMS,
                               "departure_share": DEPARTURE_SHARE, "offset_limit": OFFSET_LIMIT},
                  "inputs": inputs[cell_name], "max_capacitance": capacitance, "arcs": arcs}
        written.append(provenance.write_record(result_path(cell_name, corner, build), record))
        for arc in arcs:
            print(summary(cell_name, arc))
    failed = {cell_name: failed[cell_name] for cell_name in cells if cell_name in failed}
    for cell_name, error in failed.items():
        print(f"nldm {corner}: {cell_name} failed: {error}")
    arcs = [arc for cell_name, a in by_cell.items() if cell_name not in failed for arc in a]
    ran = [result for result in results if result is not None]
    print(stage_line(corner, len(written), len(cells), len(failed), len(arcs), ran,
                     time.monotonic() - started, workers, loaded.loads))
    return written, failed
