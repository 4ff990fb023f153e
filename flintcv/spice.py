"""The libngspice session and the result cache.

One process holds one libngspice, driven through ctypes. A deck is loaded once and rerun
with `alter` and `alterparam`; the session keeps each circuit's intended state (parameters,
temperature, DC sources and AC magnitudes) and `Circuit.apply()` writes all of it again
after every `reset`, because `reset` silently returns the temperature to 27 C and every
source to the deck's DC value and AC magnitude. Every plot is destroyed once its vectors are
read, and every line that ngspice prints as an error raises SpiceError.
"""

import ctypes
import hashlib
import json
import os
import re
import tempfile
import threading
from pathlib import Path

import numpy as np

from . import kit

SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

_ERROR = re.compile(
    r"\berror\b|no such (command|device|vector|model)|singular matrix|timestep too small"
    r"|simulation\(s\) aborted|could not|can't find|cannot|not found|unknown (parameter|subckt|model)"
    r"|too few|too many|undefined|\bfailed!",
    re.I,
)


class SpiceError(RuntimeError):
    def __init__(self, message, deck=None, lines=()):
        text = message
        if lines:
            text += "\n  " + "\n  ".join(lines[-20:])
        if deck:
            text += f"\n  deck: {deck}"
        super().__init__(text)
        self.lines = list(lines)
        self.deck = deck


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class _Library:
    """The process's one libngspice, with its output captured line by line."""

    def __init__(self):
        name = os.environ.get("FLINTCV_LIBNGSPICE", "libngspice.so.0")
        try:
            self.lib = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"cannot load {name}: {error}") from None
        self.lines = []
        self.exited = None
        self.circuit = None
        self._callbacks = (_SendChar(self._char), _SendStat(self._stat), _Exit(self._exit))
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        for line in SPICEINIT:
            self.command(line)
        self.version = self._read_version()

    def _char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _usable(self, deck):
        if self.exited is not None:
            raise SpiceError(f"libngspice exited earlier with status {self.exited} and cannot run "
                             "again in this process", deck)

    def command(self, text, deck=None):
        self._usable(deck)
        self.lines = []
        status = self.lib.ngSpice_Command(text.encode())
        lines = self.lines
        self.lines = []
        if self.exited is not None:
            raise SpiceError(f"ngspice exited with status {self.exited} on '{text}'", deck, lines)
        bad = [line for line in lines if _ERROR.search(line)]
        if status or bad:
            raise SpiceError(f"ngspice failed on '{text}'", deck, bad or lines)
        return [line.split(" ", 1)[1] if " " in line else "" for line in lines]

    def load(self, lines, deck=None):
        self._usable(deck)
        self.lines = []
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.lib.ngSpice_Circ(array)
        out = self.lines
        self.lines = []
        bad = [line for line in out if _ERROR.search(line)]
        if status or bad or self.exited is not None:
            raise SpiceError("ngspice could not load the deck", deck, bad or out)

    def _read_version(self):
        for line in self.command("version -s"):
            m = re.search(r"ngspice-(\S+)", line)
            if m:
                return m.group(1)
        raise SpiceError("ngspice printed no version")

    def current_plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def vector_names(self, plot):
        names = self.lib.ngSpice_AllVecs(plot.encode())
        found = []
        i = 0
        while names[i]:
            found.append(names[i].decode())
            i += 1
        return found

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        v = info.contents
        n = v.length
        # copied out whole, because ngspice frees the data with the plot
        if v.real:
            out = np.empty(n)
            ctypes.memmove(out.ctypes.data, v.real, out.nbytes)
        else:
            out = np.empty(n, dtype=complex)
            ctypes.memmove(out.ctypes.data, v.complex, out.nbytes)
        return out


_library = None
# libngspice is not thread-safe, and the job lists of runs in several threads of one process
# read its version to work out table keys
_library_lock = threading.Lock()


def library():
    global _library
    with _library_lock:
        if _library is None:
            _library = _Library()
    return _library


class Circuit:
    """A loaded deck and the state it must be in before each analysis."""

    def __init__(self, session, name, deck_text):
        self.session = session
        self.name = name
        self.deck_text = deck_text
        self.params = {}
        self.temp = 27.0
        self.sources = {}
        self.ac = {}
        self.runs = 0

    @property
    def deck_path(self):
        return self.session.run_dir / f"{self.name}.spice"

    def command(self, text):
        if self.session.circuit is not self or library().circuit is not self:
            raise SpiceError(f"circuit {self.name} is no longer loaded", self.deck_path)
        return library().command(text, self.deck_path)

    def apply(self):
        """Write parameters, temperature, DC sources and AC magnitudes, in that order, after a
        reset."""
        for name, value in self.params.items():
            self.command(f"alterparam {name}={_number(value)}")
        self.command("reset")
        self.command(f"option temp={_number(self.temp)}")
        for name, value in self.sources.items():
            self.command(f"alter @{name}[dc]={_number(value)}")
        for name, value in self.ac.items():
            self.command(f"alter @{name}[acmag]={_number(value)}")

    def set(self, params=None, temp=None, sources=None, ac=None):
        """Change the state; `sources` are DC values and `ac` AC magnitudes, by source name."""
        changed = bool(params) and any(self.params.get(k) != v for k, v in params.items())
        if params:
            self.params.update(params)
        if temp is not None:
            self.temp = float(temp)
        if sources:
            self.sources.update(sources)
        if ac:
            self.ac.update(ac)
        if changed:
            self.apply()
            return
        if temp is not None:
            self.command(f"option temp={_number(self.temp)}")
        for name, value in (sources or {}).items():
            self.command(f"alter @{name}[dc]={_number(value)}")
        for name, value in (ac or {}).items():
            self.command(f"alter @{name}[acmag]={_number(value)}")

    def state(self):
        return {"params": dict(sorted(self.params.items())), "temp": self.temp,
                "sources": dict(sorted(self.sources.items())), "ac": dict(sorted(self.ac.items()))}

    def run(self, analysis, names=None):
        """Run one analysis and return its vectors, then destroy the plot."""
        self.command(analysis)
        self.runs += 1
        lib = library()
        plot = lib.current_plot()
        try:
            present = lib.vector_names(plot)
            wanted = names or present
            known = set(present)
            missing = [name for name in wanted if name not in known]
            if missing:
                raise SpiceError(f"'{analysis}' made no vector {', '.join(missing)} in plot {plot}",
                                 self.deck_path)
            return {name: lib.vector(f"{plot}.{name}") for name in wanted}
        finally:
            lib.command(f"destroy {plot}")

    def show(self, instance, parameters):
        """Read instance parameters back from ngspice (`show INST : PARAM ...`)."""
        lines = self.command(f"show {instance} : {' '.join(parameters)}")
        found = {}
        for line in lines:
            words = line.split()
            if len(words) == 2 and words[0] in parameters and not words[1].startswith("?"):
                found.setdefault(words[0], words[1])
        missing = [p for p in parameters if p not in found]
        if missing:
            raise SpiceError(f"show {instance} printed no {', '.join(missing)}", self.deck_path, lines)
        return found


def _number(value):
    return repr(float(value)) if not isinstance(value, str) else value


def capacitance(imaginary, frequency):
    """C from the imaginary part of an AC current per volt of excitation, Im(Y) / (2 pi f)."""
    return np.asarray(imaginary) / (2 * np.pi * np.asarray(frequency))


# A deck that sets its own temperature would disagree with the circuit's state after the
# first `option temp`, and `reset` brings the deck's value back.
_DECK_TEMPERATURE = re.compile(r"^\s*(\.temp\b|\.options?\b.*\btemp\s*=)", re.I)


class Session:
    """The process's libngspice and the one circuit loaded in it.

    Each further load in a process parses the model library more slowly than the last (four
    loads of one deck with ngspice 45 took 9.7, 26.0, 45.4 and 77.8 s, even with `remcirc`
    between, in `python tests/cases/reload_probe.py FOLDER` at commit 580ca4b), so a process
    loads one deck. The job runner loads a deck once in a host process and forks a child for
    each job of that deck; the child's session `enter`s the job and may load no other deck.
    """

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.circuit = None
        self.loads = 0
        self.held = False
        library()

    def enter(self, run_dir):
        """Begin a job in a child of the process that loaded the deck: the job's own run folder,
        with the deck written there, and the circuit's whole state written again. The job may
        load that deck and no other."""
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.held = True
        if self.circuit is not None:
            self.circuit.deck_path.write_text(self.circuit.deck_text)
            self.circuit.apply()

    @property
    def version(self):
        return library().version

    def load(self, name, deck_text):
        """Load a deck; the same name and text again returns the loaded circuit."""
        if (self.circuit and self.circuit.name == name and self.circuit.deck_text == deck_text
                and library().circuit is self.circuit):
            return self.circuit
        if self.held:
            held = self.circuit.name if self.circuit else "no deck"
            raise SpiceError(f"this job runs in a session that holds {held} and may load no other "
                             f"deck, but it loads {name}; its Job.deck must be the deck it loads",
                             self.run_dir / f"{name}.spice")
        lines = deck_text.splitlines()
        if not lines or not lines[0].startswith("*"):
            raise SpiceError(f"deck {name} has no title line")
        path = self.run_dir / f"{name}.spice"
        path.write_text(deck_text)
        for line in lines[1:]:
            if _DECK_TEMPERATURE.match(line):
                raise SpiceError("a deck must not set the temperature; Circuit.set() owns it",
                                 path, [line])
        lib = library()
        if lib.circuit is not None:
            lib.command("remcirc")
            lib.circuit = None
        self.circuit = None
        lib.load(lines, path)
        self.loads += 1
        self.circuit = Circuit(self, name, deck_text)
        lib.circuit = self.circuit
        self.circuit.command(f"option temp={_number(self.circuit.temp)}")
        return self.circuit


# cache

_model_hashes = {}


def model_hashes(process):
    key = (process, str(kit.models_lib()))
    if key not in _model_hashes:
        files = [kit.models_lib()] + kit.model_files(process)
        _model_hashes[key] = {str(f): hashlib.sha256(Path(f).read_bytes()).hexdigest() for f in files}
    return _model_hashes[key]


def contents_digest(arrays):
    """SHA-256 of every array's name, dtype, shape and bytes, in name order."""
    digest = hashlib.sha256()
    for name in sorted(arrays):
        array = np.asarray(arrays[name])
        digest.update(json.dumps([name, array.dtype.str, list(array.shape)]).encode())
        digest.update(array.tobytes())
    return digest.hexdigest()


class Cache:
    """Results keyed by everything that can change them, written atomically.

    Each entry carries its key and a digest of its arrays, and an entry that does not load,
    or whose key or digest does not match, is deleted and reported as absent, so that the
    caller sweeps again. The zip CRC alone is not enough: a changed byte in a member name
    or in the archive's directory can leave an entry that loads with an array missing.
    """

    def __init__(self, root):
        self.root = Path(root)

    def key(self, deck_text, state, process, extra=None):
        record = {
            "deck": deck_text,
            "state": state,
            "ngspice": library().version,
            "spiceinit": list(SPICEINIT),
            "models": model_hashes(process),
            "extra": extra,
        }
        return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()

    def path(self, key):
        return self.root / key[:2] / f"{key}.npz"

    def load(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        # numpy and zipfile raise many kinds of error on a damaged archive (BadZipFile,
        # NotImplementedError for a changed method byte, RuntimeError for a changed flag byte)
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
            stored_key = arrays.pop("__key__", np.array("")).item()
            stored_digest = arrays.pop("__sha256__", np.array("")).item()
            if stored_key != key or stored_digest != contents_digest(arrays):
                raise ValueError("key or contents mismatch")
        except Exception:
            path.unlink(missing_ok=True)
            return None
        return arrays

    def store(self, key, arrays):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp-", suffix=".npz")
        try:
            with os.fdopen(fd, "wb") as f:
                np.savez(f, __key__=np.array(key), __sha256__=np.array(contents_digest(arrays)),
                         **arrays)
            os.replace(tmp, path)
        except BaseException:
            Path(tmp).unlink(missing_ok=True)
            raise
