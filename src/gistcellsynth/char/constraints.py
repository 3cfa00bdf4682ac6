"""Setup, hold and least CK pulse widths of a flop, searched on a fixed lattice in one ngspice session."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import kit
from ..netlist import NetlistError, logical_lines
from . import program, session
from .config import CharError, Corner, Grid
from .live import Live

PUSH_OUT = 1.1
# the lattice of every search: 2**STEPS steps across the full bracket
STEPS = 8
# ratios of output delay to the reference that steer a search: between them -ln(ratio - 1) grows
# about linearly with the value, and outside them the delay hardly moves or the output barely
# switches
USEFUL = (1.01, 1.6)
# two runs whose -ln(ratio - 1) lie closer than this give no slope, since the delays scatter
# by about that much
SEEN_APART = 0.1
# a search probes at most this many lattice values at one point
MAX_PROBES = 40
# a segment's unit of time is twice the two ramps and the grid's settle time, and a bracket
# reaches half the two ramps and a quarter of the settle time either side of the edge, which keeps
# every data move clear of the others and of the neighbouring clock edges
BRACKET_SHARE = 0.25
# a pulse must reach this share of the swing
PULSE_SWING = 0.9
# no average is read here, so a quiet stretch may take long steps
QUIET_STEPS = 3
# a restarted run holds each node of the flop at the voltage a full run had at the restart
# instant through the operating point, with this conductance, which is gone after RELEASE
HOLD_SIEMENS = 1e-3
RELEASE = 1e-12
# a restarted run's nodes where its sources first part from the other runs' may differ from its
# full run's by this share of the supply
RESTART_AGREES = 1e-3


@dataclass(frozen=True)
class Search:
    kind: str          # setup, hold, high or low
    pin: str           # the data pin, or the clock for a width
    edge: str          # the clock edge tested: rise or fall (widths: the first edge of the pulse)
    data: str          # the data move constrained: rise or fall (widths: the value stored, rise for 1)
    output: str
    sense: str         # the output's move when the search passes
    segment: int       # searches of one segment share their waveform and run together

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
        # a dual-edge flop stores at the edge before, so its prep needs one edge only
        return (3.0 if search.edge == "rise" and not logic.clock_also else 2.0), 0.0
    if search.kind == "high" or logic.clock_also:
        return 3.0, 0.0
    # a low pulse on a rising-edge flop stores at its end
    return 3.0, 1.0


# the circuit: one segment, its sources' waveforms set before each run

_NODES = {"m": (1, 5), "c": (1, 3), "r": (1, 3), "d": (1, 3)}


def inner_nodes(netlist: Path, cell: str) -> list[str]:
    """The nets of the cell's subcircuit that are not its ports, in the order first met."""
    cell_ports = {port.lower() for port in session.ports(netlist, cell)}
    try:
        logical = [line for _, line in logical_lines(netlist.read_text())]
    except NetlistError as error:
        raise CharError(f"{netlist}:{error.line}: {str(error).split(': ', 1)[1]}") from None
    lines, inside = [], False
    for line in logical:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and not words[0].startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            named = [word for word in words[1:] if "=" not in word]
            nodes = named[:-1]
        elif kind in _NODES:
            first, last = _NODES[kind]
            nodes = words[first:last]
        else:
            raise CharError(f"{netlist}: .subckt {cell} holds {words[0]}, whose nodes this search cannot tell")
        for node in nodes:
            if node.lower() not in cell_ports and node != "0" and node not in found:
                found.append(node)
    return found


def held_nodes(cell: str, netlist: Path, logic: program.Logic) -> list[str]:
    """Every node a restarted run holds: the flop's own nets, by their names in the flattened
    circuit, and its outputs."""
    return [f"xdut.{node}" for node in inner_nodes(netlist, cell)] + list(logic.outputs)


def netlist_lines(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic) -> list[str]:
    """The flop between its sources, whose waveforms each run sets with alter, and a held source at
    each of its nodes, which draws no current unless a run restarts from a state."""
    cell_ports = session.ports(netlist, cell)
    held = held_nodes(cell, netlist, logic)
    lines = [
        f"* constraints and pulse widths of {cell}, corner {corner.name}",
        ".option scale=1e-6",
        f".option {options}",
        f'.lib "{kit.library()}" {corner.process}',
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Xdut {' '.join(session.SUPPLIES.get(p, p) for p in cell_ports)} {cell}",
    ]
    lines += [f"V{pin} {pin} 0 PWL(0 0 1 0)" for pin in [logic.clock] + logic.data]
    lines += [f"Cload_{out} {out} 0 1e-15" for out in logic.outputs]
    lines.append("Vhold hold 0 PWL(0 0 1 0)")
    for k, node in enumerate(held):
        lines += [f"Vheld{k} held{k} 0 0",
                  f"Bheld{k} 0 {node} I = v(hold) * {HOLD_SIEMENS:g} * (v(held{k}) - v({node}))"]
    lines.append(".save " + " ".join(f"v({node})" for node in [logic.clock] + held))
    return lines


def _ramp(moves: list[tuple[float, float]], start: float, ramp: float) -> list[tuple[float, float]]:
    """A PWL through each move's 50% point, from the level start: moves are (time, level)."""
    points = [(0.0, start)]
    level = start
    for at, new in moves:
        points += [(at - ramp / 2, level), (at + ramp / 2, new)]
        level = new
    return points


def waveforms(group: list[Search], values: list[float], logic: program.Logic, point: Point, grid: Grid,
              kind: str, vdd: float) -> dict[str, list[tuple[float, float]]]:
    """Each source's PWL for one run of a segment, in seconds and volts.

    CK makes four edges a period apart, from low, or for a dual-edge flop's rising-edge search from
    high. A width's pulse at 3P runs through its 50% points and is cut to a triangle when it is
    shorter than its edges."""
    period = unit(point, grid, kind)
    rck, rd = point.clock_ramp * 1e-9, point.data_ramp * 1e-9
    found = {}
    first = group[0]
    if kind == "constraints" and logic.clock_also and first.edge == "rise":
        found[logic.clock] = _ramp([(period, 0), (2 * period, vdd), (3 * period, 0)], vdd, rck)
    elif kind == "constraints":
        found[logic.clock] = _ramp([(period, vdd), (2 * period, 0), (3 * period, vdd), (4 * period, 0)], 0, rck)
    else:
        width = values[0]
        rest = 0.0 if first.kind == "high" else vdd
        half = min(rck, width) / 2
        reach = min(1.0, 0.5 + width / (2 * rck))
        top = vdd * reach if first.kind == "high" else vdd * (1 - reach)
        found[logic.clock] = _ramp([(period, vdd), (2 * period, rest)], 0, rck) + [
            (3 * period - rck / 2, rest), (3 * period + half, top), (3 * period + width - half + 1e-4 * rck, top),
            (3 * period + width + rck / 2, rest)]
    for pin in logic.data:
        found[pin] = [(0.0, 0.0)]
    if kind == "widths":
        new = vdd if first.data == "rise" else 0.0
        # the opposite value is stored first, the new one after the first capture, on every pin
        at = (2.5 if first.kind == "high" else 2.0) * period
        for pin in logic.data:
            found[pin] = _ramp([(at, new)], vdd - new, rd)
        return found
    for search, value in zip(group, values):
        new = vdd if search.data == "rise" else 0.0
        edge = _capture(search, logic)[0] * period
        if search.kind == "setup":
            found[search.pin] = _ramp([(edge - value, new)], vdd - new, rd)
        else:
            # hold: the late value is stored first, the old one is set half a period ahead of the edge
            found[search.pin] = _ramp([(edge - period / 2, vdd - new), (edge + value, new)], new, rd)
    return found


def _alter(waves: dict[str, list[tuple[float, float]]]) -> list[str]:
    return [f"alter @v{pin.lower()}[pwl] = [ {' '.join(f'{t:.12g} {v:.6g}' for t, v in points)} ]"
            for pin, points in waves.items()]


def _loads(logic: program.Logic, point: Point) -> list[str]:
    return [f"alter cload_{out.lower()} {point.load_pf * 1e-12:.12g}" for out in logic.outputs]


def times(search: Search, logic: program.Logic, point: Point, grid: Grid, kind: str):
    """Seconds: the capturing edge without the width's share, that share, the end check, the window
    that holds the width's pulse, and the end of the run."""
    period = unit(point, grid, kind)
    periods, share = _capture(search, logic)
    edge = periods * period
    next_edge = edge + period if kind == "constraints" else 4 * period
    end = next_edge - point.clock_ramp * 1e-9
    window = (2.5 * period, end) if search.kind == "high" else (2 * period, end)
    # the run stops before the next edge starts, clear of its breakpoint, where ngspice can stall
    return edge, share, end, window, end + point.clock_ramp * 1e-9 / 4


def tran(point: Point, grid: Grid, stop: float) -> str:
    step = min(point.clock_ramp, point.data_ramp) * 1e-9 / session.STEPS_PER_RAMP
    return f"tran {step:.6g} {stop:.12g} 0 {grid.settle_ns * 1e-9 / QUIET_STEPS:.6g}"


def _stop(group: list[Search], logic: program.Logic, point: Point, grid: Grid, kind: str) -> float:
    return max(times(search, logic, point, grid, kind)[4] for search in group)


def _reference(live: Live, group: list[Search], logic: program.Logic, point: Point, grid: Grid, kind: str,
               vdd: float) -> list[float]:
    """CK to output of each search with the data settled (half a period from the edge) or at the
    widest pulse, in seconds."""
    settled = unit(point, grid, kind) / 2 if kind == "constraints" else bracket(point, grid, kind)[1]
    live.send(_loads(logic, point) + _alter(waveforms(group, [settled] * len(group), logic, point, grid, kind, vdd)))
    live.tran(tran(point, grid, _stop(group, logic, point, grid, kind)))
    commands, names = [], []
    for k, search in enumerate(group):
        edge, share, _, _, _ = times(search, logic, point, grid, kind)
        start = edge + share * settled - point.clock_ramp * 1e-9
        clock_edge = search.edge if share == 0 else ("rise" if search.edge == "fall" else "fall")
        commands.append(f"meas tran cq{k} trig v({logic.clock}) val={vdd / 2:g} {clock_edge}=1 td={start:.12g} "
                        f"targ v({search.output}) val={vdd / 2:g} {search.sense}=1 td={start:.12g}")
        names.append(f"cq{k}")
    found = live.values(commands, names)
    return [found[name] for name in names]


@dataclass
class Probe:
    passed: bool
    ratio: float | None     # output delay over the reference, where the output crossed half the swing


# restarts: a run whose sources match a full run's up to an instant starts from that run's node
# voltages there, and skips the clock edges that stored the old value

@dataclass
class Restart:
    """The voltage of each held node of a full run at its instant origin and at the later instant
    check (seconds), and that run's waveforms."""

    origin: float
    check: float
    waves: dict
    volts: list[float]
    checked: list[float]


def _level(points: list[tuple[float, float]], at: float) -> float:
    """A PWL's value at a time: its first value before its first point, its last after its last."""
    if at <= points[0][0]:
        return points[0][1]
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= at <= t2:
            return v1 if t2 == t1 else v1 + (v2 - v1) * (at - t1) / (t2 - t1)
    return points[-1][1]


def divergence(first: dict, second: dict) -> float:
    """The last instant up to which two runs' sources are the same (seconds; inf if they always
    are): both are linear between their merged breakpoints, so they part after the last breakpoint
    at which they still agree."""
    if set(first) != set(second):
        raise CharError(f"runs with different sources ({sorted(first)} and {sorted(second)}) cannot be compared")
    found = math.inf
    for pin in first:
        breaks = sorted({t for t, _ in first[pin]} | {t for t, _ in second[pin]})
        before = breaks[0]
        for at in breaks:
            if abs(_level(first[pin], at) - _level(second[pin], at)) > 1e-9:
                found = min(found, before)
                break
            before = at
    return found


def shifted(waves: dict, origin: float) -> dict:
    """Each PWL from origin on, with origin moved to zero."""
    return {pin: [(0.0, _level(points, origin))] + [(t - origin, v) for t, v in points if t > origin]
            for pin, points in waves.items()}


def origin_of(group: list[Search], lattice: Lattice, logic: program.Logic, point: Point, grid: Grid, kind: str,
              vdd: float) -> tuple[float, float]:
    """Where runs of a segment at a point restart, a ramp before the first instant at which the
    runs at the two ends of the full lattice part, and that instant."""
    ends = [waveforms(group, [value] * len(group), logic, point, grid, kind, vdd)
            for value in (lattice.low, lattice.high)]
    parting = divergence(*ends)
    return max(0.0, parting - max(point.clock_ramp, point.data_ramp) * 1e-9), parting


def check_restart(held: list[str], volts: list[float], restart: Restart, vdd: float) -> None:
    """Refuse a restarted run whose held nodes, where the runs part, lie further than
    RESTART_AGREES of the supply from its full run's."""
    if not held or len(volts) != len(held) or len(restart.checked) != len(held):
        raise CharError(f"a restart holds {len(held)} nodes, read {len(volts)} and compares {len(restart.checked)}")
    node, worst = max(((node, now - before) for node, now, before in zip(held, volts, restart.checked)),
                      key=lambda item: abs(item[1]))
    if abs(worst) > RESTART_AGREES * vdd:
        raise CharError(f"a run restarted at {restart.origin * 1e9:.6g} ns has {node} {worst * 1e3:+.3g} mV from "
                        f"its full run's at {restart.check * 1e9:.6g} ns, so the held nodes do not hold its state")


def _probe(live: Live, group: list[Search], values: list[float], references: list[float], logic: program.Logic,
           point: Point, grid: Grid, kind: str, vdd: float, held: list[str] | None = None,
           restart: Restart | None = None, record: tuple[float, float] | None = None, check: bool = True
           ) -> tuple[list[Probe], Restart | None]:
    """One run of the segment with each search at its value: whether the flop stored the right value
    in time and kept it, and how late its output crossed half the swing. A full run reads the held
    nodes at the two instants of record, where runs restart and where they part; a run given a
    restart starts from it, and with check its nodes where the runs part must be the full run's."""
    waves = waveforms(group, values, logic, point, grid, kind, vdd)
    origin = 0.0
    if restart is None:
        live.send(_alter(waves) + ["alter @vhold[pwl] = [ 0 0 1 0 ]"])
    else:
        origin = restart.origin
        if divergence(restart.waves, waves) < origin:
            raise CharError(f"a run that parts from its full run before {origin * 1e9:.6g} ns cannot restart there")
        live.send(_alter(shifted(waves, origin)) + [f"alter @vhold[pwl] = [ 0 1 {RELEASE:g} 0 ]"]
                  + [f"alter vheld{k} dc = {volts:.9g}" for k, volts in enumerate(restart.volts)])
    live.tran(tran(point, grid, _stop(group, logic, point, grid, kind) - origin))
    half, high, low = vdd / 2, PULSE_SWING * vdd, (1 - PULSE_SWING) * vdd
    commands, names = [], []
    for k, (search, value, reference) in enumerate(zip(group, values, references)):
        edge, share, end, window, stop = times(search, logic, point, grid, kind)
        # a restarted run holds the clock at rest up to the restart, so its window starts there
        edge, end, window, stop = edge - origin, end - origin, (max(0.0, window[0] - origin), window[1] - origin), stop - origin
        clock_at = edge + share * value
        start = clock_at - point.clock_ramp * 1e-9
        above = "gt" if search.sense == "rise" else "lt"
        out = f"v({search.output})"
        commands += [f"meas tran jq{k} find {out} at={clock_at + PUSH_OUT * reference:.12g}",
                     f"meas tran je{k} find {out} at={end:.12g}",
                     # the first and the last time point either side of the output's crossing
                     f"let on{k} = (time ge {start:.12g}) * ({out} {above} {half:g})",
                     f"let ta{k} = vecmin(time * on{k} + {2 * stop:.12g} * (1 - on{k}))",
                     f"let tb{k} = vecmax(time * (time lt ta{k}))",
                     f"let va{k} = vecmax({out} * (time eq ta{k})) + vecmin({out} * (time eq ta{k}))",
                     f"let vb{k} = vecmax({out} * (time eq tb{k})) + vecmin({out} * (time eq tb{k}))"]
        names += [f"jq{k}", f"je{k}", f"ta{k}", f"tb{k}", f"va{k}", f"vb{k}"]
        if kind == "widths":
            extreme = "max" if search.kind == "high" else "min"
            commands.append(f"meas tran jk{k} {extreme} v({logic.clock}) from={window[0]:.12g} to={window[1]:.12g}")
            names.append(f"jk{k}")
    instants = {}
    if record is not None:
        instants = {"at": record[0], "by": record[1]}
    elif restart is not None and check:
        instants = {"by": restart.check - origin}
    for tag, instant in instants.items():
        commands += [f"meas tran held{k}_{tag} find v({node}) at={instant:.12g}" for k, node in enumerate(held)]
        names += [f"held{k}_{tag}" for k in range(len(held))]
    found = live.values(commands, names)
    live.send(["destroy all"])
    probes = []
    for k, (search, value, reference) in enumerate(zip(group, values, references)):
        jq, je = found[f"jq{k}"], found[f"je{k}"]
        if search.sense == "rise":
            passed = jq > half and je > high
        else:
            passed = jq < half and je < low
        if kind == "widths":
            passed = passed and (found[f"jk{k}"] > high if search.kind == "high" else found[f"jk{k}"] < low)
        ratio = None
        edge, share, _, _, stop = times(search, logic, point, grid, kind)
        edge, stop = edge - origin, stop - origin
        after, before = found[f"ta{k}"], found[f"tb{k}"]
        if after <= stop:
            va, vb = found[f"va{k}"], found[f"vb{k}"]
            crossing = after if va == vb else before + (half - vb) * (after - before) / (va - vb)
            ratio = (crossing - edge - share * value) / reference
        probes.append(Probe(passed, ratio))
    if restart is not None and check:
        check_restart(held, [found[f"held{k}_by"] for k in range(len(held))], restart, vdd)
    if record is None:
        return probes, None
    return probes, Restart(record[0], record[1], waves, [found[f"held{k}_at"] for k in range(len(held))],
                           [found[f"held{k}_by"] for k in range(len(held))])


# the search

@dataclass
class Lattice:
    """A point's full bracket and its 2**STEPS steps: k = 0 must fail and k = size pass."""

    low: float
    high: float
    size: int = 2 ** STEPS

    @property
    def step(self) -> float:
        return (self.high - self.low) / self.size

    def value(self, k: int) -> float:
        return self.low + k * self.step

    def index(self, value: float) -> float:
        return (value - self.low) / self.step


class BracketError(CharError):
    pass


@dataclass
class Hunt:
    """One search at one point: the least passing lattice value, from a bracket around a guess.

    The first run is at the guess. Where runs show the output delay near the 1.1 limit, the next
    goes where -ln(ratio - 1) meets the limit, on a line through two runs or through one with the
    slope of the point before; otherwise it goes halfway to the bracket's end, and past it the reach
    doubles. Each run past the bracket is counted in widened, and an end of the full lattice that
    does not hold is refused. Inside a bracket the next value comes from the delays the same way,
    or by halving where three runs did not halve the bracket."""

    lattice: Lattice
    guess: float | None = None      # a lattice index, or None for the full lattice
    spread: float = 0.0             # lattice steps either side of the guess
    slope: float | None = None      # d(-ln(ratio - 1)) / dk at the limit, from the point before
    failing: int | None = None
    passing: int | None = None
    widened: int = 0
    probes: int = 0
    seen: dict = field(default_factory=dict)

    def __post_init__(self):
        size = self.lattice.size
        if self.guess is None:
            self._low, self._high = 0, size
            self._first = size
        else:
            spread = max(1.0, self.spread)
            self._high = min(size, max(1, math.ceil(self.guess + spread)))
            self._low = max(0, min(self._high - 1, math.floor(self.guess - spread)))
            self._first = min(self._high, max(self._low + 1, math.ceil(self.guess - 1e-9)))
        self._reach = self._high - self._low
        self._widths = []

    @property
    def opening(self) -> bool:
        return self.failing is None or self.passing is None

    @property
    def done(self) -> bool:
        return not self.opening and self.passing - self.failing <= 1

    def next(self) -> int:
        if self.probes >= MAX_PROBES:
            raise CharError(f"no result within {MAX_PROBES} runs")
        size = self.lattice.size
        if self.failing is None and self.passing is None:
            return self._first
        estimate = self._estimate()
        if self.failing is None:
            if self.passing <= 0:
                raise BracketError("passes at the failing end of its bracket")
            if estimate is not None and estimate < self.passing:
                return max(0, min(self.passing - 1, math.ceil(estimate - 1e-9) - 1))
            if self.passing > self._low:
                return self.passing - math.ceil((self.passing - self._low) / 2)
            self._reach *= 2
            return max(0, self.passing - self._reach)
        if self.passing is None:
            if self.failing >= size:
                raise BracketError("fails at the passing end of its bracket")
            if estimate is not None and estimate > self.failing:
                return min(size, max(self.failing + 1, math.ceil(estimate - 1e-9)))
            if self.failing < self._high:
                return self.failing + math.ceil((self._high - self.failing) / 2)
            self._reach *= 2
            return min(size, self.failing + self._reach)
        low, high = self.failing, self.passing
        if low >= high:
            raise BracketError(f"passes at step {high} and fails at step {low} above it")
        self._widths.append(high - low)
        middle = (low + high) // 2
        if len(self._widths) >= 4 and 2 * self._widths[-1] > self._widths[-4]:
            return middle
        if estimate is None or not low < estimate < high:
            return middle
        return min(high - 1, max(low + 1, math.ceil(estimate - 1e-9)))

    def record(self, k: int, probe: Probe) -> None:
        self.probes += 1
        if probe.ratio is not None and USEFUL[0] < probe.ratio < USEFUL[1]:
            self.seen[k] = probe.ratio
        if not self._low <= k <= self._high:
            self.widened += 1
        if probe.passed:
            self.passing = k if self.passing is None else min(self.passing, k)
        else:
            self.failing = k if self.failing is None else max(self.failing, k)

    def _points(self) -> list[tuple[int, float]]:
        return [(k, -math.log(ratio - 1)) for k, ratio in self.seen.items()]

    def _estimate(self) -> float | None:
        """Where -ln(ratio - 1) meets the push-out limit: on the line through the nearest runs
        either side of it, or else from the run nearest it along the line through the two nearest
        or with the slope of the point before, at most the bracket's width away."""
        target = -math.log(PUSH_OUT - 1)
        points = sorted(self._points(), key=lambda point: abs(point[1] - target))
        below = [point for point in points if point[1] < target]
        above = [point for point in points if point[1] >= target]
        if below and above:
            (k1, y1), (k2, y2) = max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])
            if k1 < k2:
                return k1 + (target - y1) * (k2 - k1) / (y2 - y1)
        if not points:
            return None
        slope = self.slope
        if len(points) >= 2:
            (k1, y1), (k2, y2) = points[:2]
            if k1 != k2 and abs(y2 - y1) >= SEEN_APART and (y2 - y1) / (k2 - k1) > 0:
                slope = (y2 - y1) / (k2 - k1)
        if not slope:
            return None
        k1, y1 = points[0]
        reach = max(SPREAD_FLOOR, self._reach)
        return k1 + max(-reach, min(reach, (target - y1) / slope))

    def measured_slope(self) -> float | None:
        """d(-ln(ratio - 1)) / dk through the two runs nearest the limit, for the point after."""
        target = -math.log(PUSH_OUT - 1)
        points = sorted(self._points(), key=lambda point: abs(point[1] - target))[:2]
        if len(points) < 2:
            return self.slope
        (k1, y1), (k2, y2) = points
        slope = (y2 - y1) / (k2 - k1)
        return slope if slope > 0 else self.slope


# where the next point's search starts: a fit of the results so far over the two ramps

SPREAD_FLOOR = 2            # lattice steps
UNKNOWN_SLOPE = 0.5         # ns of value per ns of ramp, where no result shows the slope yet
FIT_DOUBT = 0.3             # of the change the fit predicts from the nearest result


def predict(history: list[tuple[Point, float]], point: Point, lattice: Lattice, reference_ns: float,
            kind: str) -> tuple[float, float]:
    """A lattice index to start from and the steps either side of it.

    The first point starts from a bracket of the reference delay and the two ramps around zero (a
    width: a quarter of the reference delay and half the clock ramp around half the reference
    delay); the others from a fit of the results so far over the ramps."""
    step = lattice.step * 1e9
    if not history:
        if kind == "constraints":
            guess, spread = 0.0, reference_ns + (point.clock_ramp + point.data_ramp) / 2
        else:
            guess, spread = reference_ns / 2, reference_ns / 4 + point.clock_ramp / 2
        return lattice.index(guess * 1e-9), spread / step
    columns, names = [[1.0] * len(history)], []
    unknown = 0.0
    for name in ("data_ramp", "clock_ramp"):
        seen = [getattr(done, name) for done, _ in history]
        new = getattr(point, name)
        if len(set(seen)) > 1:
            columns.append(seen)
            names.append(name)
        else:
            unknown += UNKNOWN_SLOPE * abs(new - seen[0])
    rows = list(zip(*columns))
    values = [value for _, value in history]
    coefficients = _least_squares(rows, values)
    at = [1.0] + [getattr(point, name) for name in names]
    guess = sum(c * v for c, v in zip(coefficients, at))
    nearest = min(history, key=lambda item: abs(item[0].data_ramp - point.data_ramp)
                  + abs(item[0].clock_ramp - point.clock_ramp))
    spread = SPREAD_FLOOR * step + unknown + FIT_DOUBT * abs(guess - nearest[1])
    if kind == "widths":
        # no pulse narrower than this reaches the swing, so a width the flop itself would take
        # below it is that bound
        swing = 2 * (PULSE_SWING - 0.5) * point.clock_ramp
        if guess < swing:
            guess, spread = swing, SPREAD_FLOOR * step
    return lattice.index(guess * 1e-9), spread / step


def moved(guess: float, misses: list[float] | None, lattice: Lattice) -> float:
    """A lattice index moved by the mean of the misses (result less guess) of the searches of the
    same kind already done at the point, and kept on the lattice."""
    if not misses:
        return guess
    return min(float(lattice.size), max(0.0, guess + sum(misses) / len(misses)))


def _least_squares(rows: list[tuple], values: list[float]) -> list[float]:
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows, dtype=float), numpy.array(values, dtype=float), rcond=None)
    return [float(value) for value in solution]


# the session

@dataclass
class Result:
    """One search at one point, in ns: the least passing value, the greatest failing one, and the
    settled delay that the push-out is taken from; and how many runs lay past its first bracket."""

    value_ns: float
    failing_ns: float
    reference_ns: float
    widened: int = 0


@dataclass(frozen=True)
class Usage:
    """What one session cost: transients run and the ngspice process's CPU seconds."""

    transients: int
    cpu_s: float


def _moves(group: list[Search], logic: program.Logic) -> tuple:
    """The clock edge that each search captures at and its output's move there: searches that
    agree share one reference run."""
    moves = []
    for search in group:
        share = _capture(search, logic)[1]
        clock_edge = search.edge if share == 0 else ("rise" if search.edge == "fall" else "fall")
        moves.append((clock_edge, search.output, search.sense))
    return tuple(moves)


def _groups(found: list[Search]) -> dict[int, list[int]]:
    groups: dict[int, list[int]] = {}
    for k, search in enumerate(found):
        groups.setdefault(search.segment, []).append(k)
    return groups


def _where(label: str, point: Point) -> str:
    return f"{label} at data slew {point.data_slew_ns:g} ns, clock slew {point.clock_slew_ns:g} ns"


def _search(live: Live, label: str, corner: Corner, logic: program.Logic, kind: str, points: list[Point],
            grid: Grid, held: list[str]) -> tuple[list[Search], list[list[Result]]]:
    """Each search at each point. Points go by data slew, then clock slew, so each starts from a fit
    of the ones before; a reference delay is run once for each clock slew. The first run of a
    segment at a point is a full one, and the others restart from its state before the data moves."""
    found = searches(logic, kind)
    label = f"{label} {kind}"
    results: list[list[Result | None]] = [[None] * len(found) for _ in points]
    history: dict[int, list] = {k: [] for k in range(len(found))}
    references: dict = {}
    order = sorted(range(len(points)), key=lambda p: (points[p].data_slew_ns, points[p].clock_slew_ns))
    for p in order:
        point = points[p]
        where = _where(label, point)
        lattice = Lattice(*bracket(point, grid, kind))
        live.send(_loads(logic, point))
        # searches of the same kind miss their guesses alike at a point, so each later one is moved
        # by the mean miss of those already done there
        misses: dict[tuple, list[float]] = {}
        for members in _groups(found).values():
            group = [found[k] for k in members]
            key = (_moves(group, logic), point.clock_slew_ns)
            if key not in references:
                references[key] = _reference(live, group, logic, point, grid, kind, corner.vdd)
            hunts, guesses = [], []
            for k, reference in zip(members, references[key]):
                guess, spread = predict([done[:2] for done in history[k]], point, lattice, reference * 1e9, kind)
                guesses.append(guess)
                guess = moved(guess, misses.get((found[k].kind, bool(history[k]))), lattice)
                slopes = [done[2] for done in history[k] if done[2] is not None]
                slope = slopes[-1] * lattice.step * 1e9 if slopes else None
                hunts.append(Hunt(lattice, guess, spread, slope))
            # the data pins of one segment move together, since a neighbouring bit's move slows
            # the shared clock pair: the first search still open picks the value of each run
            restart = None
            while not all(hunt.done for hunt in hunts):
                lead, search = next((hunt, search) for hunt, search in zip(hunts, group) if not hunt.done)
                try:
                    k = lead.next()
                except BracketError as error:
                    raise CharError(f"{where}: {search.name} {error}; the bracket does not hold") from None
                values = [lattice.value(k)] * len(group)
                run = (live, group, values, references[key], logic, point, grid, kind, corner.vdd, held)
                # the first restart from a state shows whether the held nodes hold it
                try:
                    if restart is None:
                        probes, restart = _probe(*run, record=origin_of(group, lattice, logic, point, grid, kind,
                                                                        corner.vdd))
                        restarts = 0
                    else:
                        probes, _ = _probe(*run, restart=restart, check=restarts == 0)
                        restarts += 1
                except CharError as error:
                    raise CharError(f"{where}: {search.name}: {error}") from None
                for hunt, probe in zip(hunts, probes):
                    if not hunt.done:
                        hunt.record(k, probe)
            for k, hunt, reference, guess in zip(members, hunts, references[key], guesses):
                misses.setdefault((found[k].kind, bool(history[k])), []).append(hunt.passing - guess)
                result = Result(lattice.value(hunt.passing) * 1e9, lattice.value(hunt.failing) * 1e9,
                                reference * 1e9, hunt.widened)
                results[p][k] = result
                slope = hunt.measured_slope()
                history[k].append((point, result.value_ns, None if slope is None else slope / (lattice.step * 1e9)))
    return found, results


def _session(binary: str, folder: Path, part: str, cell: str, netlist: Path, corner: Corner, options: str,
             logic: program.Logic) -> Live:
    text = "\n".join(netlist_lines(cell, netlist, corner, options, logic) + [".end", ""])
    return Live(binary, folder, f"{cell}-{corner.name}-{part}", text, f"{cell} {corner.name}")


def run(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic, kind: str,
        points: list[Point], grid: Grid, folder: Path, binary: str) -> tuple[list[Search], list[list[Result]], Usage]:
    """One kind of search (constraints or widths) in a session of its own."""
    with _session(binary, folder, kind, cell, netlist, corner, options, logic) as live:
        found, results = _search(live, live.label, corner, logic, kind, points, grid,
                                 held_nodes(cell, netlist, logic))
    return found, results, Usage(live.runs, live.cpu_s)


@dataclass
class Flop:
    """Everything one session measured of a flop at a corner."""

    constraints: tuple
    widths: tuple
    bench: list | None
    usage: Usage


def run_flop(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic, points: list[Point],
             width_points: list[Point], grid: Grid, folder: Path, binary: str, tables_of=None,
             bench_point: Point | None = None) -> Flop:
    """Setup and hold, then the pulse widths, then for a dual-edge flop our own bench at
    bench_point on the tables that tables_of makes of the results, in one session, so the models
    load once."""
    bench_cases = None
    with _session(binary, folder, "flop", cell, netlist, corner, options, logic) as live:
        held = held_nodes(cell, netlist, logic)
        constraint_part = _search(live, live.label, corner, logic, "constraints", points, grid, held)
        width_part = _search(live, live.label, corner, logic, "widths", width_points, grid, held)
        if bench_point is not None:
            bench_cases = _bench(live, live.label, corner, logic, bench_point, grid, tables_of(*constraint_part))
    return Flop(constraint_part, width_part, bench_cases, Usage(live.runs, live.cpu_s))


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


def _bench(live: Live, label: str, corner: Corner, logic: program.Logic, point: Point, grid: Grid,
           tables: list[dict]) -> list[dict]:
    found = searches(logic, "constraints")
    values = bench_values(found, tables)
    label = f"{label} dual-edge bench"
    cases = []
    live.send(_loads(logic, point))
    for members in _groups(found).values():
        group = [found[k] for k in members]
        references = _reference(live, group, logic, point, grid, "constraints", corner.vdd)
        verdicts = [_probe(live, group, [values[k][pick] * 1e-9 for k in members], references, logic, point, grid,
                           "constraints", corner.vdd)[0] for pick in (0, 1)]
        for k, at, short in zip(members, *verdicts):
            cases.append({"search": found[k].name, "value_ns": values[k][0], "short_ns": values[k][1],
                          "captures": at.passed, "disturbed": not short.passed})
    wrong = [c for c in cases if not (c["captures"] and c["disturbed"])]
    if wrong:
        shown = "; ".join(f"{c['search']} {'captures' if c['captures'] else 'does not capture'} at "
                          f"{c['value_ns']:.4g} ns and {'is' if c['disturbed'] else 'is not'} disturbed at "
                          f"{c['short_ns']:.4g} ns" for c in wrong)
        raise CharError(f"{label}: each search must capture at its measured value and be disturbed 30% short of "
                        f"it: {shown}")
    return cases


def bench(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic, point: Point, grid: Grid,
          tables: list[dict], folder: Path, binary: str) -> list[dict]:
    """Every search at its measured value must store the right value in time, and 30% short of it
    must not."""
    with _session(binary, folder, "bench", cell, netlist, corner, options, logic) as live:
        return _bench(live, live.label, corner, logic, point, grid, tables)
