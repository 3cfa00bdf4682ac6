"""Setup, hold and least CK pulse widths of a flop, searched on a fixed lattice in one ngspice session."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from . import program, session
from .config import CharError, Corner, Grid
from .live import Live

PUSH_OUT = 1.1
# the lattice of every search: 2**STEPS steps across the full bracket
STEPS = 8
# ratios of output delay to the reference that steer a search; outside them the delay hardly moves
# with the value, or the output barely switches
USEFUL = (1.02, 1.5)
# ratios that put the limit within a few steps
CLOSE = (1.05, 1.3)
# a search probes at most this many lattice values at one point
MAX_PROBES = 40
# a segment's unit of time is twice the two ramps and the grid's settle time, and a bracket
# reaches half the two ramps and a quarter of the settle time either side of the edge, which keeps
# every data move clear of the others and of the neighbouring clock edges
BRACKET_SHARE = 0.25
# a pulse must reach this share of the swing
PULSE_SWING = 0.9
# no average is read here, so a quiet stretch may take long steps
QUIET_STEPS = 10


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
        return (3.0 if search.edge == "rise" else 2.0), 0.0
    if search.kind == "high" or logic.clock_also:
        return 3.0, 0.0
    # a low pulse on a rising-edge flop stores at its end
    return 3.0, 1.0


# the circuit: one segment, its sources' waveforms set before each run

def netlist_lines(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic, kind: str) -> list[str]:
    """The flop between its sources, whose waveforms each run sets with alter."""
    cell_ports = session.ports(netlist, cell)
    lines = [
        f"* {kind} of {cell}, corner {corner.name}",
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
    lines.append(".save " + " ".join(f"v({node})" for node in [logic.clock] + logic.outputs))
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

    CK makes four edges a period apart. A width's pulse at 3P runs through its 50% points and is
    cut to a triangle when it is shorter than its edges."""
    period = unit(point, grid, kind)
    rck, rd = point.clock_ramp * 1e-9, point.data_ramp * 1e-9
    found = {}
    first = group[0]
    if kind == "constraints":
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


def _probe(live: Live, group: list[Search], values: list[float], references: list[float], logic: program.Logic,
           point: Point, grid: Grid, kind: str, vdd: float) -> list[Probe]:
    """One run of the segment with each search at its value: whether the flop stored the right value
    in time and kept it, and how late its output crossed half the swing."""
    live.send(_alter(waveforms(group, values, logic, point, grid, kind, vdd)))
    live.tran(tran(point, grid, _stop(group, logic, point, grid, kind)))
    half, high, low = vdd / 2, PULSE_SWING * vdd, (1 - PULSE_SWING) * vdd
    commands, names = [], []
    for k, (search, value, reference) in enumerate(zip(group, values, references)):
        edge, share, end, window, stop = times(search, logic, point, grid, kind)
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
        after, before = found[f"ta{k}"], found[f"tb{k}"]
        if after <= stop:
            va, vb = found[f"va{k}"], found[f"vb{k}"]
            crossing = after if va == vb else before + (half - vb) * (after - before) / (va - vb)
            ratio = (crossing - edge - share * value) / reference
        probes.append(Probe(passed, ratio))
    return probes


# the search

@dataclass
class Lattice:
    """Today's bracket of a point and its 2**STEPS steps: k = 0 must fail and k = size pass."""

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

    Both ends of the bracket are run and must hold. An end that does not is moved out by twice the
    bracket's width, and each such move is counted in widened; an end of the full lattice that does
    not hold is refused. Inside the bracket the next value comes from the delays already seen, since
    1 / (ratio - 1) is close to linear in the value near the push-out limit, or by halving where
    that did not halve the bracket over two runs."""

    lattice: Lattice
    guess: float | None = None      # a lattice index, or None for the full lattice
    spread: float = 0.0             # lattice steps either side of the guess
    failing: int | None = None
    passing: int | None = None
    widened: int = 0
    probes: int = 0
    seen: dict = field(default_factory=dict)

    def __post_init__(self):
        size = self.lattice.size
        if self.guess is None:
            self._low, self._high = 0, size
        else:
            spread = max(1.0, self.spread)
            self._high = min(size, max(1, math.ceil(self.guess + spread)))
            self._low = max(0, min(self._high - 1, math.floor(self.guess - spread)))
        self._pending = [self._high, self._low]
        self._widths = []

    @property
    def done(self) -> bool:
        return not self._pending and self.passing - self.failing <= 1

    def next(self) -> int:
        if self.probes >= MAX_PROBES:
            raise CharError(f"no result within {MAX_PROBES} runs")
        if self._pending:
            return self._pending[0]
        low, high = self.failing, self.passing
        self._widths.append(high - low)
        middle = (low + high) // 2
        # halve where the last three steps together did not
        if len(self._widths) >= 4 and 2 * self._widths[-1] > self._widths[-4]:
            return middle
        guess = self._interpolate()
        if guess is None or not low < guess < high:
            return middle
        return min(high - 1, max(low + 1, math.ceil(guess - 1e-9)))

    def record(self, k: int, probe: Probe) -> None:
        self.probes += 1
        if probe.ratio is not None and USEFUL[0] < probe.ratio < USEFUL[1]:
            self.seen[k] = probe.ratio
        if probe.passed:
            self.passing = k if self.passing is None else min(self.passing, k)
        else:
            self.failing = k if self.failing is None else max(self.failing, k)
        if self._pending and self._pending[0] == k:
            self._pending.pop(0)
            if not self._pending:
                self._check_ends()

    def _check_ends(self) -> None:
        size = self.lattice.size
        width = self._high - self._low
        if self.passing is None:
            if self._high >= size:
                raise BracketError("fails at the passing end of its bracket")
            self._low, self._high = self._high, min(size, self._high + self._move(self._high, width))
            self._pending = [self._high]
            self.widened += 1
        elif self.failing is None:
            if self._low <= 0:
                raise BracketError("passes at the failing end of its bracket")
            self._low, self._high = max(0, self._low - self._move(self._low, width)), self._low
            self._pending = [self._low]
            self.widened += 1
        elif self.failing >= self.passing:
            raise BracketError(f"passes at step {self.passing} and fails at step {self.failing} above it")

    def _move(self, end: int, width: int) -> int:
        """How far an end that did not hold moves out: a few steps where its output delay shows the
        limit close by, else twice the bracket's width."""
        ratio = self.seen.get(end)
        if ratio is not None and CLOSE[0] < ratio < CLOSE[1]:
            return 2 * SPREAD_FLOOR
        return max(1, 2 * width)

    def _interpolate(self) -> float | None:
        """Where 1 / (ratio - 1) meets the push-out limit, on the line through the two runs nearest it."""
        target = 1 / (PUSH_OUT - 1)
        points = sorted(((k, 1 / (ratio - 1)) for k, ratio in self.seen.items()),
                        key=lambda point: abs(point[1] - target))[:2]
        if len(points) < 2:
            return None
        (k1, y1), (k2, y2) = points
        if y2 == y1:
            return None
        return k1 + (target - y1) * (k2 - k1) / (y2 - y1)


# where the next point's search starts: a fit of the results so far over the two ramps

SPREAD_FLOOR = 2            # lattice steps
UNKNOWN_SLOPE = 0.5         # ns of value per ns of ramp, where no result shows the slope yet
FIT_DOUBT = 0.3             # of the change the fit predicts from the nearest result


def predict(history: list[tuple[Point, float]], point: Point, lattice: Lattice, reference_ns: float,
            kind: str) -> tuple[float, float]:
    """A lattice index to start from and the steps either side of it.

    The first point starts from a bracket of the reference delay and the two ramps around zero (a
    width: around the reference delay); the others from a fit of the results so far over the ramps."""
    step = lattice.step * 1e9
    if not history:
        guess = 0.0 if kind == "constraints" else reference_ns
        spread = reference_ns + (point.clock_ramp + point.data_ramp) / 2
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
    return lattice.index(guess * 1e-9), spread / step


def _least_squares(rows: list[tuple], values: list[float]) -> list[float]:
    import numpy
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows, dtype=float), numpy.array(values, dtype=float), rcond=None)
    return [float(value) for value in solution]


# the session

@dataclass
class Result:
    """One search at one point, in ns: the least passing value, the greatest failing one, and the
    settled delay that the push-out is taken from; and the runs it took."""

    value_ns: float
    failing_ns: float
    reference_ns: float
    probes: int = 0
    widened: int = 0


@dataclass(frozen=True)
class Usage:
    """What one session cost: transients run and the ngspice process's CPU seconds."""

    transients: int
    cpu_s: float


def _groups(found: list[Search]) -> dict[int, list[int]]:
    groups: dict[int, list[int]] = {}
    for k, search in enumerate(found):
        groups.setdefault(search.segment, []).append(k)
    return groups


def _where(label: str, point: Point) -> str:
    return f"{label} at data slew {point.data_slew_ns:g} ns, clock slew {point.clock_slew_ns:g} ns"


def run(cell: str, netlist: Path, corner: Corner, options: str, logic: program.Logic, kind: str,
        points: list[Point], grid: Grid, folder: Path, binary: str) -> tuple[list[Search], list[list[Result]], Usage]:
    """Each search at each point. Points go by clock slew, then data slew, so each starts from a fit
    of the ones before; a segment's reference delay is run once for each clock slew."""
    found = searches(logic, kind)
    label = f"{cell} {corner.name} {kind}"
    text = "\n".join(netlist_lines(cell, netlist, corner, options, logic, kind) + [".end", ""])
    results: list[list[Result | None]] = [[None] * len(found) for _ in points]
    history: dict[int, list] = {k: [] for k in range(len(found))}
    references: dict = {}
    order = sorted(range(len(points)), key=lambda p: (points[p].clock_slew_ns, points[p].data_slew_ns))
    with Live(binary, folder, f"{cell}-{corner.name}-{kind}", text, label) as live:
        for p in order:
            point = points[p]
            where = _where(label, point)
            lattice = Lattice(*bracket(point, grid, kind))
            live.send(_loads(logic, point))
            for segment, members in _groups(found).items():
                group = [found[k] for k in members]
                key = (segment, point.clock_slew_ns)
                if key not in references:
                    references[key] = _reference(live, group, logic, point, grid, kind, corner.vdd)
                hunts = [Hunt(lattice, *predict(history[k], point, lattice, reference * 1e9, kind))
                         for k, reference in zip(members, references[key])]
                while not all(hunt.done for hunt in hunts):
                    chosen = [hunt.passing if hunt.done else hunt.next() for hunt in hunts]
                    probes = _probe(live, group, [lattice.value(k) for k in chosen], references[key], logic, point,
                                    grid, kind, corner.vdd)
                    for hunt, search, k, probe in zip(hunts, group, chosen, probes):
                        if hunt.done:
                            continue
                        try:
                            hunt.record(k, probe)
                        except BracketError as error:
                            raise CharError(f"{where}: {search.name} {error}; the bracket does not hold") from None
                for k, hunt, reference in zip(members, hunts, references[key]):
                    result = Result(lattice.value(hunt.passing) * 1e9, lattice.value(hunt.failing) * 1e9,
                                    reference * 1e9, hunt.probes, hunt.widened)
                    results[p][k] = result
                    history[k].append((point, result.value_ns))
    return found, results, Usage(live.runs, live.cpu_s)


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
    label = f"{cell} {corner.name} dual-edge bench"
    text = "\n".join(netlist_lines(cell, netlist, corner, options, logic, "constraints") + [".end", ""])
    cases = []
    with Live(binary, folder, f"{cell}-{corner.name}-bench", text, label) as live:
        live.send(_loads(logic, point))
        for members in _groups(found).values():
            group = [found[k] for k in members]
            references = _reference(live, group, logic, point, grid, "constraints", corner.vdd)
            verdicts = [_probe(live, group, [values[k][pick] * 1e-9 for k in members], references, logic, point, grid,
                               "constraints", corner.vdd) for pick in (0, 1)]
            for k, at, short in zip(members, *verdicts):
                cases.append({"search": found[k].name, "value_ns": values[k][0], "short_ns": values[k][1],
                              "captures": at.passed, "disturbed": not short.passed})
    wrong = [c["search"] for c in cases if not (c["captures"] and c["disturbed"])]
    if wrong:
        raise CharError(f"{label}: {', '.join(wrong)} did not capture at the measured value or was not "
                        f"disturbed 30% short of it")
    return cases
