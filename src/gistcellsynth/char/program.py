"""Input steps that take a cell through its arcs, its pins' own switching and its leakage states."""

from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

from ..views import verilog
from .config import CharError


@dataclass(frozen=True)
class Event:
    """An output that moves in a measured step."""

    output: str
    edge: str                   # rise or fall
    side: str = ""              # what the other outputs do, for cells with more than one


@dataclass(frozen=True)
class Step:
    levels: dict                # every input after the step
    pin: str | None             # the input that moves, or None for a hold
    outputs: dict               # every output after the step, None while unknown
    kind: str = ""              # arc, pin or leak; empty for a step that is not measured
    events: tuple = ()
    state: dict = field(default_factory=dict)

    @property
    def edge(self) -> str:
        return "rise" if self.pin and self.levels[self.pin] else "fall"


class Logic:
    """The cell's function, next state and clock from its cell-list entry."""

    def __init__(self, name: str, entry: dict):
        self.name = name
        where = f"cells/library.toml [{name}]"
        self.inputs = list(entry.get("inputs", []))
        self.outputs = list(entry.get("outputs", []))
        if not self.inputs or not self.outputs:
            raise CharError(f"{where}: a characterised cell needs inputs and outputs")
        self.next_state = verilog.next_states(entry)
        self.clock = entry.get("clocked_on")
        self.clock_also = entry.get("clocked_on_also")
        if self.clock is not None:
            self.clock = self.clock.strip()
            if self.clock not in self.inputs:
                raise CharError(f"{where}: clocked_on {self.clock!r} is not an input")
            if not self.next_state:
                raise CharError(f"{where}: a clocked cell needs next_state")
            if self.clock_also is not None and self.clock_also.replace(" ", "") != f"!{self.clock}":
                raise CharError(f"{where}: clocked_on_also must be the clock's inverse, not {self.clock_also!r}")
        names = set(self.inputs) | set(self.next_state)
        try:
            functions = verilog.output_functions(entry, where)
            self.function_text = dict(functions)
            # the Verilog operators ~ & | ^ are Python's too, on 0 and 1 masked to one bit
            self.functions = {out: self._compile(verilog.expression(text, names, where), where)
                              for out, text in functions.items()}
            self.updates = {state: self._compile(verilog.expression(text, names, where), where)
                            for state, text in self.next_state.items()}
        except verilog.VerilogError as error:
            raise CharError(str(error)) from None

    @staticmethod
    def _compile(text: str, where: str):
        return compile(f"({text}) & 1", where, "eval")

    @property
    def data(self) -> list[str]:
        return [pin for pin in self.inputs if pin != self.clock]

    def evaluate(self, code, levels: dict, state: dict) -> int | None:
        values = {**levels, **state}
        if any(value is None for value in values.values()):
            try:
                return eval(code, {}, {k: v for k, v in values.items() if v is not None})
            except NameError:
                return None
        return eval(code, {}, values)

    def outputs_of(self, levels: dict, state: dict) -> dict:
        return {out: self.evaluate(self.functions[out], levels, state) for out in self.outputs}

    def clocked(self, before: dict, after: dict) -> bool:
        if self.clock is None or before[self.clock] == after[self.clock]:
            return False
        return after[self.clock] == 1 or self.clock_also is not None

    def after(self, before: dict, after: dict, state: dict) -> dict:
        """The stored state once the inputs have moved from before to after."""
        if not self.clocked(before, after):
            return dict(state)
        # data is taken as it stood before the edge, which the programs hold through it
        return {name: self.evaluate(code, before, state) for name, code in self.updates.items()}


class Builder:
    """Steps from a starting point, with the expected outputs worked out as they go."""

    def __init__(self, logic: Logic, levels: dict | None = None):
        self.logic = logic
        self.levels = dict(levels or {pin: 0 for pin in logic.inputs})
        self.state = {name: None for name in logic.next_state}
        self.steps: list[Step] = []

    @property
    def outputs(self) -> dict:
        return self.logic.outputs_of(self.levels, self.state)

    def move(self, pin: str | None, level: int | None = None, kind: str = "") -> Step:
        before_levels, before_outputs = dict(self.levels), self.outputs
        after_levels = dict(self.levels)
        if pin is not None:
            if level == after_levels[pin]:
                raise CharError(f"{self.logic.name}: a step must move {pin}")
            after_levels[pin] = level
        self.state = self.logic.after(before_levels, after_levels, self.state)
        self.levels = after_levels
        outputs = self.outputs
        events = []
        if kind:
            moved = {out for out in outputs if before_outputs[out] is not None and outputs[out] is not None
                     and before_outputs[out] != outputs[out]}
            for out in sorted(moved):
                events.append(Event(out, "rise" if outputs[out] else "fall",
                                    _side(out, before_outputs, outputs)))
            if kind == "pin" and moved and self.logic.clock is not None:
                raise CharError(f"{self.logic.name}: a pin step moved {', '.join(sorted(moved))}")
        step = Step(dict(self.levels), pin, outputs, kind, tuple(events), dict(self.state))
        self.steps.append(step)
        return step

    def set(self, levels: dict, kind: str = "") -> None:
        for pin, level in levels.items():
            if self.levels[pin] != level:
                self.move(pin, level, kind)


def _side(output: str, before: dict, after: dict) -> str:
    parts = []
    for other in before:
        if other == output:
            continue
        if before[other] == after[other]:
            parts.append(f"{other} holds {after[other]}")
        else:
            parts.append(f"{other} {'rises' if after[other] else 'falls'}")
    return ", ".join(parts)


def _combinations(pins: list[str]):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


# arcs

def arcs(logic: Logic) -> list[Step]:
    """Every arc of the cell, each edge of each output, with each way the other outputs can move."""
    if logic.clock is None:
        return _combinational_arcs(logic)
    return _clocked_arcs(logic)


def _combinational_arcs(logic: Logic) -> list[Step]:
    if len(logic.inputs) != 1:
        raise CharError(f"{logic.name}: combinational cells with side inputs are not characterised yet")
    build = Builder(logic)
    pin = logic.inputs[0]
    build.move(None)
    build.move(pin, 1, "arc")
    build.move(pin, 0, "arc")
    return build.steps


def _targets(logic: Logic) -> set:
    edges = ["rise"] + (["fall"] if logic.clock_also else [])
    sides = [""] if len(logic.outputs) == 1 else None
    found = set()
    for out in logic.outputs:
        others = [o for o in logic.outputs if o != out]
        choices = sides or [", ".join(parts) for parts in itertools.product(
            *[[f"{o} holds 0", f"{o} holds 1", f"{o} rises", f"{o} falls"] for o in others])]
        for clock_edge, edge, side in itertools.product(edges, ("rise", "fall"), choices):
            found.add((clock_edge, out, edge, side))
    return found


def _covered(logic: Logic, clock_before: int, data: dict, state: dict) -> tuple[dict, set]:
    """The state after the next clock move with data held, and the targets that move shows."""
    before = {logic.clock: clock_before, **data}
    after = {**before, logic.clock: 1 - clock_before}
    new = logic.after(before, after, state)
    old_out, new_out = logic.outputs_of(before, state), logic.outputs_of(after, new)
    clock_edge = "rise" if after[logic.clock] else "fall"
    shown = set()
    if logic.clocked(before, after):
        for out in logic.outputs:
            if old_out[out] != new_out[out]:
                shown.add((clock_edge, out, "rise" if new_out[out] else "fall", _side(out, old_out, new_out)))
    return new, shown


def _clocked_arcs(logic: Logic) -> list[Step]:
    """A short walk over (clock level, data, state) that shows every target, each leg the cheapest
    in slots (one for each input that moves)."""
    data_pins = logic.data
    build = Builder(logic)
    # a first cycle with data low sets the state
    build.move(None)
    build.move(logic.clock, 1)
    build.move(logic.clock, 0)
    left = _targets(logic)
    while left:
        path = _cheapest(logic, build, left)
        for values in path:
            build.set(values)
            clock = build.levels[logic.clock]
            _, shown = _covered(logic, clock, values, build.state)
            build.move(logic.clock, 1 - clock, "arc" if shown & left else "")
            left -= shown
    return build.steps


def _cheapest(logic: Logic, build: Builder, left: set) -> list[dict]:
    data_pins = logic.data
    start = (build.levels[logic.clock], tuple(build.levels[p] for p in data_pins),
             tuple(sorted(build.state.items())))
    heap = [(0, 0, start, [])]
    done = set()
    order = 0
    while heap:
        cost, _, key, moves = heapq.heappop(heap)
        if key in done:
            continue
        done.add(key)
        clock, data, state = key
        for values in _combinations(data_pins):
            moved = sum(values[p] != level for p, level in zip(data_pins, data))
            new, shown = _covered(logic, clock, values, dict(state))
            if shown & left:
                return moves + [values]
            order += 1
            step = (1 - clock, tuple(values[p] for p in data_pins), tuple(sorted(new.items())))
            heapq.heappush(heap, (cost + moved + 1, order, step, moves + [values]))
    raise CharError(f"{logic.name}: no clock sequence shows {sorted(left)[0]}")


# pins

def pins(logic: Logic, build: Builder | None = None) -> list[Step]:
    """Each input moving on its own: with the outputs still for a clocked cell, for energy and
    charge, and through its arc for a combinational one, for charge."""
    build = build or Builder(logic)
    build.move(None)
    if logic.clock is None:
        if len(logic.inputs) != 1:
            raise CharError(f"{logic.name}: combinational cells with side inputs are not characterised yet")
        pin = logic.inputs[0]
        build.set({pin: 0})
        build.move(pin, 1, "pin")
        build.move(pin, 0, "pin")
        return build.steps
    data_pins = logic.data
    # the clock, with the data held at each value and already stored
    for values in _combinations(data_pins):
        build.set(values)
        _store(build, values)
        build.move(logic.clock, 1, "pin")
        build.move(logic.clock, 0, "pin")
    # each data input with the clock held at each level
    for pin in data_pins:
        for clock in (0, 1):
            others = {p: 0 for p in data_pins}
            build.set(others)
            _store(build, others)
            if clock:
                build.move(logic.clock, 1)
            build.move(pin, 1, "pin")
            build.move(pin, 0, "pin")
    return build.steps


def _store(build: Builder, values: dict) -> None:
    """Clock the data in, ending with the clock low."""
    logic = build.logic
    if build.levels[logic.clock] == 1:
        build.move(logic.clock, 0)
    build.move(logic.clock, 1)
    build.move(logic.clock, 0)
    expected = {name: logic.evaluate(code, values, {}) for name, code in logic.updates.items()}
    if build.state != expected:
        raise CharError(f"{logic.name}: clocking in {values} left the state {build.state}")


# leakage

def leakage(logic: Logic, build: Builder | None = None) -> list[Step]:
    """A hold at every input combination and, for a clocked cell, every stored value."""
    build = build or Builder(logic)
    build.move(None)
    if logic.clock is None:
        for values in _combinations(logic.inputs):
            build.set(values)
            build.move(None, kind="leak")
        return build.steps
    for stored in _combinations(logic.data):
        # rising edge with the data to store, then every data value at CK high
        build.set(stored)
        _store(build, stored)
        build.move(logic.clock, 1)
        for values in _combinations(logic.data):
            build.set(values)
            build.move(None, kind="leak")
        # back to the stored data, falling edge, every data value at CK low
        build.set(stored)
        build.move(logic.clock, 0)
        for values in _combinations(logic.data):
            build.set(values)
            build.move(None, kind="leak")
    return build.steps


def pins_and_leakage(logic: Logic) -> tuple[list[Step], int]:
    """One program for the pins session, and where its leakage part starts."""
    build = Builder(logic)
    pins(logic, build)
    start = len(build.steps)
    leakage(logic, build)
    return build.steps, start
