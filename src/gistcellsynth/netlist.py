"""CDL reader for one cell subcircuit."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .rules import Rules

SUPPLIES = {"VPWR", "VGND"}
BODIES = {"VPB", "VNB"}
PININFO = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class NetlistError(ValueError):
    """A netlist the synthesiser refuses, with the line that caused it."""

    def __init__(self, path: str, line: int | None, message: str):
        where = f"{path}:{line}" if line else path
        super().__init__(f"{where}: {message}")
        self.line = line


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    m: int
    nf: int
    line: int

    @property
    def total_width(self) -> float:
        return self.w * self.m


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    path: str
    # directions from the subcircuit's *.PININFO line, as (port, INPUT/OUTPUT/INOUT)
    pininfo: tuple[tuple[str, str], ...] = ()

    @property
    def signal_ports(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in SUPPLIES | BODIES)


def logical_lines(text: str):
    """Join '+' continuations, drop comments, keep the first physical line number."""
    pending: tuple[int, str] | None = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if "$" in line:
            line = line.split("$", 1)[0].rstrip()
            if not line:
                continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError("", number, "continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def _value(text: str, path: str, line: int, key: str) -> float:
    match = _NUMBER.match(text)
    if not match or match.group(2).lower() not in _SCALE:
        raise NetlistError(path, line, f"cannot read {key}={text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def parse(text: str, rules: Rules, path: str = "<cdl>", cell: str | None = None) -> Cell:
    try:
        lines = list(logical_lines(text))
    except NetlistError as error:
        raise NetlistError(path, error.line, str(error).split(": ", 1)[1]) from None

    models = {rules.devices["nmos"]: "n", rules.devices["pmos"]: "p"}
    prefix = rules.devices["prefix"]
    found: list[Cell] = []
    name = None
    ports: tuple[str, ...] = ()
    devices: list[Device] = []
    pininfo: dict[str, str] = {}
    start = 0

    for number, line in lines:
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if name is not None:
                raise NetlistError(path, number, "nested .SUBCKT")
            if len(words) < 2:
                raise NetlistError(path, number, ".SUBCKT without a name")
            name, ports, devices, pininfo, start = words[1], tuple(words[2:]), [], {}, number
            if len(set(ports)) != len(ports):
                raise NetlistError(path, number, "a port is listed twice")
            continue
        if head == ".ENDS":
            if name is None:
                raise NetlistError(path, number, ".ENDS without .SUBCKT")
            found.append(_finish(name, ports, devices, path, start, tuple(pininfo.items())))
            name = None
            continue
        if head == "*.PININFO":
            if name is None:
                raise NetlistError(path, number, "*.PININFO outside a subcircuit")
            _pininfo(words[1:], ports, pininfo, path, number)
            continue
        if head.startswith("*.") or head in (".GLOBAL", ".PARAM", ".OPTION", ".OPTIONS"):
            continue
        if name is None:
            raise NetlistError(path, number, f"line outside a subcircuit: {line!r}")
        if head[0] not in "MX":
            raise NetlistError(path, number, f"unknown device {words[0]!r} (only M and X devices)")

        positional = [w for w in words[1:] if "=" not in w]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise NetlistError(path, number, f"garbled parameter {word!r}")
                params[key.lower()] = value
        if len(positional) != 5:
            raise NetlistError(path, number, f"a MOS device needs D G S B and a model, got {len(positional)} fields")
        drain, gate, source, body, model = positional
        model_name = model[len(prefix):] if model.startswith(prefix) else model
        if model_name not in models:
            raise NetlistError(path, number, f"unknown device model {model!r}")
        kind = models[model_name]
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(path, number, f"{words[0]} has no {key.upper()}")
        w = _value(params["w"], path, number, "W")
        l = _value(params["l"], path, number, "L")
        multiplier = params.get("m", params.get("mult", "1"))
        fingers = params.get("nf", "1")
        try:
            m, nf = int(multiplier), int(fingers)
        except ValueError:
            raise NetlistError(path, number, f"m and nf must be whole numbers: m={multiplier} nf={fingers}") from None
        if m < 1 or nf < 1:
            raise NetlistError(path, number, "m and nf must be at least 1")
        floor = rules.nfet_w_min if kind == "n" else rules.pfet_w_min
        if w / nf < floor - 1e-9:
            raise NetlistError(path, number, f"W {w / nf:g} per finger is under the floor {floor:g} of {model_name}")
        if l < rules.gate_l_min - 1e-9:
            raise NetlistError(path, number, f"L {l:g} is under the floor {rules.gate_l_min:g}")
        if l > rules.gate_l_max + 1e-9:
            raise NetlistError(path, number, f"L {l:g} is over {rules.gate_l_max:g}, the longest gate the table places")
        if not rules.on_grid(l):
            raise NetlistError(path, number, f"L {l:g} is off the {rules.grid * 1000:g} nm grid")
        if kind == "p" and body != "VPB":
            raise NetlistError(path, number, f"P device {words[0]} has body {body}, not VPB")
        if kind == "n" and body != "VNB":
            raise NetlistError(path, number, f"N device {words[0]} has body {body}, not VNB")
        devices.append(Device(words[0], kind, drain, gate, source, body, w, l, m, nf, number))

    if name is not None:
        raise NetlistError(path, start, f".SUBCKT {name} has no .ENDS")
    if not found:
        raise NetlistError(path, None, "no .SUBCKT found")
    if cell is None:
        if len(found) != 1:
            names = ", ".join(item.name for item in found)
            raise NetlistError(path, None, f"holds {len(found)} subcircuits ({names}); pick one with --subckt")
        return found[0]
    for item in found:
        if item.name == cell:
            return item
    names = ", ".join(item.name for item in found)
    raise NetlistError(path, None, f"no subcircuit {cell} (it holds {names})")


def _pininfo(words: list[str], ports, found: dict[str, str], path: str, line: int) -> None:
    """Directions of a *.PININFO line (PORT:I, PORT:O or PORT:B) into found."""
    for word in words:
        port, colon, letter = word.rpartition(":")
        if not colon or not port or letter.upper() not in PININFO:
            raise NetlistError(path, line, f"cannot read pin direction {word!r} (PORT:I, PORT:O or PORT:B)")
        if port not in ports:
            raise NetlistError(path, line, f"pin direction for {port}, which is no port of the subcircuit")
        if port in found:
            raise NetlistError(path, line, f"port {port} is given a direction twice")
        found[port] = PININFO[letter.upper()]


def _finish(name: str, ports, devices, path: str, line: int, pininfo=()) -> Cell:
    kinds = {device.kind for device in devices}
    for kind, model in (("n", "nfet"), ("p", "pfet")):
        if devices and kind not in kinds:
            raise NetlistError(path, line, f"the {kind.upper()} network of {name} is empty: no {model} devices")
    used = set()
    for device in devices:
        used.update((device.drain, device.gate, device.source, device.body))
    for port in ports:
        if port not in used:
            raise NetlistError(path, line, f"port {port} of {name} is never used")
    for supply in ("VPWR", "VGND", "VPB", "VNB"):
        if devices and supply not in ports:
            raise NetlistError(path, line, f"{name} has no {supply} port")
    touches: dict[str, list[tuple[Device, str]]] = {}
    for device in devices:
        for terminal in ("drain", "gate", "source"):
            touches.setdefault(getattr(device, terminal), []).append((device, terminal))
    for net, where in touches.items():
        if net not in ports and len(where) == 1:
            device, terminal = where[0]
            raise NetlistError(path, device.line, f"internal net {net} touches only the {terminal} of {device.name}")
    return Cell(name, ports, tuple(devices), path, pininfo)


def read(path: str | Path, rules: Rules, cell: str | None = None) -> Cell:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(str(path), None, f"cannot read: {error.strerror}") from None
    return parse(text, rules, str(path), cell)
