"""Setup, hold and least CK pulse widths of a flop, bisected inside one ngspice session."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import program, session
from .config import CharError, Corner, Grid

PUSH_OUT = 1.1
STEPS = 8
# a segment's unit of time is twice the two ramps and the grid's settle time, and a bracket
# reaches half the two ramps and a quarter of the settle time either side of the edge, which keeps
# every data move clear of the others and of the neighbouring clock edges
BRACKET_SHARE = 0.25
# a pulse must reach this share of the swing
PULSE_SWING = 0.9
# no average is read here, so a quiet stretch may take long steps
QUIET_STEPS = 10
_VALUE = re.compile(r"^\s*(c\d+_\w+)\s*=\s*(\S+)", re.M)


@dataclass(frozen=True)
class Search:
    kind: str          # setup, hold, high or low
    pin: str           # the data pin, or the clock for a width
    edge: str          # the clock edge tested: rise or fall (widths: the first edge of the pulse)
    data: str          # the data move constrained: rise or fall (widths: the value stored, rise for 1)
    output: str
    sense: str         # the output's move when the search passes
    segment: int

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.pin}_{self.edge}_{self.data}".lower()


@dataclass(frozen=True)
class Point:
    data_slew_ns: float
    clock_slew_ns: float
    load_pf: float

    @property
    def data_ramp(self) -> float:
        return self.data_slew_ns / session.SLEW_SHARE

    @property
    def clock_ramp(self) -> float:
        return self.clock_slew_ns / session.SLEW_SHARE


def outputs_of(logic: program.Logic) -> dict[str, str]:
    """The output that shows each data pin's stored value."""
    found = {}
    for state, data in logic.next_state.items():
        data = data.strip()
        outputs = [out for out, text in logic.function_text.items() if text.strip() == state]
        if data not in logic.data or len(outputs) != 1:
            raise CharError(f"{logic.name}: constraints are measured where a data pin is stored as it is "
                            f"and an output shows that state, not {state} = {data}")
        found[data] = outputs[0]
    return found


def searches(logic: program.Logic, kind: str) -> list[Search]:
    """Setup and hold (kind constraints) or the pulse widths (kind widths) of a flop."""
    if logic.clock is None:
        raise CharError(f"{logic.name} has no clock")
    shown = outputs_of(logic)
    edges = ["rise"] + (["fall"] if logic.clock_also else [])
    found = []
    if kind == "constraints":
        for segment, (edge, test, data) in enumerate(itertools.product(edges, ("setup", "hold"), ("rise", "fall"))):
            for pin, out in shown.items():
                new = data == "rise"
                # setup moves the output to the new value; hold keeps the old one, which the output takes
                sense = data if test == "setup" else ("fall" if new else "rise")
                found.append(Search(test, pin, edge, data, out, sense, segment))
        return found
    # a width stores each value, since storing 0 can need a longer pulse than storing 1
    pin, out = next(iter(shown.items()))
    for segment, (level, data) in enumerate(itertools.product(("high", "low"), ("rise", "fall"))):
        found.append(Search(level, logic.clock, "rise" if level == "high" else "fall", data, out, data, segment))
    return found


# timing of a segment, in seconds

def unit(point: Point, grid: Grid, kind: str) -> float:
    if kind == "constraints":
        return (2 * (point.clock_ramp + point.data_ramp) + grid.settle_ns) * 1e-9
    return (2 * point.clock_ramp + grid.settle_ns) * 1e-9


def bracket(point: Point, grid: Grid, kind: str) -> tuple[float, float]:
    """The failing and the passing end of every search at a point, in seconds."""
    if kind == "constraints":
        reach = ((point.clock_ramp + point.data_ramp) / 2 + BRACKET_SHARE * grid.settle_ns) * 1e-9
        return -reach, reach
    return 0.0, (point.clock_ramp + grid.settle_ns / 3) * 1e-9


def _capture(search: Search, logic: program.Logic) -> tuple[float, float]:
    """The capturing edge of a search, as (periods from the segment start, share of the width)."""
    if search.kind in ("setup", "hold"):
        return (3.0 if search.edge == "rise" else 2.0), 0.0
    if search.kind == "high" or logic.clock_also:
        return 3.0, 0.0
    # a low pulse on a rising-edge flop stores at its end
    return 3.0, 1.0


def netlist_lines(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic,
                  found: list[Search], kind: str) -> list[str]:
    cell_ports = session.ports(netlist, cell)
    vdd = corner.vdd
    segments = max(s.segment for s in found) + 1
    lines = [
        f"* {kind} of {cell}, corner {corner.name}",
        ".option scale=1e-6",
        f".option {options}",
        f'.lib "{kit.library()}" {corner.process}',
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        ".param P=1e-6 rck=1e-9 rd=1e-9 cload=1e-15 " + " ".join(f"x{k}=0" for k in range(len(found))),
        f"Vdd vdd 0 {vdd:g}",
        f"Xdut {' '.join(session.SUPPLIES.get(p, p) for p in cell_ports)} {cell}",
    ]
    by_segment = {}
    for index, search in enumerate(found):
        by_segment.setdefault(search.segment, []).append((index, search))

    # the clock: four edges a segment; a width's pulse is a PWL through its 50% points, cut to a
    # triangle when it is shorter than its edges
    clock = ["0 0"]
    for segment in range(segments):
        base = f"{segment * 4}*P"
        index, first = by_segment[segment][0]
        if kind == "constraints":
            moves = [(1, 1), (2, 0), (3, 1), (4, 0)]
        elif first.kind == "high":
            moves = [(1, 1), (2, 0)]
        else:
            moves = [(1, 1)]
        for at, level in moves:
            clock += [f"{{{base}+{at}*P-rck/2}} {(1 - level) * vdd:g}", f"{{{base}+{at}*P+rck/2}} {level * vdd:g}"]
        if kind == "widths":
            x = f"x{index}"
            half = f"min(rck,{x})/2"
            reach = f"min(1,0.5+{x}/(2*rck))"
            top = f"{vdd:g}*{reach}" if first.kind == "high" else f"{vdd:g}*(1-{reach})"
            rest = 0 if first.kind == "high" else vdd
            clock += [f"{{{base}+3*P-rck/2}} {rest:g}", f"{{{base}+3*P+{half}}} {{{top}}}",
                      f"{{{base}+3*P+{x}-{half}+1e-4*rck}} {{{top}}}", f"{{{base}+3*P+{x}+rck/2}} {rest:g}"]
            if first.kind == "low":
                clock += [f"{{{base}+4*P-rck/2}} {vdd:g}", f"{{{base}+4*P+rck/2}} 0"]
    lines.append(f"V{logic.clock} {logic.clock} 0 PWL({' '.join(clock)})")

    # the data
    for pin in logic.data:
        points = []
        for segment in range(segments):
            base = f"{segment * 4}*P"
            # a width's segment moves every data pin alike
            mine = [(i, s) for i, s in by_segment[segment] if s.pin == pin or kind == "widths"]
            moves = _data_moves(mine, kind, logic, base)
            if not points:
                points.append(("0", moves[0][1]))
            else:
                points.append((f"{base}+0.5*P-rd/2", points[-1][1]))
                points.append((f"{base}+0.5*P+rd/2", moves[0][1]))
            for at, level in moves[1:]:
                points.append((f"{at}-rd/2", 1 - level))
                points.append((f"{at}+rd/2", level))
        lines.append(f"V{pin} {pin} 0 PWL({_pwl(points, vdd)})")
    lines += [f"Cload_{out} {out} 0 {{cload}}" for out in logic.outputs]
    return lines


def _data_moves(mine, kind: str, logic: program.Logic, base: str) -> list[tuple[str, int]]:
    """A data pin's value for its segment's prep edges, then its moves as (time, level)."""
    if not mine:
        return [("", 0)]
    index, search = mine[0]
    new = 1 if search.data == "rise" else 0
    if kind == "widths":
        # the opposite value is stored first, the new one after the first capture
        at = "2.5*P" if search.kind == "high" else "2*P"
        return [("", 1 - new), (f"{base}+{at}", new)]
    edge = 3 if search.edge == "rise" else 2
    if search.kind == "setup":
        return [("", 1 - new), (f"{base}+{edge}*P-x{index}", new)]
    # hold: the late value is stored first, the old one is set half a period ahead of the edge
    return [("", new), (f"{base}+{edge - 0.5}*P", 1 - new), (f"{base}+{edge}*P+x{index}", new)]


def _pwl(points: list[tuple[str, int]], vdd: float) -> str:
    return " ".join(f"{{{at}}} {level * vdd:g}" if at != "0" else f"0 {level * vdd:g}" for at, level in points)


# the session

def _times(search: Search, index: int, logic: program.Logic, point: Point, grid: Grid, kind: str):
    """Seconds: the capturing edge without the width's share, that share, the end check, and the
    window that holds the width's pulse."""
    period = unit(point, grid, kind)
    base = search.segment * 4 * period
    periods, share = _capture(search, logic)
    edge = base + periods * period
    next_edge = edge + period if kind == "constraints" else base + 4 * period
    end = next_edge - point.clock_ramp * 1e-9
    window = (base + 2.5 * period, end) if search.kind == "high" else (base + 2 * period, end)
    return edge, share, end, window


def _judge(search: Search, index: int, logic: program.Logic, point: Point, grid: Grid, kind: str, vdd: float,
           value: str) -> list[str]:
    """Control lines that leave 1 or 0 in pass{index} for the search at the value given."""
    edge, share, end, window = _times(search, index, logic, point, grid, kind)
    half, high, low = vdd / 2, PULSE_SWING * vdd, (1 - PULSE_SWING) * vdd
    lines = [f"let tq{index} = {edge:.12g} + {share:g} * {value} + lim{index}",
             f"meas tran jq{index} find v({search.output}) at=$&tq{index}",
             f"meas tran je{index} find v({search.output}) at={end:.12g}"]
    if search.sense == "rise":
        test = f"(jq{index} gt {half:g}) * (je{index} gt {high:g})"
    else:
        test = f"(jq{index} lt {half:g}) * (je{index} lt {low:g})"
    if kind == "widths":
        extreme = "max" if search.kind == "high" else "min"
        lines.append(f"meas tran jk{index} {extreme} v({logic.clock}) from={window[0]:.12g} to={window[1]:.12g}")
        test += f" * (jk{index} gt {high:g})" if search.kind == "high" else f" * (jk{index} lt {low:g})"
    lines.append(f"let pass{index} = {test}")
    return lines


def _tran(point: Point, grid: Grid, period: float, segments: int) -> str:
    step = min(point.clock_ramp, point.data_ramp) * 1e-9 / session.STEPS_PER_RAMP
    return f"tran {step:.6g} {(segments * 4 + 0.5) * period:.12g} 0 {grid.settle_ns * 1e-9 / QUIET_STEPS:.6g}"


def _settled(found: list[Search], logic: program.Logic, point: Point, grid: Grid, kind: str, vdd: float,
             period: float, settled: float, tran: str, name: str) -> list[str]:
    """A run with every search at the settled value, which gives each its reference delay NAMEk and
    its limit limk."""
    lines = [f"alterparam P={period:.12g}", f"alterparam rck={point.clock_ramp * 1e-9:.12g}",
             f"alterparam rd={point.data_ramp * 1e-9:.12g}", f"alterparam cload={point.load_pf * 1e-12:.12g}"]
    lines += [f"alterparam x{k}={settled:.12g}" for k in range(len(found))] + ["reset", tran]
    for k, search in enumerate(found):
        edge, share, _, _ = _times(search, k, logic, point, grid, kind)
        start = edge + share * settled - point.clock_ramp * 1e-9
        clock_edge = search.edge if share == 0 else ("rise" if search.edge == "fall" else "fall")
        lines += [f"meas tran {name}{k} trig v({logic.clock}) val={vdd / 2:g} {clock_edge}=1 td={start:.12g} "
                  f"targ v({search.output}) val={vdd / 2:g} {search.sense}=1 td={start:.12g}",
                  f"print {name}{k}", f"let lim{k} = {PUSH_OUT:g} * {name}{k}"]
    return lines


def deck(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic, found: list[Search],
         kind: str, points: list[Point], grid: Grid) -> str:
    """Per point: a run with the data settled for the reference delays, both ends of every
    bracket, then halvings while any bracket is wider than its resolution."""
    lines = netlist_lines(cell, netlist, corner, options, logic, found, kind)
    vdd = corner.vdd
    count = len(found)
    segments = max(s.segment for s in found) + 1
    lines += [".control", "set num_threads=1"]
    # vectors that live across transients are made before the first one
    for name in ("lim", "tq", "pass", "lo", "hi", "mid", "okh", "okl"):
        lines += [f"let {name}{k} = 0" for k in range(count)]
    lines.append("let need = 0")

    def run_at(values: list[str], tran: str) -> list[str]:
        return [f"alterparam x{k}={value}" for k, value in enumerate(values)] + ["reset", tran]

    def judge_all(point: Point, value: str, into: str, invert: bool) -> list[str]:
        out = []
        for k, search in enumerate(found):
            out += _judge(search, k, logic, point, grid, kind, vdd, value.format(k=k))
            out.append(f"let {into}{k} = {'1 - ' if invert else ''}pass{k}")
        return out

    for p, point in enumerate(points):
        period = unit(point, grid, kind)
        low, high = bracket(point, grid, kind)
        resolution = (high - low) / 2 ** STEPS
        tran = _tran(point, grid, period, segments)
        # the settled delays: data half a period from the edge, or the widest pulse
        settled = period / 2 if kind == "constraints" else high
        lines += _settled(found, logic, point, grid, kind, vdd, period, settled, tran, f"c{p}_ref")

        # the bracket, checked at both ends
        lines += [f"let lo{k} = {low:.12g}" for k in range(count)]
        lines += [f"let hi{k} = {high:.12g}" for k in range(count)]
        lines += (run_at([f"$&hi{k}" for k in range(count)], tran) + judge_all(point, "hi{k}", "okh", False)
                  + run_at([f"$&lo{k}" for k in range(count)], tran) + judge_all(point, "lo{k}", "okl", True))
        for k in range(count):
            lines += [f"let c{p}_high{k} = okh{k}", f"print c{p}_high{k}",
                      f"let c{p}_low{k} = 1 - okl{k}", f"print c{p}_low{k}"]

        # halvings, while any bracket is wider than the resolution
        for _ in range(STEPS):
            lines.append("let need = " + " + ".join(f"(hi{k} - lo{k} gt {1.01 * resolution:.12g})"
                                                    for k in range(count)))
            lines.append("if need gt 0")
            lines += [f"let mid{k} = (lo{k} + hi{k}) / 2" for k in range(count)]
            lines += run_at([f"$&mid{k}" for k in range(count)], tran)
            for k, search in enumerate(found):
                lines += _judge(search, k, logic, point, grid, kind, vdd, f"mid{k}")
                lines += [f"let hi{k} = pass{k} * mid{k} + (1 - pass{k}) * hi{k}",
                          f"let lo{k} = pass{k} * lo{k} + (1 - pass{k}) * mid{k}"]
            lines.append("end")
        for k in range(count):
            lines += [f"let c{p}_found{k} = hi{k}", f"print c{p}_found{k}", f"let c{p}_fail{k} = lo{k}",
                      f"print c{p}_fail{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Result:
    """One search at one point, in ns: the least passing value, the greatest failing one, and
    the settled delay that the push-out is taken from."""

    value_ns: float
    failing_ns: float
    reference_ns: float


def read(text: str, returncode: int, found: list[Search], points: list[Point], label: str) -> list[list[Result]]:
    if returncode != 0:
        raise CharError(f"{label}: ngspice exited {returncode}: {session._trouble(text)}")
    trouble = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if trouble:
        raise CharError(f"{label}: ngspice reported: {' | '.join(trouble[:3])}")
    values = {}
    for match in _VALUE.finditer(text):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise CharError(f"{label}: ngspice printed {match.group(0).strip()!r}, which is not a number") from None
    results = []
    for p, point in enumerate(points):
        where = f"{label} at data slew {point.data_slew_ns:g} ns, clock slew {point.clock_slew_ns:g} ns"
        row = []
        for k, search in enumerate(found):
            def get(name):
                key = f"c{p}_{name}{k}"
                if key not in values:
                    raise CharError(f"{where}: {search.name}: no {name} from ngspice, so the run stopped short")
                return values[key]
            if get("high") != 1:
                raise CharError(f"{where}: {search.name} fails at the passing end of its bracket; the bracket "
                                f"does not hold")
            if get("low") != 0:
                raise CharError(f"{where}: {search.name} passes at the failing end of its bracket; the bracket "
                                f"does not hold")
            row.append(Result(get("found") * 1e9, get("fail") * 1e9, get("ref") * 1e9))
        results.append(row)
    return results


def run(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic, kind: str,
        points: list[Point], grid: Grid, folder: Path, binary: str) -> tuple[list[Search], list[list[Result]]]:
    found = searches(logic, kind)
    label = f"{cell} {corner.name} {kind}"
    text = deck(cell, netlist, corner, options, logic, found, kind, points, grid)
    folder.mkdir(parents=True, exist_ok=True)
    returncode, output = kit.ngspice(binary, folder, f"{cell}-{corner.name}-{kind}", text)
    return found, read(output, returncode, found, points, label)


# our own check of a dual-edge flop, whose constraints signoff does not simulate

SHORT = 0.3


def bench_values(found: list[Search], tables: list[dict]) -> list[tuple[float, float]]:
    """Each search's measured value at the centre point, and the value 30% short of it (at least
    one bisection step short), in ns."""
    by_type = {(t["timing_type"], t["pin"]): t for t in tables}
    values = []
    for search in found:
        table = by_type.get((f"{search.kind}_{'rising' if search.edge == 'rise' else 'falling'}", search.pin))
        if table is None:
            raise CharError(f"no {search.kind} table of {search.pin} at the {search.edge} edge to check")
        value = table[f"{search.data}_constraint_ns"][1][1]
        step = table[f"{search.data}_resolution_ns"][1][1]
        values.append((value, min(value - SHORT * abs(value), value - step)))
    return values


def bench(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic, point: Point, grid: Grid,
          tables: list[dict], folder: Path, binary: str) -> list[dict]:
    """Every search at its measured value must store the right value in time, and 30% short of it
    must not."""
    found = searches(logic, "constraints")
    values = bench_values(found, tables)
    lines = netlist_lines(cell, netlist, corner, options, logic, found, "constraints")
    vdd = corner.vdd
    count = len(found)
    period = unit(point, grid, "constraints")
    tran = _tran(point, grid, period, max(s.segment for s in found) + 1)
    lines += [".control", "set num_threads=1"] + [f"let {name}{k} = 0" for name in ("lim", "tq", "pass")
                                                   for k in range(count)]
    lines += _settled(found, logic, point, grid, "constraints", vdd, period, period / 2, tran, "b_ref")
    for label, pick in (("at", 0), ("short", 1)):
        lines += [f"alterparam x{k}={values[k][pick] * 1e-9:.12g}" for k in range(count)] + ["reset", tran]
        for k, search in enumerate(found):
            lines += _judge(search, k, logic, point, grid, "constraints", vdd, f"{values[k][pick] * 1e-9:.12g}")
            lines += [f"let b_{label}{k} = pass{k}", f"print b_{label}{k}"]
    lines += [".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    returncode, output = kit.ngspice(binary, folder, f"{cell}-{corner.name}-bench", "\n".join(lines))
    label = f"{cell} {corner.name} dual-edge bench"
    if returncode != 0:
        raise CharError(f"{label}: ngspice exited {returncode}: {session._trouble(output)}")
    printed = {match.group(1): match.group(2) for match in re.finditer(r"^\s*(b_\w+)\s*=\s*(\S+)", output, re.M)}
    cases = []
    for k, search in enumerate(found):
        try:
            captures, disturbed = float(printed[f"b_at{k}"]) == 1, float(printed[f"b_short{k}"]) == 0
        except (KeyError, ValueError):
            raise CharError(f"{label}: no verdict for {search.name}: {session._trouble(output)}") from None
        cases.append({"search": search.name, "value_ns": values[k][0], "short_ns": values[k][1],
                      "captures": captures, "disturbed": disturbed})
    wrong = [c["search"] for c in cases if not (c["captures"] and c["disturbed"])]
    if wrong:
        raise CharError(f"{label}: {', '.join(wrong)} did not capture at the measured value or was not "
                        f"disturbed 30% short of it")
    return cases
