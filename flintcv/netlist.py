"""Cell netlists for ngspice, written from the kit CDL through `devices.instance()`.

The CDL names devices by their short model name (nfet_01v8) as M elements; ngspice needs
the kit's subcircuits (sky130_fd_pr__nfet_01v8) as X elements. Ports, device names,
wiring, `m`, sizes and stress parameters are carried over, and the junction geometry comes
from the single-finger rule of the device formatter.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import devices, kit


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    flavour: str
    w: float
    l: float
    m: int = 1
    stress: dict = field(default_factory=dict)

    @property
    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.body}

    def line(self):
        return devices.instance(self.name, self.drain, self.gate, self.source, self.body,
                                self.flavour, self.w, self.l, self.m, self.stress)


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    devices: list

    @property
    def inputs(self):
        return [p for p in self.ports if self.directions.get(p) == "I" and p not in SUPPLIES]

    @property
    def outputs(self):
        return [p for p in self.ports if self.directions.get(p) in ("O", "B")]

    @property
    def nets(self):
        found = []
        for d in self.devices:
            for net in d.terminals.values():
                if net not in found:
                    found.append(net)
        return found

    def text(self, source="the kit CDL"):
        lines = [f"* {self.name}: written by flint-cv (flintcv/netlist.py) from {source}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [d.line() for d in self.devices]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)


SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
_KNOWN_KEYS = {"m", "w", "l", "mult", "sa", "sb", "sd", "topography", "area", "perim", "nf"}


def _logical_lines(text, source="CDL"):
    """CDL lines with continuations joined, each with the number of its first line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not joined or not joined[-1][1].strip() or joined[-1][1].startswith("*"):
                raise NetlistError(f"{source} line {number}: continuation with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None


def parse_cell(text, cell_name, source="CDL"):
    """One subcircuit of a CDL text, checked line by line."""
    lines = _logical_lines(text, source)
    start = None
    for i, (number, line) in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell_name:
            start = i
            break
    if start is None:
        raise NetlistError(f"no subcircuit {cell_name} in {source}; check the cell name")
    ports = lines[start][1].split()[2:]
    directions = {}
    cell_devices = []
    unknown = []
    for number, line in lines[start + 1:]:
        where = f"{source} line {number}"
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".ENDS":
            break
        if line.startswith("*.PININFO"):
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                directions[pin] = direction
            continue
        if line.startswith("*"):
            continue
        if head.startswith(".SUBCKT"):
            raise NetlistError(f"{where}: subcircuit {cell_name} has no .ENDS")
        if not head.startswith("M"):
            raise NetlistError(f"{where}: unexpected element '{words[0]}' in {cell_name}")
        if len(words) < 6 or "=" in "".join(words[1:6]):
            raise NetlistError(f"{where}: a transistor needs four nets and a model: {line}")
        name, drain, gate, src, body, model = words[:6]
        params = {}
        for item in words[6:]:
            key, eq, value = item.partition("=")
            if not eq or not value:
                raise NetlistError(f"{where}: garbled parameter '{item}'")
            if key.lower() not in _KNOWN_KEYS:
                raise NetlistError(f"{where}: unknown parameter '{key}'")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: {name} has no {key}")
        try:
            fl = kit.flavour(model)
        except kit.KitError:
            unknown.append((name, model, number))
            continue
        mult = _number(params.get("mult", "1"), where)
        m = _number(params.get("m", "1"), where)
        nf = _number(params.get("nf", "1"), where)
        if mult != 1 or nf != 1 or m != int(m) or m < 1:
            raise NetlistError(f"{where}: {name} has m={m} mult={mult} nf={nf}; only whole m is written")
        stress = {k: _number(params[k], where) for k in ("sa", "sb", "sd") if k in params}
        cell_devices.append(Device(name[1:] if name[0] in "mM" and len(name) > 1 else name,
                                   drain, gate, src, body, fl.name,
                                   _number(params["w"], where), _number(params["l"], where),
                                   int(m), stress or dict(devices.STRESS)))
    else:
        raise NetlistError(f"{source}: subcircuit {cell_name} has no .ENDS")
    if unknown:
        raise NetlistError(f"{_unknown_devices(cell_name, unknown)} ({source} line {unknown[0][2]})")
    if not cell_devices:
        raise NetlistError(f"{source}: subcircuit {cell_name} holds no transistors")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"{source}: {cell_name} port {port} has no PININFO direction")
    return Cell(cell_name, ports, directions, cell_devices)


def _unknown_devices(cell_name, unknown):
    """One line naming every device of a cell whose model is not a flavour we sweep."""
    by_model = {}
    for name, model, _ in unknown:
        full = model if model.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + model
        by_model.setdefault(full, []).append(name)
    parts = []
    for model, names in by_model.items():
        listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
        parts.append(f"{listed} {'is' if len(names) == 1 else 'are'} {model}")
    known = ", ".join(f.short for f in kit.FLAVOURS.values())
    verb = "is" if len(by_model) == 1 else "are"
    return (f"{cell_name}: {' and '.join(parts)}, which {verb} not among the device flavours "
            f"flint-cv sweeps ({known}); pick a cell whose devices are all among them")


def read_cell(cell_name, cdl_path=None):
    path = Path(cdl_path) if cdl_path else kit.cdl()
    if not path.exists():
        raise kit.KitError(f"kit file not found: {path}")
    source = str(path) if cdl_path else f"the kit CDL {path}"
    return parse_cell(path.read_text(), cell_name, source=source)


def refuse_unknown_devices(cells, cdl_path=None):
    """Read every cell from the CDL before any stage runs, and refuse the list if any fails.

    Every cell that can't be read is named in the one error, so a mistyped
    name or a cell with a device we do not sweep is found before the first ngspice run.
    Returns the cells as read.
    """
    cells = list(dict.fromkeys(cells))
    if not cells:
        raise NetlistError("no cells given")
    found = []
    problems = []
    for cell_name in cells:
        try:
            found.append(read_cell(cell_name, cdl_path))
        except NetlistError as error:
            problems.append(str(error))
    if len(problems) == 1:
        raise NetlistError(problems[0])
    if problems:
        raise NetlistError(f"{len(problems)} of {len(cells)} cells refused: " + " | ".join(problems))
    return found


def netlist_path(cell_name, build="build"):
    return Path(build) / "netlist" / f"{cell_name}.spice"


def write(cell_name, build="build", cdl_path=None):
    """Write build/netlist/CELL.spice; nothing is written when the CDL fails to parse."""
    cell = read_cell(cell_name, cdl_path)
    path = netlist_path(cell_name, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(cell.text())
    tmp.replace(path)
    return path


def load_cell(cell_name, build="build"):
    """Read back a written netlist as a Cell, for the stages that build decks from it."""
    path = netlist_path(cell_name, build)
    if not path.exists():
        raise NetlistError(f"netlist not written yet: {path}")
    cell = read_cell(cell_name)
    written = path.read_text()
    if written != cell.text():
        raise NetlistError(f"{path} differs from what the kit CDL gives now; rerun the netlist stage")
    return cell
