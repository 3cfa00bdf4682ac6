"""One ngspice session: a program of input steps run at several (slew, load) points, its
measurements read back and turned into figures."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .config import CharError, Corner, option_value
from .program import Step

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
# share of the swing over which the input ramp's 20-80% time is the index slew
SLEW_SHARE = 0.6
# the output must end each step within this share of its rail
SETTLED = 0.05
# leakage is read over this last share of a hold, and must agree within LEAK_DRIFT with the
# share before it, or the hold was too short for the cell's inner nodes to settle; below
# LEAK_FLOOR times abstol the solver's own error decides
LEAK_WINDOW = 1 / 3
LEAK_DRIFT = 0.05
LEAK_FLOOR = 10
DEFAULT_ABSTOL = 1e-12
STEPS_PER_RAMP = 40
STEPS_PER_SETTLE = 50

_VALUE = re.compile(r"^\s*(p\d+_\w+)\s*=\s*(\S+)", re.M)
_TROUBLE = re.compile(r"error|failed|too small|singular|aborted|interrupted", re.I)


@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float
    steps: int                   # how many steps of the program run at this point
    leakage_only: bool = False   # measure the leakage holds alone, with steps as long as they allow

    def measures(self, step: Step) -> bool:
        return bool(step.kind) and (step.kind == "leak" or not self.leakage_only)

    @property
    def ramp_ns(self) -> float:
        return self.slew_ns / SLEW_SHARE


@dataclass(frozen=True)
class Timing:
    settle_ns: float
    hold_ns: float

    def slot(self, point: Point) -> float:
        return point.ramp_ns + self.settle_ns

    def length(self, step: Step, point: Point) -> float:
        return self.hold_ns if step.kind == "leak" else self.slot(point)


def ports(netlist: Path, cell: str) -> list[str]:
    try:
        text = netlist.read_text()
    except OSError as error:
        raise CharError(f"{netlist}: cannot read the extracted netlist: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"{netlist}: no .subckt {cell}")
    found = match.group(1).split()
    if not re.search(r"^\.ends\b", text[match.end():], re.M | re.I):
        raise CharError(f"{netlist}: .subckt {cell} has no .ends")
    if not re.search(r"^[mx]\S*\s", text[match.end():], re.M | re.I):
        raise CharError(f"{netlist}: .subckt {cell} holds no transistor")
    return found


def _starts(program: list[Step], timing: Timing) -> list[tuple[int, int]]:
    """Where each step starts, as counts of slots and holds."""
    slots = holds = 0
    found = []
    for step in program:
        found.append((slots, holds))
        if step.kind == "leak":
            holds += 1
        else:
            slots += 1
    found.append((slots, holds))
    return found


def _time(count: tuple[int, int], point: Point, timing: Timing) -> float:
    return count[0] * timing.slot(point) + count[1] * timing.hold_ns


def _pwl(pin: str, program: list[Step], starts, vdd: float) -> str:
    level = program[0].levels[pin]
    points = [f"0 {level * vdd:g}"]
    for step, (slots, holds) in zip(program, starts):
        if step.pin != pin:
            continue
        at = f"{slots}*slot+{holds}*hold"
        points.append(f"{{{at}}} {level * vdd:g}")
        level = step.levels[pin]
        points.append(f"{{{at}+ramp}} {level * vdd:g}")
    return f"PWL({' '.join(points)})"


def _params(point: Point, timing: Timing) -> dict[str, str]:
    # as many digits as the measurement times, which are worked out here from the same values
    return {"ramp": f"{point.ramp_ns:.12g}n", "slot": f"{timing.slot(point):.12g}n",
            "hold": f"{timing.hold_ns:.12g}n", "cload": f"{point.load_pf * 1e3:.12g}f"}


def deck(cell: str, netlist: Path, corner: Corner, options: str, program: list[Step], points: list[Point],
         timing: Timing, title: str, library: Path | None = None) -> str:
    cell_ports = ports(netlist, cell)
    inputs = list(program[0].levels)
    outputs = list(program[0].outputs)
    for pin in inputs + outputs:
        if pin not in cell_ports:
            raise CharError(f"{netlist}: {cell} has no port {pin}")
    unknown = [p for p in cell_ports if p not in SUPPLIES and p not in inputs and p not in outputs]
    if unknown:
        raise CharError(f"{netlist}: {cell} port {unknown[0]} is neither a supply nor a listed pin")
    library = library or kit.library()
    starts = _starts(program, timing)
    vdd = corner.vdd
    first = _params(points[0], timing)
    lines = [
        f"* {title}",
        ".option scale=1e-6",
        f".option {options}",
        f'.lib "{library}" {corner.process}',
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        ".param " + " ".join(f"{k}={v}" for k, v in first.items()),
        f"Vdd vdd 0 {vdd:g}",
        f"Xdut {' '.join(SUPPLIES.get(p, p) for p in cell_ports)} {cell}",
    ]
    lines += [f"V{pin} {pin} 0 {_pwl(pin, program, starts, vdd)}" for pin in inputs]
    lines += [f"Cload_{out} {out} 0 {{cload}}" for out in outputs]
    lines += [".control", "set num_threads=1"]
    for index, point in enumerate(points):
        if index:
            lines += [f"alterparam {k}={v}" for k, v in _params(point, timing).items()]
            lines.append("reset")
        lines += _measures(index, program, starts, point, timing, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _measures(index: int, program: list[Step], starts, point: Point, timing: Timing, vdd: float) -> list[str]:
    # a little past the last step, so that its end can be read
    stop = _time(starts[point.steps], point, timing) + 0.01 * timing.slot(point)
    ramp = point.ramp_ns
    # five or more time points in each window that an average is read over
    largest = (timing.hold_ns if point.leakage_only else timing.settle_ns) / STEPS_PER_SETTLE
    lines = [f"tran {ramp / STEPS_PER_RAMP:.6g}n {stop:.9g}n 0 {largest:.6g}n"]
    names = []
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for k, step in enumerate(program[:point.steps]):
        begin = _time(starts[k], point, timing)
        end = _time(starts[k + 1], point, timing)
        prefix = f"p{index}_"
        for out, level in step.outputs.items():
            if level is not None:
                name = f"{prefix}v{k}_{out.lower()}"
                lines.append(f"meas tran {name} find v({out}) at={end:.9g}n")
                names.append(name)
        if not point.measures(step):
            continue
        if step.pin:
            name = f"{prefix}c{k}"
            lines.append(f"meas tran {name} integ i(v{step.pin}) from={begin:.9g}n to={end:.9g}n")
            names.append(name)
        name = f"{prefix}e{k}"
        lines.append(f"meas tran {name} integ i(vdd) from={begin:.9g}n to={end:.9g}n")
        names.append(name)
        window = (timing.hold_ns * LEAK_WINDOW if step.kind == "leak" else timing.settle_ns * 0.1)
        name = f"{prefix}l{k}"
        lines.append(f"meas tran {name} avg i(vdd) from={end - window:.9g}n to={end:.9g}n")
        names.append(name)
        if step.kind == "leak":
            name = f"{prefix}m{k}"
            lines.append(f"meas tran {name} avg i(vdd) from={end - 2 * window:.9g}n to={end - window:.9g}n")
            names.append(name)
        for event in step.events:
            out = event.output.lower()
            sense = event.edge
            trig_sense = "rise" if step.edge == "rise" else "fall"
            name = f"{prefix}d{k}_{out}"
            lines.append(f"meas tran {name} trig v({step.pin}) val={half:g} {trig_sense}=1 td={begin:.9g}n "
                         f"targ v({event.output}) val={half:g} {sense}=1 td={begin:.9g}n")
            names.append(name)
            first, last = (low, high) if sense == "rise" else (high, low)
            name = f"{prefix}t{k}_{out}"
            lines.append(f"meas tran {name} trig v({event.output}) val={first:g} {sense}=1 td={begin:.9g}n "
                         f"targ v({event.output}) val={last:g} {sense}=1 td={begin:.9g}n")
            names.append(name)
    lines.append(f"echo gcs-point {index}")
    lines += [f"print {name}" for name in names]
    return lines


def values(text: str) -> dict[str, float]:
    found = {}
    for match in _VALUE.finditer(text):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise CharError(f"ngspice printed {match.group(0).strip()!r}, which is not a number") from None
    return found


@dataclass
class Measured:
    """Figures of one step at one point, in ns, pF, pJ and nW."""

    step: int
    delay_ns: dict
    transition_ns: dict
    energy_pj: float | None = None
    capacitance_pf: float | None = None
    leakage_nw: float | None = None


def trouble(text: str, name: str | None = None, pattern: re.Pattern = _TROUBLE) -> str:
    """ngspice's own lines of trouble, those naming name first."""
    lines = [line.strip() for line in text.splitlines() if pattern.search(line)]
    if name:
        named = [line for line in lines if name in line.lower()]
        lines = named or lines
    return " | ".join(lines[:3]) or "no message"


def printed(found: dict, key: str, name: str, where: str, text: str, error: type = CharError,
            pattern: re.Pattern = _TROUBLE) -> float:
    """One figure ngspice printed, refused where it printed none or no finite number."""
    if key not in found:
        raise error(f"{where}: no {name} from ngspice, so the run stopped short or failed: "
                    f"{trouble(text, key, pattern)}")
    value = found[key]
    if not math.isfinite(value):
        raise error(f"{where}: {name} is {value}")
    return value


def read(text: str, returncode: int, program: list[Step], points: list[Point], timing: Timing, vdd: float,
         label: str, abstol: float = DEFAULT_ABSTOL) -> list[list[Measured]]:
    """Every measured step at every point; a missing, unsettled or reversed figure is refused."""
    if returncode != 0:
        raise CharError(f"{label}: ngspice exited {returncode}: {trouble(text)}")
    found = values(text)
    results = []
    for index, point in enumerate(points):
        prefix = f"p{index}_"
        where = f"{label} at slew {point.slew_ns:g} ns, load {point.load_pf:g} pF"

        def get(name: str) -> float:
            return printed(found, prefix + name, name, where, text)

        starts = _starts(program, timing)
        measured = []
        for k, step in enumerate(program[:point.steps]):
            for out, level in step.outputs.items():
                if level is None:
                    continue
                reading = get(f"v{k}_{out.lower()}")
                if abs(reading - level * vdd) > SETTLED * vdd:
                    raise CharError(f"{where}: {out} reads {reading:.4g} V at the end of step {k} "
                                    f"({_describe(step)}), not {level * vdd:g} V, so it had not settled "
                                    f"or the cell failed")
            if not point.measures(step):
                continue
            length = _time(starts[k + 1], point, timing) - _time(starts[k], point, timing)
            leak = -get(f"l{k}")
            figures = Measured(k, {}, {})
            if step.kind == "leak":
                if leak < 0:
                    raise CharError(f"{where}: step {k} ({_describe(step)}) draws {leak:.3g} A from the supply")
                before = -get(f"m{k}")
                if abs(before - leak) > max(LEAK_DRIFT * leak, LEAK_FLOOR * abstol):
                    raise CharError(f"{where}: leakage at {_describe(step)} moved from {before:.4g} A to "
                                    f"{leak:.4g} A over the end of its hold, so hold_ns is too short")
                figures.leakage_nw = leak * vdd * 1e9
            else:
                energy = -get(f"e{k}") * vdd - leak * vdd * length * 1e-9
                for event in step.events:
                    figures.delay_ns[event.output] = get(f"d{k}_{event.output.lower()}") * 1e9
                    slew = get(f"t{k}_{event.output.lower()}") * 1e9
                    if not slew > 0:
                        raise CharError(f"{where}: {event.output} transition {slew:g} ns is not positive")
                    figures.transition_ns[event.output] = slew
                    if event.edge == "rise":
                        energy -= point.load_pf * 1e-12 * vdd * vdd
                figures.energy_pj = energy * 1e12
                if step.pin:
                    charge = get(f"c{k}")
                    delivered = -charge if step.edge == "rise" else charge
                    if not delivered > 0:
                        raise CharError(f"{where}: {step.pin} {step.edge} moved {charge:.3g} C the wrong way")
                    figures.capacitance_pf = delivered / vdd * 1e12
            measured.append(figures)
        results.append(measured)
    return results


def _describe(step: Step) -> str:
    if step.pin is None:
        return "a hold at " + ", ".join(f"{p}={v}" for p, v in step.levels.items())
    return f"{step.pin} {step.edge}"


def run(cell: str, netlist: Path, corner: Corner, options: str, program: list[Step], points: list[Point],
        timing: Timing, folder: Path, name: str, binary: str = "ngspice") -> list[list[Measured]]:
    label = f"{cell} {corner.name} {name}"
    text = deck(cell, netlist, corner, options, program, points, timing, f"characterisation of {label}")
    folder.mkdir(parents=True, exist_ok=True)
    returncode, output = kit.ngspice(binary, folder, name, text)
    abstol = option_value(options, "abstol") or DEFAULT_ABSTOL
    return read(output, returncode, program, points, timing, corner.vdd, label, abstol)
