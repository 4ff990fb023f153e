"""Timed paths of the placed designs, OpenSTA against ngspice, and the path gate."""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from flintcv import design_deck, logic, mapping, nldm, paths, placement, spef, vectors
from flintcv.spef import SpefError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIBERTY = ROOT / "lib" / "flint_cv__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
CHAIN = mapping.DESIGNS[1]
UNSENSITISABLE = mapping.Design("vectors_unsensitisable", CASES / "vectors_unsensitisable.v",
                                "vectors_unsensitisable")


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


# the gate

@pytest.mark.parametrize("opensta, fails", [(1.1001, True), (1.0999, False),
                                            (0.8999, True), (0.9001, False)])
def test_gate_just_past_the_bound(opensta, fails):
    for pairs, index in (([(1.0, 1.0), (opensta, 1.0)], 1), ([(opensta, 1.0), (1.0, 1.0)], 0)):
        worst, figure = paths.gate(pairs)
        assert worst == index
        assert paths.passes(figure) is not fails


def test_gate_picks_the_worst_of_unequal_errors_in_both_orders():
    assert paths.gate([(1.05, 1.0), (0.92, 1.0)]) == (1, pytest.approx(0.08))
    assert paths.gate([(0.92, 1.0), (1.05, 1.0)]) == (0, pytest.approx(0.08))
    # equal errors: the first is kept
    assert paths.gate([(1.05, 1.0), (0.95, 1.0)])[0] == 0


def test_gate_of_no_path_or_a_nonpositive_delay_fails():
    with pytest.raises(paths.PathError):
        paths.gate([])
    with pytest.raises(paths.PathError) as error:
        paths.gate([(1.0, 1.0), (1.0, 0.0)])
    assert "path 2" in one_line(error)


def test_problems_name_the_gate_miss():
    path = vectors.make_path((("a", "rise", 0.5), ("y", "rise", 0.6)), 0.6)
    result = paths.Result("d", "lib", CORNER, None, None,
                          [paths.Entry(path, {}, "plain", 0.1101, 0.1)])
    (line,) = paths.problems([result])
    assert line.startswith("path gate: worst |error| 10.10% on a rise to y rise")
    result.entries[0].opensta = 0.1099
    assert paths.problems([result]) == []
    assert paths.problems([replace(result, entries=[])]) == ["d with lib: no path was run"]


# SDC input delay

def test_input_delays_of_the_chain_sdc():
    delays = paths.input_delays(CHAIN.sdc, ["a", "b"])
    assert delays == {"a": 0.5, "b": 0.5}


@pytest.mark.parametrize("old, new, message", [
    ("set_input_delay 0.5 -clock vclk [all_inputs]", "", "gives nothing for a"),
    ("set_input_delay 0.5 -clock vclk [all_inputs]",
     "set_input_delay -max 0.5 -clock vclk [all_inputs]", "unparsed SDC line"),
])
def test_garbled_input_delay_fails(tmp_path, old, new, message):
    path = tmp_path / "chain.sdc"
    path.write_text(CHAIN.sdc.read_text().replace(old, new))
    with pytest.raises(paths.PathError) as error:
        paths.input_delays(path, ["a", "b"])
    assert message in one_line(error)


# the placed chain

@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    record = mapping.map_design(CHAIN, LIBERTY, build)
    placed = placement.place(record.netlist, CHAIN.top, LIBERTY,
                             build / "placement" / "chain")
    listed = vectors.timed_paths(LIBERTY, record.netlist, CHAIN.top, placed["spef"], CHAIN.sdc,
                                 build / "list")
    return {"build": build, "netlist": record.netlist, "spef": placed["spef"], "paths": listed}


@pytest.fixture(scope="module")
def chain_result(chain):
    """One a to x path, and a disable and an enable path through ebufn_2 (case U1), on one
    shared deck. The enable path is that of the !A group, which the library writes (its A group
    is left out, doc/method.rst, section Three-state arcs)."""
    to_x = next(p for p in chain["paths"] if p.startpoint == "a" and p.endpoint == "x")
    disable = next(p for p in chain["paths"] if p.startpoint == "ebufn_2_te_b")
    enable = vectors.make_path((("ebufn_2_te_b", "fall", 0.5), ("u_ebufn_2/TE_B", "fall", 0.5),
                                ("u_ebufn_2/Z", "fall", 0.7), ("ebufn_2_z", "fall", 0.7)), 0.7)
    return paths.run(CHAIN, LIBERTY, CORNER, chain["build"], 2, chain["netlist"], chain["spef"],
                     [to_x, disable, enable])


def test_chain_path_a_to_x_within_the_gate(chain_result):
    assert chain_result.problems == []
    entry = chain_result.entries[0]
    assert (entry.path.startpoint, entry.path.endpoint, entry.kind) == ("a", "x", "plain")
    assert 0 < entry.ngspice and 0 < entry.opensta
    assert abs(entry.error) <= paths.PATH_GATE


def test_chain_paths_through_ebufn_2_enable_and_disable_it(chain_result):
    kinds = [(e.kind, e.path.startpoint, e.path.endpoint) for e in chain_result.entries[1:]]
    assert kinds == [(logic.DISABLE, "ebufn_2_te_b", "ebufn_2_z"),
                     (logic.ENABLE, "ebufn_2_te_b", "ebufn_2_z")]


@pytest.mark.parametrize("kind", [logic.ENABLE, logic.DISABLE])
def test_chain_ebufn_2_path_within_the_gate(chain_result, kind):
    (entry,) = [e for e in chain_result.entries if e.kind == kind]
    assert abs(entry.error) <= paths.PATH_GATE, (f"{entry.path.label}: OpenSTA "
                                                 f"{entry.opensta:.4f} ns, ngspice "
                                                 f"{entry.ngspice:.4f} ns")


def test_chain_net_capacitance_against_opensta(chain_result):
    # every net of the chain has its RC network in the deck, and each agrees with report_net
    assert len(chain_result.capacitance) == 20
    for ours, theirs in chain_result.capacitance.values():
        assert ours == pytest.approx(theirs, rel=paths.CAPACITANCE_SHARE)


@pytest.fixture(scope="module")
def shared(chain, chain_result):
    read = design_deck.read_netlist(chain["netlist"], CHAIN.top)
    constraints = design_deck.read_sdc(CHAIN.sdc, read)
    parasitics = spef.read(chain["spef"])
    made = design_deck.shared_deck(read, CHAIN.top, parasitics, CORNER,
                                   chain["build"] / "netlist", constraints.input_transition,
                                   constraints.loads, ["ebufn_2_z"])
    return {"deck": made, "netlist": read, "parasitics": parasitics}


def test_shared_deck_sets_the_ramp_the_levels_and_the_pull(shared):
    made = shared["deck"]
    others = {p: 1 for p in shared["netlist"].inputs if p != "ebufn_2_te_b"}
    stimulus = design_deck.Stimulus("ebufn_2_te_b", "fall", 0.1, others, made.start)
    vdd = 1.8
    enable = made.params(stimulus, {"ebufn_2_z": nldm.Event(logic.ENABLE, "fall", "1")})
    assert (enable["first_ebufn_2_te_b"], enable["last_ebufn_2_te_b"]) == (vdd, 0.0)
    assert (enable["first_a"], enable["last_a"]) == (vdd, vdd)
    assert (enable["held_ebufn_2_z"], enable["released_ebufn_2_z"],
            enable["rail_ebufn_2_z"]) == (1.0, 0.0, 0.0)
    disable = made.params(stimulus, {"ebufn_2_z": nldm.Event(logic.DISABLE, "rise", "0")})
    assert (disable["held_ebufn_2_z"], disable["released_ebufn_2_z"],
            disable["rail_ebufn_2_z"]) == (1.0, 1.0, vdd)
    assert made.params(stimulus)["held_ebufn_2_z"] == 0.0
    with pytest.raises(design_deck.DeckError) as error:
        made.params(replace(stimulus, transition=0.2))
    assert "ramps ebufn_2_te_b in 0.1 ns, not 0.2 ns" in one_line(error)
    with pytest.raises(design_deck.DeckError) as error:
        made.params(stimulus, {"x": nldm.Event(logic.ENABLE, "fall", "1")})
    assert "pull on x, which the shared deck of chain does not pull" in one_line(error)


@pytest.mark.parametrize("scale, fails", [(1.0011, True), (1.0009, False)])
def test_net_capacitance_just_past_the_share_fails(chain, shared, tmp_path, scale, fails):
    read, parasitics, shared = shared["netlist"], shared["parasitics"], shared["deck"]
    # every capacitor of net n4 scaled, so that its total moves by exactly that share
    section = re.split(r"\n(?=\* net |\n)", shared.deck.text.split("* net n4\n", 1)[1])[0]
    text = shared.deck.text
    for line in section.splitlines():
        words = line.split()
        if words[0].startswith("c"):
            text = re.sub(rf"^{re.escape(line)}$",
                          " ".join(words[:3] + [repr(float(words[3]) * scale)]), text,
                          flags=re.M)
    tampered = replace(shared, deck=replace(shared.deck, text=text))
    check = (tampered, read, parasitics, LIBERTY, chain["netlist"], CHAIN.top, chain["spef"],
             tmp_path)
    if fails:
        with pytest.raises(paths.PathError) as error:
            paths.check_capacitance(*check)
        assert one_line(error).startswith("net n4: the deck holds")
    else:
        paths.check_capacitance(*check)


def test_report_holds_the_gate_and_each_path(chain_result, tmp_path):
    path = paths.write_report([chain_result], CORNER, "flint-cv paths", "abc1234", tmp_path)
    text = path.read_text()
    assert "## Gate" in text and "`flint-cv paths` at commit abc1234" in text
    assert text.count("| chain | flint_cv__tt_025C_1v80 | 3 | 0 |") == 1
    for entry in chain_result.entries:
        assert f"| {entry.path.label} | {entry.kind} |" in text
    assert (tmp_path / f"paths_{CORNER}.png").stat().st_size > 0


def test_spef_naming_a_net_the_netlist_lacks_fails(chain, tmp_path):
    text = Path(chain["spef"]).read_text()
    edited = tmp_path / "chain.spef"
    edited.write_text(re.sub(r"(?<![\w\[])n7(?=[\s:])", "middle", text))
    with pytest.raises(SpefError) as error:
        paths.run(CHAIN, LIBERTY, CORNER, chain["build"], 2, chain["netlist"], edited,
                  chain["paths"][:1])
    assert "net middle of the SPEF is not in the netlist" in one_line(error)


# a path that no vector sensitises

def test_unsensitisable_path_fails_the_stage(tmp_path):
    result = paths.run(UNSENSITISABLE, LIBERTY, CORNER, tmp_path, 2, sdc=CHAIN.sdc)
    missing = [p for p in result.problems if "has no sensitising vector" in p]
    assert missing and all(re.match(r"path a (rise|fall) to y ", p) for p in missing)
    assert {e.path.endpoint for e in result.entries} == {"z"}
    found = paths.problems([result])
    assert any("has no sensitising vector" in line for line in found)


# the command

@pytest.mark.parametrize("argv, message", [
    (["paths", "--design", "top.v"], "--design and --top go together"),
    (["paths", "--sdc", "chain.sdc"], "--sdc goes with --design"),
    (["paths", "--libs", "absent.lib"], "library not found: absent.lib"),
])
def test_command_refuses_a_missing_or_partial_input(tmp_path, capsys, argv, message):
    from flintcv import cli
    assert cli.main(["--build", str(tmp_path)] + argv) == 2
    assert message in capsys.readouterr().err


# the run's stage: a corner whose paths miss is left out

def fake_entry(opensta, ngspice=1.0):
    path = vectors.make_path((("a", "rise", 0.5), ("u1/A", "rise", 0.5),
                              ("u1/Y", "fall", 0.5 + opensta), ("y", "fall", 0.5 + opensta)),
                             0.5 + opensta)
    return paths.Entry(path, {}, "plain", opensta, ngspice)


@pytest.fixture
def run_stage(tmp_path, monkeypatch):
    from flintcv import cli, project
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    libraries = []
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        path = build / "lib" / f"flint_cv__{corner}.lib"
        path.write_text(f"library ({corner}) {{}}\n")
        libraries.append(path)
    errors = {"tt_025C_1v80": 0.05, "ss_100C_1v60": 0.12}

    def timed(libs, design, top, build, reports=None, sdc=None, workers=None,
              nets_only=False, misses=None):
        for lib in map(Path, libs):
            figure = errors[paths.corner_of(lib)]
            if figure > paths.PATH_GATE:
                misses[lib] = (fake_entry(1 + figure), figure)
        return []

    monkeypatch.setattr(cli, "stage_paths", timed)
    pending = tmp_path / "pending"

    def run(rows):
        pending.write_text("".join(f"{key}  {reason}\n" for key, reason in rows))
        monkeypatch.setattr(project, "PENDING", pending)
        return cli.stage_run_paths(libraries, build, 1)

    return build, errors, run


def test_corner_whose_paths_miss_is_left_out_under_its_row(run_stage):
    build, _, run = run_stage
    assert run([("flint-cv:liberty:ss_100C_1v60/present", "paths 12.00% off ngspice")]) == []
    assert not (build / "lib" / "flint_cv__ss_100C_1v60.lib").exists()
    assert (build / "lib" / "left_out" / "flint_cv__ss_100C_1v60.lib").exists()
    assert (build / "lib" / "flint_cv__tt_025C_1v80.lib").exists()


def test_corner_left_out_without_its_row_fails(run_stage):
    _, _, run = run_stage
    (problem,) = run([])
    assert "ss_100C_1v60: the worst timed path is 12.00% off" in problem
    assert "no row flint-cv:liberty:ss_100C_1v60/present" in problem


def test_row_of_a_corner_within_the_gate_fails(run_stage):
    build, errors, run = run_stage
    errors["ss_100C_1v60"] = 0.0999
    (build / "lib" / "left_out").mkdir()
    (build / "lib" / "left_out" / "flint_cv__ss_100C_1v60.lib").write_text("old\n")
    (problem,) = run([("flint-cv:liberty:ss_100C_1v60/present", "paths 12.00% off ngspice")])
    assert "nothing stands under the pending row flint-cv:liberty:ss_100C_1v60/present" in problem
    assert not (build / "lib" / "left_out" / "flint_cv__ss_100C_1v60.lib").exists()


def test_command_on_a_design_of_ones_own(tmp_path, capsys):
    # the structural case with its one path to y that no vector sensitises
    from flintcv import cli
    argv = ["--build", str(tmp_path), "--workers", "2", "paths", "--libs", str(LIBERTY),
            "--design", str(CASES / "vectors_unsensitisable.v"), "--top",
            "vectors_unsensitisable", "--sdc", str(CHAIN.sdc), "--reports", str(tmp_path)]
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert "paths: " in str(stop.value) and "problem(s)" in str(stop.value)
    out = capsys.readouterr().out
    assert "vectors_unsensitisable with flint_cv__tt_025C_1v80: 2 paths run" in out
    assert re.search(r"tt_025C_1v80: vectors_unsensitisable with flint_cv__tt_025C_1v80: path a "
                     r"(rise|fall) to y .* has no sensitising vector", out)
    report = (tmp_path / "paths_tt_025C_1v80.md").read_text()
    assert "## vectors_unsensitisable" in report
