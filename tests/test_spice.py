import math
import time

import numpy as np
import pytest

from flintcv import devices, jobs, kit, spice

NFET = "sky130_fd_pr__nfet_01v8"
DEVICE = devices.device_path("n1", NFET)
FREQUENCY = 1e6

# Session results must equal a fresh load to this relative error. A slip back to 27 C moves
# Id by 34x here, and a slip in size or gate voltage by more than 10%.
SAME = 1e-6

START = {"w": 0.65, "vg": 0.3, "temp": 27.0}


def probe_deck(w, vg, temp=None):
    """The 0.65/0.15 nfet probe with Vds = 1.8 V and a 1 V AC source on the gate."""
    lines = ["* session probe: nfet_01v8 with AC on the gate", f".param w={w}",
             f".lib {kit.models_lib()} tt",
             # spelled out here, not by instance(), which takes numeric sizes only, because
             # the session's alterparam needs a size parameter
             f"Xn1 d g s b {NFET} w={{w}} l=0.15 ad={{0.29*w}} as={{0.29*w}} pd={{2*(w+0.29)}} "
             "ps={2*(w+0.29)} sa=0.265 sb=0.265 sd=0.28",
             "vd d 0 1.8", f"vg g 0 dc {vg} ac 1", "vs s 0 0", "vb b 0 0"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines + [".end"]) + "\n"


def measure(circuit):
    op = circuit.run("op", ["vd#branch"])
    ac = circuit.run(f"ac lin 1 {FREQUENCY} {FREQUENCY}", ["vg#branch"])
    return (-float(op["vd#branch"][0]), -float(ac["vg#branch"][0].imag) / (2 * math.pi * FREQUENCY),
            devices.read_bin(circuit, DEVICE))


def sequences_job(session):
    """Every sequence starts from START in one session and records the state it reaches."""
    circuit = session.load("sequences", probe_deck(START["w"], START["vg"]))
    seen = {"start": measure(circuit)}

    def back():
        circuit.set(params={"w": START["w"]}, temp=START["temp"], sources={"vg": START["vg"]})
        return measure(circuit)

    # temperature then size
    circuit.set(temp=125)
    seen["hot"] = measure(circuit)
    circuit.set(params={"w": 0.5})
    seen["temperature then size"] = measure(circuit)
    seen["back 1"] = back()

    # size then temperature
    circuit.set(params={"w": 0.5})
    seen["size at 27 C"] = measure(circuit)
    circuit.set(temp=125)
    seen["size then temperature"] = measure(circuit)
    seen["back 2"] = back()

    # source altered before a size change
    circuit.set(temp=125)
    circuit.set(sources={"vg": 0.35})
    seen["hot, 0.35 V"] = measure(circuit)
    circuit.set(params={"w": 0.5})
    seen["source then size"] = measure(circuit)
    seen["back 3"] = back()

    # source altered after a size change
    circuit.set(params={"w": 0.5})
    circuit.set(sources={"vg": 0.35})
    circuit.set(temp=125)
    seen["size then source"] = measure(circuit)
    return seen


def fresh_job(session, w, vg, temp):
    """The probe loaded once with its state written into the deck, run through libngspice alone."""
    lib = spice.library()
    text = probe_deck(w, vg, temp)
    path = session.run_dir / "fresh.spice"
    path.write_text(text)
    lib.load(text.splitlines(), path)
    lib.command("op", path)
    current = -float(lib.vector(f"{lib.current_plot()}.vd#branch")[0])
    lib.command(f"ac lin 1 {FREQUENCY} {FREQUENCY}", path)
    admittance = lib.vector(f"{lib.current_plot()}.vg#branch")[0]
    shown = [line.split() for line in lib.command(f"show {DEVICE} : model", path)]
    model = [words[1] for words in shown if len(words) == 2 and words[0] == "model"]
    return current, -float(admittance.imag) / (2 * math.pi * FREQUENCY), model[0].split(":", 1)[-1]


FRESH = {
    "hot": (0.65, 0.3, 125),
    "hot, small": (0.5, 0.3, 125),
    "hot, small, 0.35 V": (0.5, 0.35, 125),
}


@pytest.fixture(scope="module")
def sequences(tmp_path_factory):
    work = [jobs.Job("sequences", sequences_job)]
    work += [jobs.Job(f"fresh-{i}", fresh_job, state) for i, state in enumerate(FRESH.values())]
    results = jobs.run(work, build=tmp_path_factory.mktemp("sequences"), workers=2)
    return results[0], dict(zip(FRESH, results[1:]))


def same(session_value, fresh_value):
    current, capacitance, model = session_value
    assert current == pytest.approx(fresh_value[0], rel=SAME)
    assert capacitance == pytest.approx(fresh_value[1], rel=SAME)
    assert model == fresh_value[2]


@pytest.mark.slow
def test_probe_is_sensitive(sequences):
    seen, fresh = sequences
    assert seen["hot"][0] / seen["start"][0] > 10
    assert seen["start"][2] == "nshort_model.40"
    assert fresh["hot, small"][2] == "nshort_model.48"
    assert fresh["hot, small"][0] / fresh["hot"][0] < 0.9
    assert fresh["hot, small, 0.35 V"][0] / fresh["hot, small"][0] > 1.1
    assert 1e-16 < seen["start"][1] < 1e-14


@pytest.mark.slow
def test_temperature_then_size(sequences):
    seen, fresh = sequences
    same(seen["hot"], fresh["hot"])
    same(seen["temperature then size"], fresh["hot, small"])


@pytest.mark.slow
def test_size_then_temperature(sequences):
    seen, fresh = sequences
    same(seen["size then temperature"], fresh["hot, small"])
    assert seen["size at 27 C"][0] < fresh["hot, small"][0] / 10


@pytest.mark.slow
def test_source_alter_around_size_change(sequences):
    seen, fresh = sequences
    same(seen["source then size"], fresh["hot, small, 0.35 V"])
    same(seen["size then source"], fresh["hot, small, 0.35 V"])


@pytest.mark.slow
def test_return_to_start(sequences):
    seen, _ = sequences
    for label in ("back 1", "back 2", "back 3"):
        same(seen[label], seen["start"])


# one deck shared by the jobs of a run

def probe_job(session, deck, w=None, temp=None):
    """The probe measured after an optional change of size and temperature."""
    circuit = session.load(deck.name, deck.text)
    if w is not None:
        circuit.set(params={"w": w})
    if temp is not None:
        circuit.set(temp=temp)
    return measure(circuit)


@pytest.mark.slow
def test_a_job_after_one_that_left_another_temperature_and_size_equals_a_fresh_load(tmp_path):
    deck = jobs.Deck("shared", probe_deck(START["w"], START["vg"]))
    work = [jobs.Job("leaves", probe_job, (deck,), {"w": 0.5, "temp": 125.0}, deck),
            jobs.Job("after", probe_job, (deck,), {}, deck)]
    leaves, after = jobs.run(work, build=tmp_path / "shared", workers=1)
    assert jobs.last_summary.loads == 1
    (fresh,) = jobs.run([jobs.Job("fresh", probe_job, (deck,), {}, deck)], build=tmp_path / "fresh",
                        workers=1, share=False)
    # the same numbers, bit for bit, and the bin of the deck's own size
    assert after == fresh
    assert after[2] == "nshort_model.40" and leaves[2] == "nshort_model.48"
    assert leaves[0] / fresh[0] > 10


# memory over a long session

ANALYSES = 20_000
# A kept plot of this deck costs about 186 kB, so 45 kept plots break this bound.
GROWTH_BOUND = 8 * 2**20


def resident_bytes():
    with open("/proc/self/status") as status:
        for line in status:
            if line.startswith("VmRSS:"):
                return int(line.split()[1]) * 1024
    raise RuntimeError("/proc/self/status has no VmRSS line")


def memory_job(session, count):
    deck = "\n".join(["* memory probe: one nfet, one AC point", f".lib {kit.models_lib()} tt",
                      devices.instance("n1", "d", "g", "s", "b", NFET, 0.65, 0.15),
                      "vd d 0 0.9", "vg g 0 dc 0.9 ac 1", "vs s 0 0", "vb b 0 0", ".end"]) + "\n"
    circuit = session.load("memory", deck)
    first = circuit.run("ac lin 1 1e6 1e6", ["vg#branch"])["vg#branch"][0]
    differing = 0
    marks = {}
    start = time.perf_counter()
    for i in range(2, count + 1):
        value = circuit.run("ac lin 1 1e6 1e6", ["vg#branch"])["vg#branch"][0]
        differing += value != first
        if i in (1000, count):
            marks[i] = resident_bytes()
    return marks, time.perf_counter() - start, differing, circuit.runs


@pytest.mark.slow
def test_memory_stays_bounded(tmp_path):
    ((marks, seconds, differing, runs),) = jobs.run(
        [jobs.Job("memory", memory_job, (ANALYSES,))], build=tmp_path, workers=1)
    growth = marks[ANALYSES] - marks[1000]
    print(f"{ANALYSES} AC analyses in {seconds:.1f} s, resident set "
          f"{marks[1000] / 2**20:.1f} MiB after 1,000 and {marks[ANALYSES] / 2**20:.1f} MiB after "
          f"{ANALYSES:,}")
    assert runs == ANALYSES
    assert differing == 0
    assert growth < GROWTH_BOUND


# errors

TINY = "* tiny deck\nr1 a 0 1k\nv1 a 0 1\n.end\n"


@pytest.fixture
def tiny(tmp_path):
    session = spice.Session(tmp_path / "run")
    return session.load("tiny", TINY)


def test_unknown_command_raises(tiny):
    with pytest.raises(spice.SpiceError) as error:
        tiny.command("frobnicate 3")
    text = str(error.value)
    assert "frobnicate 3" in text
    assert "no such command" in text
    assert str(tiny.deck_path) in text


@pytest.mark.parametrize("change, line", [
    ({"sources": {"nokit": 1.0}}, "no such device or model name nokit"),
    ({"ac": {"nokit": 1.0}}, "no such device or model name nokit"),
    ({"params": {"nokit": 1.0}}, "parameter 'nokit' not found"),
])
def test_bad_alter_raises(tiny, change, line):
    with pytest.raises(spice.SpiceError) as error:
        tiny.set(**change)
    assert line in str(error.value)
    assert str(tiny.deck_path) in str(error.value)


# a divider whose output is v1's AC magnitude times 1k / (r + 1k)
DIVIDER = "* AC magnitude probe\n.param r=1k\nv1 a 0 dc 0 ac 1\nr1 a b {r}\nr2 b 0 1k\n.end\n"


def divided(circuit):
    return abs(circuit.run("ac lin 1 1e3 1e3", ["b"])["b"][0])


def test_ac_magnitude_is_reapplied_after_a_reset(tmp_path):
    circuit = spice.Session(tmp_path / "run").load("divider", DIVIDER)
    assert divided(circuit) == pytest.approx(0.5, rel=1e-12)
    circuit.set(ac={"v1": 2.5})
    assert divided(circuit) == pytest.approx(1.25, rel=1e-12)
    # a parameter change as raw commands: the reset keeps the parameter and drops the magnitude
    circuit.command("alterparam r=3000")
    circuit.command("reset")
    assert divided(circuit) == pytest.approx(0.25, rel=1e-12)
    circuit.set(params={"r": 3000.0})
    assert divided(circuit) == pytest.approx(0.625, rel=1e-12)
    circuit.set(params={"r": 1000.0})
    assert divided(circuit) == pytest.approx(1.25, rel=1e-12)
    assert circuit.state()["ac"] == {"v1": 2.5}


def test_missing_vector_raises(tiny):
    assert tiny.run("op", ["a"])["a"][0] == pytest.approx(1.0)
    with pytest.raises(spice.SpiceError, match=r"'op' made no vector nokit in plot op\d+(.|\n)*deck: "):
        tiny.run("op", ["nokit"])


def test_stale_circuit_raises(tiny, tmp_path):
    other = spice.Session(tmp_path / "other").load("other", TINY.replace("1k", "2k"))
    assert other.run("op", ["v1#branch"])["v1#branch"][0] == pytest.approx(-0.5e-3)
    with pytest.raises(spice.SpiceError, match="circuit tiny is no longer loaded"):
        tiny.run("op")


def test_deck_setting_temperature_is_refused(tmp_path):
    session = spice.Session(tmp_path / "run")
    for line in (".temp 125", ".option temp=125", ".OPTIONS gmin=1e-12 TEMP = 125"):
        with pytest.raises(spice.SpiceError, match="must not set the temperature") as error:
            session.load("hot", TINY.replace(".end", f"{line}\n.end"))
        assert line in str(error.value)


def test_deck_without_title_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="deck untitled has no title line"):
        spice.Session(tmp_path / "run").load("untitled", "r1 a 0 1k\n.end\n")


def missing_include_job(session, missing):
    deck = f"* missing include\n.include {missing}\nr1 a 0 1k\nv1 a 0 1\n.end\n"
    with pytest.raises(spice.SpiceError) as first:
        session.load("missing", deck)
    with pytest.raises(spice.SpiceError) as second:
        session.load("tiny", TINY)
    return str(first.value), str(second.value)


def test_missing_include_raises(tmp_path):
    missing = tmp_path / "nokit.spice"
    ((first, second),) = jobs.run([jobs.Job("missing", missing_include_job, (str(missing),))],
                                  build=tmp_path, workers=1)
    assert f"Could not find include file {missing}" in first
    assert "deck: " + str(tmp_path / "runs/missing/missing.spice") in first
    assert "exited earlier with status 1" in second


# cache

class FakeLibrary:
    def __init__(self, version):
        self.version = version


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "library", lambda: FakeLibrary("45"))
    monkeypatch.setattr(spice, "model_hashes", lambda process: {"models_fet.spice": "a" * 64})
    return spice.Cache(tmp_path / "cache")


STATE = {"params": {"w": 0.65}, "temp": 27.0, "sources": {"vg": 0.3}}


def test_key_is_stable(cache):
    reordered = {"sources": {"vg": 0.3}, "temp": 27.0, "params": {"w": 0.65}}
    assert cache.key("* deck", STATE, "tt") == cache.key("* deck", reordered, "tt")


def test_key_changes_with_state_and_deck(cache):
    base = cache.key("* deck", STATE, "tt")
    assert cache.key("* deck", {**STATE, "temp": 125.0}, "tt") != base
    assert cache.key("* deck", {**STATE, "params": {"w": 0.5}}, "tt") != base
    assert cache.key("* deck", {**STATE, "sources": {"vg": 0.35}}, "tt") != base
    assert cache.key("* deck 2", STATE, "tt") != base
    assert cache.key("* deck", STATE, "tt", extra={"grid": "ac"}) != base


def test_key_changes_with_ngspice_version(cache, monkeypatch):
    base = cache.key("* deck", STATE, "tt")
    monkeypatch.setattr(spice, "library", lambda: FakeLibrary("44"))
    assert cache.key("* deck", STATE, "tt") != base


def test_key_changes_with_model_hash(cache, monkeypatch):
    base = cache.key("* deck", STATE, "tt")
    monkeypatch.setattr(spice, "model_hashes", lambda process: {"models_fet.spice": "b" * 64})
    assert cache.key("* deck", STATE, "tt") != base


def test_model_hashes_cover_the_section():
    hashes = spice.model_hashes("tt")
    names = [path.rsplit("/", 1)[-1] for path in hashes]
    assert names[0] == "sky130.lib.spice"
    assert "models_fet.spice" in names and "parameters_fet_tt.spice" in names and "all.spice" in names
    assert all(len(digest) == 64 for digest in hashes.values())


def test_model_hashes_follow_a_nested_file(tmp_path, monkeypatch):
    digests = []
    for text in ("* nested model, first version\n", "* nested model, second version\n"):
        combined = tmp_path / f"pdk-{len(digests)}" / "sky130A/libs.tech/combined"
        (combined / "nested").mkdir(parents=True)
        (combined / "sky130.lib.spice").write_text("* models\n.lib tt\n.include top.spice\n.endl tt\n")
        (combined / "top.spice").write_text("* top\n.include nested/inner.spice\n")
        (combined / "nested/inner.spice").write_text(text)
        monkeypatch.setenv("PDK_ROOT", str(combined.parents[2]))
        hashes = spice.model_hashes("tt")
        digests.append(hashes[str(combined / "nested/inner.spice")])
    assert digests[0] != digests[1]


def stored(cache, key):
    arrays = {"id": np.linspace(1e-9, 1e-3, 200), "bias": np.arange(12.0).reshape(3, 4)}
    cache.store(key, arrays)
    return arrays, cache.path(key)


def test_round_trip(cache):
    key = cache.key("* deck", STATE, "tt")
    arrays, _ = stored(cache, key)
    loaded = cache.load(key)
    assert sorted(loaded) == ["bias", "id"]
    for name in arrays:
        np.testing.assert_array_equal(loaded[name], arrays[name])


def test_absent_entry(cache):
    assert cache.load(cache.key("* deck", STATE, "tt")) is None


def truncate(path):
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def flip_in_data(path):
    data = bytearray(path.read_bytes())
    at = data.index(b"\x00\x00\x00\x00\x00\x00\xf0?")
    data[at + 7] ^= 0x40
    path.write_bytes(bytes(data))


def empty(path):
    path.write_bytes(b"")


def text(path):
    path.write_text("not an archive\n")


@pytest.mark.parametrize("damage", [truncate, flip_in_data, empty, text])
def test_damaged_entry_is_never_used(cache, damage):
    key = cache.key("* deck", STATE, "tt")
    _, path = stored(cache, key)
    damage(path)
    assert cache.load(key) is None
    assert not path.exists()


def test_changed_number_in_a_sound_archive_is_never_used(cache):
    key = cache.key("* deck", STATE, "tt")
    _, path = stored(cache, key)
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["id"] = arrays["id"].copy()
    arrays["id"][0] *= 1.001
    with open(path, "wb") as f:
        np.savez(f, **arrays)
    assert cache.load(key) is None
    assert not path.exists()


def test_entry_without_a_digest_is_never_used(cache):
    key = cache.key("* deck", STATE, "tt")
    path = cache.path(key)
    path.parent.mkdir(parents=True)
    with open(path, "wb") as f:
        np.savez(f, __key__=np.array(key), id=np.ones(3))
    assert cache.load(key) is None
    assert not path.exists()


def test_one_changed_bit_anywhere_is_refused_or_harmless(cache):
    key = cache.key("* deck", STATE, "tt")
    arrays, path = stored(cache, key)
    sound = path.read_bytes()
    used = []
    for at in range(len(sound)):
        for bit in (0x01, 0x80):
            damaged = bytearray(sound)
            damaged[at] ^= bit
            path.write_bytes(bytes(damaged))
            loaded = cache.load(key)
            if loaded is None:
                continue
            if sorted(loaded) != sorted(arrays) or any(
                    loaded[n].dtype != arrays[n].dtype or not np.array_equal(loaded[n], arrays[n])
                    for n in arrays):
                used.append((at, bit))
    assert used == []


def test_entry_under_another_key_is_never_used(cache):
    key = cache.key("* deck", STATE, "tt")
    other = cache.key("* deck", {**STATE, "temp": 125.0}, "tt")
    _, path = stored(cache, key)
    cache.path(other).parent.mkdir(parents=True, exist_ok=True)
    path.replace(cache.path(other))
    assert cache.load(other) is None
    assert not cache.path(other).exists()


def test_failed_store_leaves_nothing(cache, monkeypatch):
    key = cache.key("* deck", STATE, "tt")

    def broken_savez(file, **arrays):
        file.write(b"PK\x03\x04 partial")
        raise OSError("disk full")

    monkeypatch.setattr(np, "savez", broken_savez)
    with pytest.raises(OSError, match="disk full"):
        cache.store(key, {"id": np.ones(3)})
    assert [p for p in cache.root.rglob("*") if p.is_file()] == []
