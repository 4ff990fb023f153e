import json

import numpy as np
import pytest

from flintcv import charge, cli, gates, jobs, kit, liberty, logic, netlist, pincap, provenance

CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__inv_2"
NOR3 = "sky130_fd_sc_hd__nor3_1"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
FF = 1e-15
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# charge and bound

def test_charge_between_breakpoints():
    time_points = np.array([0.0, 1e-9, 1.5e-9, 3e-9, 4e-9])
    current = np.array([0.0, 2e-6, 2e-6, 2e-6, 0.0])
    assert charge.charge(time_points, current, 1e-9, 3e-9) == pytest.approx(4e-15)
    with pytest.raises(charge.ChargeError, match="no point at 2e-09"):
        charge.charge(time_points, current, 1e-9, 2e-9)


def test_waveform_holds_ramps_and_holds():
    times = charge.waveform_times()
    assert times == sorted(times) and len(times) == 6
    assert times[2] - times[1] == charge.RAMP and times[1] == charge.HOLD
    text = charge.waveform("{lo_a}", "{hi_a}")
    assert text.startswith("pwl(0 {lo_a} 2e-07 {lo_a} 1.2e-06 {hi_a} ")
    assert text.count("{hi_a}") == 2 and text.count("{lo_a}") == 4


WRITTEN = {"capacitance": 4.2 * FF, "rise_capacitance": 4.3 * FF, "fall_capacitance": 4.1 * FF}


@pytest.mark.parametrize("factor, missed", [
    (1 + charge.BOUND * (1 - 1e-6), False),
    (1 - charge.BOUND * (1 - 1e-6), False),
    (1 + charge.BOUND * (1 + 1e-6), True),
    (1 - charge.BOUND * (1 + 1e-6), True),
    (2.0, True), (0.5, True), (np.pi, True),
])
def test_bound_on_each_edge(factor, missed):
    for edge, key in charge.EDGES.items():
        measured = {"rising": 4.3 * FF, "falling": 4.1 * FF}
        measured[edge] = WRITTEN[key] * factor
        found = charge.misses("A", measured, WRITTEN)
        assert [m["edge"] for m in found] == ([edge] if missed else [])


def test_edges_compare_with_their_own_attribute():
    # the rise value against fall_capacitance would miss by 4.9%: a swapped edge is seen
    swapped = {"rising": 4.1 * FF, "falling": 4.3 * FF}
    found = charge.misses("A", swapped, WRITTEN)
    assert [(m["edge"], m["attribute"]) for m in found] == [
        ("rising", "rise_capacitance"), ("falling", "fall_capacitance")]


@pytest.mark.parametrize("measured, written, message", [
    ({"rising": np.nan, "falling": 4.1 * FF}, WRITTEN, "rising is nan"),
    ({"falling": 4.1 * FF}, WRITTEN, "rising is None"),
    ({"rising": 4.3 * FF, "falling": 4.1 * FF}, {**WRITTEN, "fall_capacitance": "x"}, "not a number"),
    ({"rising": 4.3 * FF, "falling": 4.1 * FF}, {**WRITTEN, "rise_capacitance": 0.0}, "not positive"),
])
def test_garbled_figures_fail(measured, written, message):
    with pytest.raises(charge.ChargeError, match=message):
        charge.misses("A", measured, written)


# state choice

def rows(*values):
    return [{"state": f"s{i}", "side_state": {"B": i}, "direct": v} for i, v in enumerate(values)]


def test_largest_state_in_both_orders():
    assert charge.largest_state(rows(1.29 * FF, 2.06 * FF))["state"] == "s1"
    assert charge.largest_state(rows(2.06 * FF, 1.29 * FF))["state"] == "s0"


def test_largest_state_takes_the_first_on_a_tie():
    assert charge.largest_state(rows(2.0 * FF, 2.0 * FF, 1.0 * FF))["state"] == "s0"


@pytest.mark.parametrize("bad, message", [
    ([], "no side-state rows"),
    (rows(1.0 * FF, float("nan")), "not a number"),
    ([{"state": "s0", "side_state": {}}], "direct is None"),
    (["garbled"], "not a number"),
])
def test_largest_state_refuses_garbled_rows(bad, message):
    with pytest.raises(charge.ChargeError, match=message):
        charge.largest_state(bad)


# bench

def test_bench_drives_every_input_from_its_parameters(tmp_path):
    build = tmp_path / "build"
    netlist.write(NOR3, build)
    cell = netlist.load_cell(NOR3, build)
    text = charge.bench(cell, CORNER, netlist.netlist_path(NOR3, build), cell.inputs)
    assert text.startswith(f"* transient charge bench for {NOR3} at {CORNER}\n")
    assert ".param lo_a=0 hi_a=0 lo_b=0 hi_b=0 lo_c=0 hi_c=0\n" in text
    assert "va a 0 pwl(0 {lo_a} 2e-07 {lo_a} 1.2e-06 {hi_a} " in text
    assert "vvpwr vpwr 0 1.8\n" in text and "vy " not in text
    assert charge.driven_pins(cell, "B") == ["A", "B", "C"]
    assert charge.driven_pins(cell, "Y") == ["A", "B", "C", "Y"]
    with pytest.raises(charge.ChargeError, match="has no pin Z"):
        charge.driven_pins(cell, "Z")


def test_measure_refuses_a_side_state_that_does_not_fit(tmp_path):
    build = tmp_path / "build"
    netlist.write(NOR3, build)
    cell = netlist.load_cell(NOR3, build)
    with pytest.raises(charge.ChargeError, match="a level for each of B, C"):
        charge.measure(None, cell, "A", {"B": 0}, 1.8)


def test_output_is_measured_only_with_its_driver_off():
    table = {"00": {"Z": "1"}, "01": {"Z": "Z"}, "10": {"Z": "0"}, "11": {"Z": "Z"}}
    cell_logic = logic.CellLogic("case", ["A", "TE_B"], ["Z"], table, {}, {"Z": "(TE_B)"}, [])
    charge.refuse_driven_output(cell_logic, "Z", {"A": 0, "TE_B": 1})
    with pytest.raises(charge.ChargeError, match="driven to 1 at !A&!TE_B"):
        charge.refuse_driven_output(cell_logic, "Z", {"A": 0, "TE_B": 0})
    with pytest.raises(charge.ChargeError, match="no row"):
        charge.refuse_driven_output(cell_logic, "Z", {"A": 0})


# gate on a written record

def write_record(build, cell, pins, liberty_text="library (x) { }\n", inputs_from=None):
    lib = liberty.cell_path(cell, CORNER, build)
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(liberty_text)
    source = inputs_from or (build / "source.spice")
    if not source.exists():
        source.write_text("* source\n")
    record = {"cell": cell, "corner": CORNER, "inputs": provenance.hashes([source]),
              "liberty": {"path": str(lib), "sha256": provenance.sha256(lib)}, "pins": pins,
              "misses": []}
    provenance.write_record(charge.record_path(cell, CORNER, build), record)
    return lib, source


def liberty_case(rise=4.3 * FF, fall=4.1 * FF):
    return (f'library (x) {{\n  capacitive_load_unit (1, "pf");\n  cell ("{INV}") {{\n'
            f'    pin ("A") {{\n      direction : "input";\n      capacitance : {0.5 * (rise + fall) * 1e12};\n'
            f'      rise_capacitance : {rise * 1e12};\n      fall_capacitance : {fall * 1e12};\n    }}\n'
            f'    pin ("Y") {{\n      direction : "output";\n      max_capacitance : 0.3;\n    }}\n  }}\n}}\n')


def pin_row(rising=4.3 * FF, falling=4.1 * FF):
    return {"state": "", "side_state": {}, "direct": 4.2 * FF, "rise_capacitance": 4.3 * FF,
            "fall_capacitance": 4.1 * FF, "rising": rising, "falling": falling, "points": 5200}


def test_clean_record_passes(tmp_path):
    write_record(tmp_path, INV, {"A": pin_row()}, liberty_case())
    assert charge.problems(INV, CORNER, tmp_path) == []


def test_missed_edge_is_named_with_its_figure(tmp_path):
    write_record(tmp_path, INV, {"A": pin_row(rising=4.3 * FF * 0.942)}, liberty_case())
    (line,) = charge.problems(INV, CORNER, tmp_path)
    assert line == (f"the transient charge check on {INV} A missed: rising at no side inputs gives "
                    "4.0506 fF by charge against rise_capacitance 4.3000 fF in the written Liberty "
                    "(-5.80%, bound 2%)")


def test_missing_failed_and_garbled_records_fail(tmp_path):
    (line,) = charge.problems(INV, CORNER, tmp_path)
    assert "has not run" in line
    path = charge.record_path(INV, CORNER, tmp_path)
    charge.write_failure(INV, CORNER, charge.ChargeError("time axis has no point at 1e-06 s"), tmp_path)
    (line,) = charge.problems(INV, CORNER, tmp_path)
    assert line == f"{INV}: the transient charge check failed: ChargeError: time axis has no point at 1e-06 s"
    for text in ("[1, 2]", "{", json.dumps({"cell": INV, "pins": {"A": {"rising": 1.0}}})):
        path.write_text(text)
        (line,) = charge.problems(INV, CORNER, tmp_path)
        assert "garbled" in line or "not readable JSON" in line


def test_stale_record_changed_liberty_and_unchecked_pin_fail(tmp_path):
    lib, source = write_record(tmp_path, INV, {"A": pin_row()}, liberty_case())
    source.write_text("* changed\n")
    (line,) = charge.problems(INV, CORNER, tmp_path)
    assert "stale" in line and "changed" in line

    write_record(tmp_path, INV, {"A": pin_row()}, liberty_case(), source)
    lib.write_text(liberty_case(rise=4.4 * FF))
    (line,) = charge.problems(INV, CORNER, tmp_path)
    assert "differs from the Liberty that the transient charge check read" in line

    lib.unlink()
    (line,) = charge.problems(INV, CORNER, tmp_path)
    assert line == f"{INV}: {lib}, the Liberty that the transient charge check read, is gone"

    two_pins = liberty_case().replace('pin ("Y")', 'pin ("B") {\n capacitance : 0.004;\n '
                                      'rise_capacitance : 0.004;\n fall_capacitance : 0.004;\n }\n pin ("Y")')
    write_record(tmp_path, INV, {"A": pin_row()}, two_pins, source)
    (line,) = charge.problems(INV, CORNER, tmp_path)
    assert line == f"{INV}: written pin B has no transient charge result"


# reading back our own Liberty

def test_pins_with_a_capacitance_are_read_back(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(liberty_case())
    found = liberty.read_pin_capacitance(path, INV)
    assert list(found) == ["A"]
    assert found["A"] == pytest.approx({"capacitance": 4.2 * FF, "rise_capacitance": 4.3 * FF,
                                        "fall_capacitance": 4.1 * FF})
    path.write_text(liberty_case().replace("      fall_capacitance", "      fall_cap"))
    with pytest.raises(liberty.LibertyError, match="has no fall_capacitance"):
        liberty.read_pin_capacitance(path, INV)
    path.write_text(liberty_case().replace("capacitance :", "cap :"))
    with pytest.raises(liberty.LibertyError, match="gives no pin a capacitance"):
        liberty.read_pin_capacitance(path, INV)
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.read_pin_capacitance(tmp_path / "absent.lib", INV)


# the stage on real cells

def nldm_record(cell_name, build):
    """An NLDM result that meets the gates, for the Liberty writer; no figure of it is measured."""
    cell_logic = logic.load(cell_name, build)
    inputs = provenance.hashes([netlist.netlist_path(cell_name, build), logic.logic_path(cell_name, build)])
    arcs = []
    for arc in cell_logic.arcs:
        unseen = {t: {"direct": 0.1, "model": 0.1, "slew": 0.01, "load": 0.001} for t in TABLES}
        grid = [[0.01, 0.1], [0.2, 1.5]]
        arcs.append({"pin": arc.pin, "output": arc.output, "sense": arc.sense, "when": "",
                     "side_state": arc.side_states[0], "unseen_points": 1, "unseen": unseen,
                     "max_capacitance": 0.3, "index_1": [0.005, 1.5], "index_2": [0.0005, 0.3],
                     **{t: grid for t in TABLES}})
    outputs = {a["output"] for a in arcs}
    provenance.write_record(
        build / "nldm" / CORNER / f"{cell_name}.json",
        {"cell": cell_name, "corner": CORNER, "arcs": arcs, "inputs": inputs,
         "max_capacitance": {o: 0.3 for o in outputs}, "thresholds": {"default_max_transition": 1.5}})


def direct_job(session, cell_name, build):
    cell, sweeps = pincap.direct(session, cell_name, CORNER, build)
    return [(s.pin, s.side_state, s.direct_swing) for s in sweeps]


def pincap_record(cell_name, sweeps, build, choose=max):
    """The cell's pin capacitance result with predicted set to the direct value, and each
    pin's Liberty value picked by `choose` over the side states."""
    cell_rows = []
    kit_values = pincap.kit_pin_capacitance(CORNER, cell_name, sorted({p for p, _, _ in sweeps}))
    for pin, side, value in sweeps:
        cell_rows.append({"pin": pin, "state": logic.when(side), "side_state": side, "direct": value,
                          "predicted": value, "error": 0.0, "points": 73, "kit": kit_values[pin],
                          "least_vgs": {"volts": 0.0, "device": "case", "pin_volts": 0.0}})
    summary = pincap.summarise({"cell": cell_name, "corner": CORNER, "rows": cell_rows,
                                "inputs": provenance.hashes([netlist.netlist_path(cell_name, build)])})
    for pin, values in summary["pins"].items():
        picked = choose(row["predicted"] for row in values["states"])
        values.update(liberty=picked, capacitance=picked, rise_capacitance=picked,
                      fall_capacitance=picked)
    pincap.write_result(summary, build)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Netlists, logic and direct pin sweeps of inv_2 and nor3_1 at tt."""
    build = tmp_path_factory.mktemp("charge") / "build"
    for name in (INV, NOR3):
        netlist.write(name, build)
    work = [jobs.Job(f"logic-{c}", cli._logic_job, (c, CORNER, str(build))) for c in (INV, NOR3)]
    work += [jobs.Job(f"direct-{c}", direct_job, (c, str(build))) for c in (INV, NOR3)]
    results = jobs.run(work, build=build, workers=2)
    return build, dict(zip((INV, NOR3), results[2:]))


def fresh(measured, tmp_path, choose=None):
    """A build folder of its own with both cells' results, as the stages before liberty leave it."""
    import shutil
    source, sweeps = measured
    build = tmp_path / "build"
    for folder in ("netlist", "logic"):
        shutil.copytree(source / folder, build / folder)
    for name in (INV, NOR3):
        nldm_record(name, build)
        pincap_record(name, sweeps[name], build, (choose or {}).get(name, max))
    return build


def library_and_left_out(build, cells, capsys):
    left_out = cli.stage_liberty(cells, CORNER, build, workers=2)
    capsys.readouterr()
    merged = liberty.merged_path(CORNER, build)
    return (merged.read_text() if merged.exists() else None), sorted(left_out)


@pytest.mark.slow
def test_every_written_pin_is_checked_at_its_largest_state(measured, tmp_path, capsys):
    build = fresh(measured, tmp_path)
    text, left_out = library_and_left_out(build, [NOR3, INV], capsys)
    assert left_out == [] and f'cell ("{INV}")' in text and f'cell ("{NOR3}")' in text
    assert text.index(f'cell ("{INV}")') < text.index(f'cell ("{NOR3}")')
    record = json.loads(charge.record_path(NOR3, CORNER, build).read_text())
    assert sorted(record["pins"]) == ["A", "B", "C"] and record["misses"] == []
    sweeps = measured[1][NOR3]
    for pin, row in record["pins"].items():
        largest = max(value for p, _, value in sweeps if p == pin)
        assert row["direct"] == largest
        for edge, key in charge.EDGES.items():
            assert abs(row[edge] / row[key] - 1) <= charge.BOUND
    assert gates.check([INV, NOR3], CORNER, build, pending_with(tmp_path, [])) == []


def pending_with(tmp_path, cells):
    path = tmp_path / "pending"
    path.write_text("part:paths  not built yet\n" + "".join(
        f"flint-cv:liberty:{c}/{CORNER}/present  left out in this case\n" for c in cells))
    return path


@pytest.mark.slow
def test_least_for_largest_is_caught_on_a_value(measured, tmp_path, capsys):
    # nor3_1 written with each pin's least side state, as a writer that took min would do
    build = fresh(measured, tmp_path, {NOR3: min})
    text, left_out = library_and_left_out(build, [INV, NOR3], capsys)
    assert left_out == [NOR3] and f'cell ("{NOR3}")' not in text and f'cell ("{INV}")' in text
    problems = gates.judge(NOR3, CORNER, build)
    assert any(line.startswith(f"the transient charge check on {NOR3} B missed: rising at ")
               for line in problems)
    record = json.loads(charge.record_path(NOR3, CORNER, build).read_text())
    b = record["pins"]["B"]
    assert b["rising"] / b["rise_capacitance"] - 1 > 0.2


@pytest.mark.slow
def test_same_library_whatever_the_order_or_rerun(measured, tmp_path, capsys):
    build = fresh(measured, tmp_path, {INV: lambda values: 1.1 * max(values)})
    first = library_and_left_out(build, [INV, NOR3], capsys)
    second = library_and_left_out(build, [NOR3, INV], capsys)
    # nor3_1's pin results made again alone, then the library of both
    pincap_record(NOR3, measured[1][NOR3], build)
    library_and_left_out(build, [NOR3], capsys)
    third = library_and_left_out(build, [INV, NOR3], capsys)
    assert first == second == third
    assert first[1] == [INV] and f'cell ("{NOR3}")' in first[0]
    assert gates.check([INV, NOR3], CORNER, build, pending_with(tmp_path, [INV])) == []
    assert gates.check([NOR3, INV], CORNER, build, pending_with(tmp_path, [INV])) == []


class FailingCharge:
    """Stands in for jobs.run in the charge stage: the named cell's job raises, the others
    measure exactly their written values."""

    def __init__(self, failing, build):
        self.failing, self.build = failing, build

    def __call__(self, work, build="build", workers=None, desc="jobs", keep_going=False, stream=None):
        assert keep_going
        results = []
        for job in work:
            cell_name, _, pins = job.args
            if cell_name == self.failing:
                results.append(jobs.Failed(job.name, "SpiceError: case failure"))
                continue
            written = liberty.read_pin_capacitance(liberty.cell_path(cell_name, CORNER, self.build),
                                                   cell_name)
            found = {pin: {"rising": written[pin]["rise_capacitance"],
                           "falling": written[pin]["fall_capacitance"], "points": 1}
                     for pin, _ in pins}
            results.append({"pins": found, "runs": len(pins), "seconds": 0.0})
        return results


@pytest.mark.slow
def test_a_check_that_raised_leaves_only_its_cell_out(measured, tmp_path, monkeypatch, capsys):
    build = fresh(measured, tmp_path)
    monkeypatch.setattr(jobs, "run", FailingCharge(INV, build))
    text, left_out = library_and_left_out(build, [INV, NOR3], capsys)
    assert left_out == [INV] and f'cell ("{NOR3}")' in text
    (line,) = gates.judge(INV, CORNER, build)
    assert line == f"{INV}: the transient charge check failed: SpiceError: case failure"
    assert gates.judge(NOR3, CORNER, build) == []


@pytest.mark.slow
def test_three_state_output_is_driven_with_its_driver_off(tmp_path):
    build = tmp_path / "build"
    netlist.write(EBUFN, build)
    jobs.run([jobs.Job("logic", cli._logic_job, (EBUFN, CORNER, str(build)))], build=build, workers=1)
    cell_logic = logic.load(EBUFN, build)
    side = {"A": 0, "TE_B": 1}
    charge.refuse_driven_output(cell_logic, "Z", side)
    (result,) = jobs.run([jobs.Job("z", charge.pins_job, (EBUFN, CORNER, [("Z", side)]),
                                   {"build": str(build)})], build=build, workers=1)
    z = result["pins"]["Z"]
    # the charge between two settled states does not depend on direction
    assert 0.5 * FF < z["rising"] < 20 * FF
    assert abs(z["falling"] / z["rising"] - 1) <= charge.BOUND


def test_report_lists_each_edge_misses_and_failed_cells():
    missed = {"pins": {"A": pin_row(rising=4.3 * FF * 0.942)},
              "misses": charge.misses("A", pin_row(rising=4.3 * FF * 0.942), pin_row())}
    records = {INV: missed, NOR3: provenance.failure(NOR3, CORNER, "SpiceError: case failure")}
    text = charge.report(records, CORNER, "flint-cv liberty", 1, 7.0)
    assert text.startswith(f"# Transient charge check at {CORNER}\n")
    assert "| inv_2 | A | - | 4.2000 | 4.3000 | 4.0506 | -5.80% | 4.1000 | 4.1000 | +0.00% |" in text
    assert f"- the transient charge check on {INV} A missed: rising at no side inputs" in text
    assert f"- {NOR3}: SpiceError: case failure" in text
    assert "1 transient runs in 7.0 s." in text and "Made by `flint-cv liberty` at commit " in text
    clean = charge.report({INV: {"pins": {"A": pin_row()}, "misses": []}}, CORNER, "case", 1, 1.0)
    assert "Every edge of every checked pin is within the bound." in clean
