"""Vmin and hold Vmin of an extracted cell by a descending supply sweep, as a check on the search."""

from __future__ import annotations

import fcntl
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit, library
from .config import CharError, Corner, corners_and_options

CONFIG = Path("signoff/gcs_vmin.toml")
CELLS = Path("cells/library.toml")
KINDS = ("vmin", "hold")
SUPPLIES = tuple(round(0.60 - 0.01 * k, 2) for k in range(56))
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# Each output drives a small fixed load rather than a fanout, so the figure is the cell's own.
LOAD = 2e-15

# FO4 inverter delay at ss, log-linear between these supplies and below the last one
FO4_SS = ((0.60, 28e-9), (0.375, 4.1e-6), (0.15, 1.2e-3))
WINDOW_FO4 = 200
RAMP_SHARE = 1 / 200
POINTS_PER_STEP = 50

# hold test
QUIET = 1e-3
HOLD_POINTS = 50

# judging, as shares of the supply
LOW, HIGH = 0.1, 0.9
MOVING = 0.01
TAIL = 0.1
RAIL_BAND = 0.1

# (clock, data) of each step. Both values are stored, D toggles at both clock levels, and D never
# changes together with the clock.
SINGLE_EDGE = "01 11 10 00 01 00 10 11 01 00 01 11"
DUAL_EDGE = "01 11 10 00 01 11 10 00 10 11 01 00 10"

ERROR = re.compile(r"\berror\b|simulation interrupted|no simulations run|fatal|timestep too small"
                   r"|singular matrix|aborted", re.IGNORECASE)
MARK = "@@ point"
# lines that repeat the deck's title line
TITLE = ("Circuit:", "Reset re-loads circuit")


# Cell

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    clock: str | None = None
    dual_edge: bool = False
    data: str | None = None
    hold: dict[str, dict[str, int]] = field(default_factory=dict)

    @property
    def flop(self) -> bool:
        return self.clock is not None


def _functions(text: object, where: str) -> dict[str, str]:
    if not isinstance(text, str):
        raise CharError(f"{where}: no function")
    found = {}
    for part in text.split(";"):
        name, equals, expression = part.partition("=")
        if not equals or not name.strip() or not expression.strip():
            raise CharError(f"{where}: cannot read function {part.strip()!r}")
        found[name.strip()] = expression.strip()
    return found


def cell_of(name: str, entry: dict | None, where: str = "cells/library.toml") -> Cell:
    """The pins, function and clocking of a cell list entry, for the kinds of cell the sweep supports."""
    where = f"{where} [{name}]"
    if not isinstance(entry, dict):
        raise CharError(f"{where}: no entry")
    inputs, outputs = entry.get("inputs"), entry.get("outputs")
    if not (isinstance(inputs, list) and inputs and isinstance(outputs, list) and outputs):
        raise CharError(f"{where}: the sweep needs inputs and outputs")
    functions = _functions(entry.get("function"), where)
    missing = [pin for pin in outputs if pin not in functions]
    if missing:
        raise CharError(f"{where}: the function gives no {', '.join(missing)}")

    clock = entry.get("clocked_on")
    if clock is None:
        if len(inputs) != 1:
            raise CharError(f"{where}: the sweep handles combinational cells of one input only")
        return Cell(name, tuple(inputs), tuple(outputs), functions)

    if clock not in inputs:
        raise CharError(f"{where}: clocked_on {clock!r} is not an input pin")
    data = [pin for pin in inputs if pin != clock]
    if len(data) != 1 or entry.get("next_state") != data[0]:
        raise CharError(f"{where}: the sweep handles flops with one data pin as next_state only")
    also = entry.get("clocked_on_also")
    if also is not None and "".join(str(also).split()) != f"!{clock}":
        raise CharError(f"{where}: clocked_on_also {also!r} is not the other edge of {clock}")

    hold = {}
    if "hold" in entry:
        table = entry["hold"]
        if not isinstance(table, dict) or set(table) != {"high", "low"}:
            raise CharError(f"{where}: hold must give the nodes of both clock levels, high and low")
        for level, nodes in table.items():
            if not isinstance(nodes, dict) or not nodes:
                raise CharError(f"{where}: hold.{level} lists no nodes")
            for node, value in nodes.items():
                if value not in (0, 1) or not re.fullmatch(r"[A-Za-z_]\w*", node):
                    raise CharError(f"{where}: hold.{level} {node} = {value!r} is not a node at 0 or 1")
            hold[level] = dict(nodes)
    return Cell(name, tuple(inputs), tuple(outputs), functions, clock, also is not None, data[0], hold)


TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|(\S))")


def evaluate(expression: str, values: dict[str, int]) -> int:
    """A Liberty function of 0/1 values: ! and ' invert, & * or a space and, ^ xor, | + or."""
    tokens = []
    for name, symbol in TOKEN.findall(expression):
        tokens.append(name or symbol)
    position = 0

    def peek() -> str | None:
        return tokens[position] if position < len(tokens) else None

    def take() -> str:
        nonlocal position
        if position >= len(tokens):
            raise CharError(f"function {expression!r} ends early")
        position += 1
        return tokens[position - 1]

    def atom() -> int:
        token = take()
        if token == "!":
            return 1 - atom()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharError(f"function {expression!r}: unbalanced brackets")
        elif token in ("0", "1"):
            value = int(token)
        elif token in values:
            value = values[token]
        else:
            raise CharError(f"function {expression!r}: no value for {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both() -> int:
        value = atom()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            value &= atom()
        return value

    def exclusive() -> int:
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either() -> int:
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    value = either()
    if peek() is not None:
        raise CharError(f"function {expression!r}: cannot read {peek()!r}")
    return value


# Sequences

@dataclass(frozen=True)
class Step:
    """Input levels for a time of windows plus quiets, what to judge at the end or throughout."""

    inputs: dict[str, int]
    expect: dict[str, int] = field(default_factory=dict)
    windows: int = 1
    quiets: int = 0
    held: tuple[str, int] | None = None
    label: str = ""


def _label(inputs: dict[str, int]) -> str:
    return " ".join(f"{pin}={level}" for pin, level in inputs.items())


def vmin_steps(cell: Cell) -> list[Step]:
    if not cell.flop:
        pin = cell.inputs[0]
        steps = []
        for level in (0, 1, 0):
            inputs = {pin: level}
            expect = {out: evaluate(cell.functions[out], inputs) for out in cell.outputs}
            steps.append(Step(inputs, expect, label=_label(inputs)))
        return steps

    pattern = DUAL_EDGE if cell.dual_edge else SINGLE_EDGE
    steps, state, before = [], None, None
    for word in pattern.split():
        inputs = {cell.clock: int(word[0]), cell.data: int(word[1])}
        if before is not None:
            rising = before[cell.clock] == 0 and inputs[cell.clock] == 1
            falling = before[cell.clock] == 1 and inputs[cell.clock] == 0
            if rising or (falling and cell.dual_edge):
                state = before[cell.data]
        expect = {}
        if state is not None:
            expect = {out: evaluate(cell.functions[out], {**inputs, "IQ": state}) for out in cell.outputs}
        steps.append(Step(inputs, expect, label=_label(inputs)))
        before = inputs
    return steps


def hold_steps(cell: Cell) -> list[Step]:
    """Capture each value, then hold it at each clock level for QUIET against the opposite D."""
    if not (cell.flop and cell.hold):
        raise CharError(f"{cell.name}: the hold sweep needs a flop with a [{cell.name}.hold] entry")
    clock, data = cell.clock, cell.data
    steps = [Step({clock: 0, data: 1}, label="setup")]
    order = [("high", 1), ("low", 1), ("high", 0), ("low", 0)]
    for k, (level, value) in enumerate(order):
        ck = 1 if level == "high" else 0
        if cell.dual_edge:
            # D is back at the next value a window before each edge, because both edges capture
            steps.append(Step({clock: ck, data: value}, label=f"{level} {value}, hold time"))
            steps.append(Step({clock: ck, data: 1 - value}, windows=0, quiets=1, held=(level, value),
                              label=f"{level} {value} against D={1 - value}"))
            if k + 1 < len(order):
                following = order[k + 1][1]
                steps.append(Step({clock: ck, data: following}, held=(level, value),
                                  label=f"{level} {value}, setup D={following}"))
        elif level == "high":
            steps.append(Step({clock: 1, data: value}, label=f"high {value}, hold time"))
            steps.append(Step({clock: 1, data: 1 - value}, windows=0, quiets=1, held=(level, value),
                              label=f"high {value} against D={1 - value}"))
        else:
            steps.append(Step({clock: 0, data: 1 - value}, label=f"low {value}, hold time"))
            steps.append(Step({clock: 0, data: 1 - value}, windows=0, quiets=1, held=(level, value),
                              label=f"low {value} against the master at {1 - value}"))
    return steps


def starts(steps: list[Step]) -> list[tuple[int, int]]:
    """Start of each step, and the end of the last, in (windows, quiets)."""
    found, windows, quiets = [(0, 0)], 0, 0
    for step in steps:
        windows += step.windows
        quiets += step.quiets
        found.append((windows, quiets))
    return found


def window(supply: float) -> float:
    """Length of one step at a supply, WINDOW_FO4 ss FO4 delays (some 30 flop delays) rounded up to 1, 2 or 5."""
    (v0, d0), (v1, d1), (v2, d2) = FO4_SS
    (top, slow), (bottom, slower) = ((v0, d0), (v1, d1)) if supply >= v1 else ((v1, d1), (v2, d2))
    fo4 = slow * (slower / slow) ** ((top - supply) / (top - bottom))
    wanted = WINDOW_FO4 * fo4
    decade = 10 ** math.floor(math.log10(wanted))
    mantissa = next(m for m in (1, 2, 5, 10) if m * decade >= wanted * (1 - 1e-9))
    return float(f"{mantissa * decade:.3g}")


def max_step(kind: str, supply: float) -> float:
    if kind == "hold":
        return max(window(supply), QUIET) / HOLD_POINTS
    return window(supply) / POINTS_PER_STEP


# Deck

def ports(netlist: Path, cell: str) -> list[str]:
    try:
        lines = netlist.read_text().splitlines()
    except OSError as error:
        raise CharError(f"{netlist}: cannot read: {error.strerror}; `signoff extract` writes it") from None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word for word in words[2:] if "=" not in word]
    raise CharError(f"{netlist}: no .subckt {cell}")


def _net(pin: str) -> str:
    return RAILS.get(pin, pin.lower())


def _time(start: tuple[int, int]) -> str:
    windows, quiets = start
    return f"{{{windows}*window+{quiets}*quiet}}"


def _pwl(pin: str, steps: list[Step]) -> str:
    levels = ["0", "{supply}"]
    points = [("0", levels[steps[0].inputs[pin]])]
    for step, before, start in zip(steps[1:], steps, starts(steps)[1:]):
        old, new = before.inputs[pin], step.inputs[pin]
        if new != old:
            points.append((_time(start), levels[old]))
            points.append((_time(start)[:-1] + "+ramp}", levels[new]))
    return "PWL(" + " ".join(f"{time} {level}" for time, level in points) + ")"


def probes(cell: Cell, kind: str) -> list[str]:
    """The waves written at each point: inputs, outputs, and for hold the storage nodes."""
    names = list(cell.inputs) + list(cell.outputs)
    if kind == "hold":
        names += [node for level in ("high", "low") for node in cell.hold[level]]
    return names


def vector(cell: Cell, name: str) -> str:
    if name in cell.inputs or name in cell.outputs:
        return f"v({_net(name)})"
    return f"v(xdut.{name.lower()})"


def point_file(supply: float) -> str:
    return f"{round(supply * 1000):03d}mV.txt"


def stop_time(steps: list[Step], supply: float) -> float:
    windows, quiets = starts(steps)[-1]
    return windows * window(supply) + quiets * QUIET


def deck(cell: Cell, kind: str, steps: list[Step], corner: Corner, options: str, models: Path, netlist: Path,
         supplies: tuple[float, ...] = SUPPLIES) -> str:
    order = ports(netlist, cell.name)
    pins = set(cell.inputs) | set(cell.outputs)
    strange = [port for port in order if port not in RAILS and port not in pins]
    absent = [pin for pin in pins if pin not in order]
    if strange or absent:
        raise CharError(f"{netlist}: .subckt {cell.name} ports {' '.join(order)} do not match the cell list "
                        f"pins {' '.join(sorted(pins))}")

    lines = [
        f"* {cell.name} {kind} sweep at {corner.name}",
        f".option {options}",
        ".option scale=1e-6",
        f'.lib "{models}" {corner.process}',
        f".temp {corner.temp:g}",
        f'.include "{netlist.resolve()}"',
        f".param supply={supplies[0]:g} window={window(supplies[0]):g} "
        f"ramp={window(supplies[0]) * RAMP_SHARE:g} quiet={QUIET:g}",
        "Vsupply vdd 0 {supply}",
    ]
    for pin in cell.inputs:
        lines.append(f"V{pin.lower()} {_net(pin)} 0 {_pwl(pin, steps)}")
    lines.append(f"Xdut {' '.join(_net(port) for port in order)} {cell.name}")
    for pin in cell.outputs:
        lines.append(f"Cload{pin.lower()} {_net(pin)} 0 {LOAD:g}")

    # Each point writes its own file, and destroy leaves no plot behind that a failed tran could
    # hand to the next wrdata.
    vectors = " ".join(vector(cell, name) for name in probes(cell, kind))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for supply in supplies:
        step = max_step(kind, supply)
        lines += [
            f"echo {MARK} {supply:.2f}",
            f"alterparam supply={supply:g}",
            f"alterparam window={window(supply):g}",
            f"alterparam ramp={window(supply) * RAMP_SHARE:g}",
            "reset",
            f"tran {step:g} {stop_time(steps, supply):g} 0 {step:g}",
            f"wrdata {point_file(supply)} {vectors}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Running

def simulate(run: Path, text: str) -> tuple[dict[float | None, list[str]], float]:
    """Run the deck in its folder; the error lines under each point's supply, and the CPU seconds."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise CharError("ngspice not found on PATH")
    (run / ".spiceinit").write_text(kit.spiceinit())
    (run / "deck.sp").write_text(text)
    # -o keeps the echoed marks and the error lines in order, in one file.
    with open(run / "console.txt", "w") as console:
        child = subprocess.Popen([binary, "-b", "-o", "deck.log", "deck.sp"], cwd=run, stdin=subprocess.DEVNULL,
                                 stdout=console, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime

    log = (run / "deck.log").read_text(errors="replace") if (run / "deck.log").is_file() else ""
    console_text = (run / "console.txt").read_text(errors="replace")
    errors: dict[float | None, list[str]] = {}
    supply = None
    for line in log.splitlines():
        if line.startswith(MARK):
            supply = float(line[len(MARK):])
        elif ERROR.search(line) and not line.startswith(TITLE):
            errors.setdefault(supply, []).append(line.strip())
    for line in console_text.splitlines():
        if ERROR.search(line):
            errors.setdefault(None, []).append(line.strip())
    if child.returncode != 0:
        tail = " | ".join((log or console_text).strip().splitlines()[-3:])
        errors.setdefault(None, []).append(f"ngspice exited {child.returncode}: {tail}")
    return errors, seconds


def read_waves(path: Path, names: list[str], columns: list[str], stop: float) -> tuple[np.ndarray, dict]:
    """Time and each named wave of one wrdata file, refusing anything short of the whole run."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"{path}: missing, ngspice wrote no data for this point") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"{path}: cannot read: {error}") from None
    expected = ["time"] + columns
    if not lines or lines[0].split() != expected:
        raise CharError(f"{path}: header {lines[0].split() if lines else 'missing'}, expected {expected}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise CharError(f"{path}: unreadable data: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(expected):
        raise CharError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {len(expected)}")
    if not np.all(np.isfinite(data)):
        raise CharError(f"{path}: a value is not a finite number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise CharError(f"{path}: time goes backwards")
    if time[0] != 0 or not math.isclose(time[-1], stop, rel_tol=1e-6):
        raise CharError(f"{path}: runs from {time[0]:g} s to {time[-1]:g} s, expected 0 to {stop:g} s")
    return time, {name: data[:, k + 1] for k, name in enumerate(names)}


# Judging

@dataclass
class Verdict:
    verdict: str
    reason: str
    detail: dict = field(default_factory=dict)


def _span(time: np.ndarray, wave: np.ndarray, start: float, end: float) -> np.ndarray:
    inside = wave[(time > start) & (time < end)]
    return np.concatenate(([np.interp(start, time, wave)], inside, [np.interp(end, time, wave)]))


def judge_vmin(time: np.ndarray, waves: dict[str, np.ndarray], supply: float,
               spans: list[tuple[float, float, Step]]) -> Verdict:
    """Every output on its side of 10%/90% of the supply at the end of every step."""
    wrong, undecided, settle = [], [], 0.0
    for number, (start, end, step) in enumerate(spans):
        for pin, value in step.expect.items():
            wave = waves[pin]
            level = float(np.interp(end, time, wave))
            right = level > HIGH * supply if value else level < LOW * supply
            what = f"step {number} ({step.label}): {pin} ends at {level / supply:.3f} of the supply, wants {value}"
            if right:
                inside = (time >= start) & (time <= end)
                outside = ~(wave[inside] > HIGH * supply if value else wave[inside] < LOW * supply)
                last = float(time[inside][outside].max()) if outside.any() else start
                settle = max(settle, (last - start) / (end - start))
                continue
            tail = _span(time, wave, end - TAIL * (end - start), end)
            if tail.max() - tail.min() > MOVING * supply:
                undecided.append(f"{what}, still moving")
            else:
                wrong.append(what)
    detail = {"settle": round(settle, 4)}
    if wrong:
        reason = "; ".join(wrong[:2]) + (f" and {len(wrong) - 2} more" if len(wrong) > 2 else "")
        if undecided:
            reason += f"; also undecided: {undecided[0]}"
        return Verdict("fail", reason, detail)
    if undecided:
        return Verdict("undecided", "; ".join(undecided), detail)
    return Verdict("pass", "every step right", detail)


def judge_hold(time: np.ndarray, waves: dict[str, np.ndarray], supply: float,
               spans: list[tuple[float, float, Step]], hold: dict[str, dict[str, int]],
               outputs: dict[str, str]) -> Verdict:
    """Every storage node of the opaque latch, and every output, within RAIL_BAND of its rail throughout."""
    failures, worst = [], {"excursion": -1.0}
    for start, end, step in spans:
        if step.held is None:
            continue
        level, value = step.held
        rails = {node: held if value else 1 - held for node, held in hold[level].items()}
        rails.update({pin: evaluate(function, {"IQ": value}) for pin, function in outputs.items()})
        for node, rail in rails.items():
            span = _span(time, waves[node], start, end)
            distance = np.abs(span - rail * supply) / supply
            at = int(np.argmax(distance))
            excursion = float(distance[at])
            if excursion > worst["excursion"]:
                worst = {"node": node, "step": step.label, "excursion": round(excursion, 4)}
            if excursion > RAIL_BAND:
                failures.append(f"{step.label}: {node} reaches {span[at] / supply:.3f} of the supply, "
                                f"wants {rail}")
    detail = {"worst": worst}
    if failures:
        reason = "; ".join(failures[:2]) + (f" and {len(failures) - 2} more" if len(failures) > 2 else "")
        return Verdict("fail", reason, detail)
    return Verdict("pass", "both values held at both clock levels", detail)


def summary(points: list[dict], where: str) -> dict:
    """The figure of a sweep with no undecided point; an undecided one stops it, naming supply and step."""
    undecided = [f"{point['supply']:.2f} V {point['reason']}" for point in points if point["verdict"] == "undecided"]
    if undecided:
        more = f" and {len(undecided) - 3} more" if len(undecided) > 3 else ""
        raise CharError(f"{where}: undecided with fixed windows at " + "; ".join(undecided[:3]) + more)
    return figure(points)


def figure(points: list[dict]) -> dict:
    """The lowest supply of the unbroken run of passes from the top, and any passes below its end."""
    points = sorted(points, key=lambda point: -point["supply"])
    first = next((k for k, point in enumerate(points) if point["verdict"] != "pass"), None)
    if first is None:
        lowest = points[-1]["supply"]
        return {"figure": lowest, "at_most": True, "first_fail": None, "passing_below": [],
                "text": f"at most {lowest:.2f} V"}
    below = [point["supply"] for point in points[first + 1:] if point["verdict"] == "pass"]
    failing = points[first]["supply"]
    if first == 0:
        text = f"none, {failing:.2f} V fails"
        value = None
    else:
        value = points[first - 1]["supply"]
        text = f"{value:.2f} V"
    if below:
        text += f" (passes again at {', '.join(f'{supply:.2f}' for supply in below)} V)"
    return {"figure": value, "at_most": False, "first_fail": failing, "passing_below": below, "text": text}


# Sweep

def _resolve(path: Path, root: Path) -> Path:
    return path if path.is_absolute() else root / path


def _corner(name: str, corners: tuple[Corner, ...]) -> Corner:
    for corner in corners:
        if name in (corner.name, corner.process):
            return corner
    raise CharError(f"no corner {name!r}; the corners are {', '.join(corner.name for corner in corners)}")


def sweep(cell: Cell, kind: str, corner: Corner, options: str, netlist: Path, run: Path) -> dict:
    """One ngspice run over every supply; the kind's figure, points and CPU seconds."""
    steps = vmin_steps(cell) if kind == "vmin" else hold_steps(cell)
    try:
        models = kit.library()
    except kit.KitError as error:
        raise CharError(str(error)) from None
    text = deck(cell, kind, steps, corner, options, models, netlist)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    errors, seconds = simulate(run, text)

    trouble = [f"{'before the first point' if supply is None else f'at {supply:.2f} V'}: {' | '.join(lines[:3])}"
               for supply, lines in errors.items()]
    if trouble:
        raise CharError(f"{cell.name} {corner.name} {kind}: ngspice reported errors ({run / 'deck.log'}): "
                        + "; ".join(trouble[:3]))

    names = probes(cell, kind)
    columns = [vector(cell, name) for name in names]
    points = []
    for supply in SUPPLIES:
        size = window(supply)
        times = [windows * size + quiets * QUIET for windows, quiets in starts(steps)]
        spans = list(zip(times, times[1:], steps))
        time, waves = read_waves(run / point_file(supply), names, columns, times[-1])
        if kind == "vmin":
            verdict = judge_vmin(time, waves, supply, spans)
        else:
            verdict = judge_hold(time, waves, supply, spans, cell.hold,
                                 {pin: cell.functions[pin] for pin in cell.outputs})
        points.append({"supply": supply, "window": size, "verdict": verdict.verdict, "reason": verdict.reason,
                       **verdict.detail})
    return {**summary(points, f"{cell.name} {corner.name} {kind}"), "cpu_s": round(seconds, 2), "points": points}


def run(cell: str, corner_name: str, kinds: list[str] | tuple[str, ...] = KINDS,
        extracted: Path = Path("build/extracted"), out: Path = Path("build/vmin/sweep"), root: Path = Path("."),
        config: Path = CONFIG, cells: Path = CELLS) -> dict:
    """Sweep one cell at one corner for each kind ("vmin", "hold") and write out/CELL/CORNER.json.

    Returns the file's content: cell, corner, and per kind its figure, CPU seconds and points.
    """
    kinds = [kinds] if isinstance(kinds, str) else list(dict.fromkeys(kinds))
    unknown = [kind for kind in kinds if kind not in KINDS]
    if not kinds or unknown:
        raise CharError(f"kinds {', '.join(unknown) or 'none'}: choose from {', '.join(KINDS)}")
    corners, options = corners_and_options(_resolve(config, root), root)
    corner = _corner(corner_name, corners)
    try:
        entry = library.entries(_resolve(cells, root)).get(cell)
    except library.LibraryError as error:
        raise CharError(str(error)) from None
    described = cell_of(cell, entry, str(cells))
    if "hold" in kinds:
        hold_steps(described)
    netlist = _resolve(extracted, root) / f"{cell}.spice"
    folder = _resolve(out, root) / cell
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{corner.name}.json"

    found = {}
    try:
        for kind in kinds:
            found[kind] = sweep(described, kind, corner, options, netlist, folder / f"{corner.name}-{kind}")
            print(f"{cell} {corner.name} {kind}: {found[kind]['text']}, ngspice {found[kind]['cpu_s']:.1f} CPU s",
                  flush=True)
    finally:
        # a kind that failed takes its old figure out of the file
        _merge(result, cell, corner, found, kinds)
    return json.loads(result.read_text())


def _merge(result: Path, cell: str, corner: Corner, found: dict, kinds: list[str]) -> None:
    descriptor = os.open(result.parent, os.O_RDONLY)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX)
        content = {}
        if result.is_file():
            try:
                content = json.loads(result.read_text())
            except json.JSONDecodeError:
                content = {}
        content.update({"cell": cell, "corner": corner.name, "process": corner.process, "temp": corner.temp,
                        "load_f": LOAD})
        for kind in kinds:
            content.pop(kind, None)
        content.update(found)
        if any(kind in content for kind in KINDS):
            result.write_text(json.dumps(content, indent=1) + "\n")
        elif result.exists():
            result.unlink()
    finally:
        os.close(descriptor)
