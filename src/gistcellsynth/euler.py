"""Column order: one sequence for both networks with the fewest diffusion breaks.

Nets are vertices and fingers are edges, so a run of shared diffusion is a trail, and a network
with 2k odd vertices needs k runs in each connected part. A greedy walk gives the first order,
and where it misses the lower bound a branch-and-bound search, limited by a count of nodes,
looks further. Breaks are counted as place.line_breaks counts them.
"""

from __future__ import annotations

import itertools
import math
import random
from collections import Counter
from dataclasses import dataclass

import numpy as np

from .netlist import SUPPLIES
from .place import STRIPS, Line, Unit, line_breaks

NODE_LIMIT = 1500
BRUTE_FORCE_COLUMNS = 7
# orders for the router, annealed from eight fixed seeds for a count of moves: each break weighs 3,
# the widest crossing 4 and the crossings of all lines together 0.5
ANNEAL_SEEDS = (0, 1, 2, 3, 4, 5, 6, 7)
ANNEAL_MOVES = 10000
ANNEAL_WEIGHTS = (3.0, 4.0, 0.5)
# orders with the fewest breaks gathered for the router, before the shortest are kept
POOL = 200

SEEN = tuple(itertools.product((False, True), repeat=2))
_SEEN = {seen: index for index, seen in enumerate(SEEN)}


class OrderError(ValueError):
    """Columns that cannot be ordered, with the reason."""


@dataclass(frozen=True)
class Option:
    """A column in one orientation, with the nets it shows at either end."""

    unit: int
    lines: tuple[Line, ...]
    first: tuple[str | None, str | None]
    last: tuple[str | None, str | None]
    has: tuple[bool, bool]
    inner: tuple[int, ...]  # breaks inside the column, for each entry of SEEN before it

    def step(self, last: tuple | None, seen: tuple[bool, bool]) -> int:
        """1 where this column cannot share diffusion with a line with the nets last."""
        for k, net in enumerate(self.first):
            if net is not None and seen[k] and (last is None or last[k] != net):
                return 1
        return 0

    def cost(self, last: tuple | None, seen: tuple[bool, bool]) -> int:
        """Breaks this column adds after a line with the nets last."""
        return self.step(last, seen) + self.inner[_SEEN[seen]]


@dataclass
class Ordering:
    lines: list[Line]
    columns: int
    breaks: int
    bound: int
    euler_bound: int
    end_bound: int
    greedy: int
    nodes: int
    complete: bool
    candidates: list[list[Line]]

    @property
    def proved(self) -> bool:
        return self.breaks == self.bound or self.complete

    @property
    def status(self) -> str:
        if self.breaks == self.bound:
            return "proved by the bound"
        if self.complete:
            return "proved by search"
        return f"gap: {self.breaks} found, bound {self.bound}"


def _ends(line: Line, side: str) -> tuple[str | None, str | None]:
    return tuple(None if line.half(s) is None else getattr(line.half(s), side) for s in STRIPS)


def _inner(lines, seen) -> int:
    count = 0
    for before, here in zip(lines, lines[1:]):
        seen = tuple(used or before.half(s) is not None for used, s in zip(seen, STRIPS))
        count += line_breaks(before, here, seen)
    return count


def options(units: list[Unit]) -> list[list[Option]]:
    """Every distinct orientation of every column, in the order Unit.orientations gives."""
    found = []
    for index, unit in enumerate(units):
        has = (unit.n is not None, unit.p is not None)
        distinct = {}
        for orientation in unit.orientations():
            lines = tuple(unit.lines(orientation))
            key = order_key(lines)
            if key not in distinct:
                inner = tuple(_inner(lines, seen) for seen in SEEN)
                distinct[key] = Option(index, lines, _ends(lines[0], "left"), _ends(lines[-1], "right"), has, inner)
        found.append(list(distinct.values()))
    return found


def _distinct(choices: list[list[Option]]) -> list[list[Option]]:
    """Orientations that look the same from outside are one choice."""
    found = []
    for per_unit in choices:
        seen = {}
        for option in per_unit:
            seen.setdefault((option.first, option.last, option.inner), option)
        found.append(list(seen.values()))
    return found


# networks and the lower bounds

def networks(units: list[Unit]) -> dict[str, list[tuple[str, str]]]:
    """The finger edges of each network; an empty network is refused."""
    edges = {strip: [] for strip in STRIPS}
    for unit in units:
        for strip, group in (("n", unit.n), ("p", unit.p)):
            if group is not None:
                edges[strip] += [(f.drain, f.source) for f in group.fingers]
    for strip, device in (("n", "nfet"), ("p", "pfet")):
        if not edges[strip]:
            raise OrderError(f"the {strip.upper()} network is empty: no {device} devices")
    return edges


def _parts(edges: list[tuple[str, str]]) -> tuple[int, dict[str, int]]:
    """Fewest trails covering the edges, and for each vertex the trails added by starting there."""
    parent: dict = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    odd: set = set()
    for a, b in edges:
        parent[find(a)] = find(b)
        odd ^= {a}
        odd ^= {b}
    per_part = Counter(find(v) for v in odd)
    roots = {find(v) for v in list(parent)}
    count = sum(max(1, per_part[root] // 2) for root in roots)
    # a closed part can start anywhere, an open one only at one of its odd vertices
    extra = {v: int(per_part[find(v)] > 0 and v not in odd) for v in parent}
    return count, extra


def trails(edges: list[tuple[str, str]], start: str | None = None) -> int:
    """Fewest trails that cover the edges, the first beginning at start when one is given."""
    count, extra = _parts(edges)
    if start is None:
        return count
    return count + extra.get(start, 1)


class _Bound:
    """Breaks that the columns left (a bit mask) need at least, after the columns placed.

    Two bounds are kept. The Euler bound counts the runs each network needs. The end bound
    counts the columns that cannot sit inside a stretch without breaks in any orientation:
    every stretch has two ends, so k stretches hold at most 2k such columns.
    """

    def __init__(self, units: list[Unit], choices: list[list[Option]]):
        self.count = len(units)
        self.all = (1 << self.count) - 1
        self.edges = [[[] if group is None else [(f.drain, f.source) for f in group.fingers]
                       for group in (unit.n, unit.p)] for unit in units]
        self.users = [sum(1 << u for u, unit in enumerate(units) if (unit.n, unit.p)[k] is not None)
                      for k in range(len(STRIPS))]

        # before[u][i]: columns that may precede column u in its i-th choice without a break
        self.choices = choices
        self.before, self.after = [], []
        for u, per_unit in enumerate(choices):
            before, after = [], []
            for option in per_unit:
                left = right = 0
                for v, others in enumerate(choices):
                    if v == u:
                        continue
                    if any(_may_join(other, option) for other in others):
                        left |= 1 << v
                    if any(_may_join(option, other) for other in others):
                        right |= 1 << v
                before.append(left)
                after.append(right)
            self.before.append(before)
            self.after.append(after)
        self.sides = [list(zip(self.before[u], self.after[u], (option.inner for option in per_unit)))
                      for u, per_unit in enumerate(choices)]
        self.neighbours = [0] * self.count
        for u, sides in enumerate(self.sides):
            for before, after, _ in sides:
                self.neighbours[u] |= before | after
        self.cache: dict = {}
        self.values: dict = {}
        self.start_cache: dict = {}
        self.slot_cache: dict = {}

    def seen(self, mask: int) -> tuple[bool, bool]:
        placed = self.all & ~mask
        return tuple(bool(placed & users) for users in self.users)

    def _info(self, mask: int):
        info = self.cache.get(mask)
        if info is None:
            info = []
            for k in range(len(STRIPS)):
                edges = [e for u in range(self.count) if mask >> u & 1 for e in self.edges[u][k]]
                info.append(_parts(edges) if edges else None)
            self.cache[mask] = info
        return info

    def euler(self, mask: int, end=None) -> int:
        seen = self.seen(mask)
        low = 0
        for k, part in enumerate(self._info(mask)):
            if part is None:
                continue
            count, extra = part
            if not seen[k]:
                runs = count
            elif end is None or end[k] is None:
                runs = count + 1
            else:
                runs = count + extra.get(end[k], 1)
            low = max(low, runs - 1)
        return low

    def ends(self, mask: int, end=None) -> int:
        if not mask:
            return 0
        seen = self.seen(mask)
        placed = mask != self.all
        members = [u for u in range(self.count) if mask >> u & 1]
        starts = self._starts(end, seen) if placed else None
        # the placed columns end a stretch on their left, or stand as a stretch alone
        slots = 0
        if placed:
            slots = 1 + (not any(any(starts[u]) for u in members))
            later = seen
        else:
            # every column but the first follows one that used each strip all columns use
            later = tuple(users == self.all for users in self.users)
        own = [self._slots(u, mask, starts, later) for u in members]
        slots += sum(own)
        if not placed:
            first = [self._slots(u, mask, starts, (False, False)) for u in members]
            slots -= max(a - b for a, b in zip(own, first))
        return max(0, -(-slots // 2) - 1)

    def _starts(self, end, seen) -> list[list[bool]]:
        """For each choice of each column, whether it can follow the placed columns without a break."""
        key = (end, seen)
        found = self.start_cache.get(key)
        if found is None:
            found = [tuple(not option.step(end, seen) for option in per_unit) for per_unit in self.choices]
            self.start_cache[key] = found
        return found

    def _slots(self, u, mask, starts, before) -> int:
        """Fewest stretch ends column u can hold: a side with a break, and two for a break inside."""
        index = _SEEN[before]
        can_start = starts[u] if starts is not None else None
        key = (u, mask & self.neighbours[u], can_start, index)
        fewest = self.slot_cache.get(key)
        if fewest is None:
            fewest = self.slot_cache[key] = self._count_slots(u, mask, can_start, index)
        return fewest

    def _count_slots(self, u, mask, can_start, index) -> int:
        fewest = None
        for i, (before_mask, after_mask, inner) in enumerate(self.sides[u]):
            left = before_mask & mask
            right = after_mask & mask
            start = can_start is not None and can_start[i]
            sides = (not (left or start)) + (not right)
            if not sides and not start and left == right and not left & (left - 1):
                sides = 1
            count = sides + 2 * inner[index]
            if fewest is None or count < fewest:
                fewest = count
        return fewest

    def value(self, mask: int, end) -> int:
        key = (mask, end)
        low = self.values.get(key)
        if low is None:
            low = max(self.euler(mask, end), self.ends(mask, end))
            self.values[key] = low
        return low

    def reaches(self, mask: int, end, limit: int) -> bool:
        """Whether the columns left need at least limit breaks; the cheaper bound is tried first."""
        if limit <= 0:
            return True
        key = (mask, end)
        low = self.values.get(key)
        if low is None:
            low = self.euler(mask, end)
            if low >= limit:
                return True
            low = max(low, self.ends(mask, end))
            self.values[key] = low
        return low >= limit


def _may_join(left: Option, right: Option) -> bool:
    """Whether right can follow left without a break for some choice of the columns further left."""
    for k, net in enumerate(right.first):
        if net is not None and left.has[k] and left.last[k] != net:
            return False
    return True


def lower_bounds(units: list[Unit]) -> tuple[int, int]:
    """The Euler bound and the end bound of all columns."""
    networks(units)
    bound = _Bound(units, _distinct(options(units)))
    return bound.euler(bound.all), bound.ends(bound.all)


# greedy construction

def greedy(units: list[Unit], choices: list[list[Option]] | None = None) -> tuple[int, list[Option]]:
    """Extend the runs wherever both networks can; otherwise break and restart at odd vertices."""
    choices = choices or options(units)
    ends = [[Counter() for _ in STRIPS] for _ in units]
    degree = [Counter() for _ in STRIPS]
    for u, unit in enumerate(units):
        for k, group in enumerate((unit.n, unit.p)):
            for f in group.fingers if group else ():
                for net in (f.drain, f.source):
                    ends[u][k][net] += 1
                    degree[k][net] += 1

    remaining = list(range(len(units)))
    sequence: list[Option] = []
    seen = (False, False)
    breaks = 0
    while remaining:
        last = sequence[-1].last if sequence else None
        pick = None
        for u in remaining:
            for option in choices[u]:
                cost = option.cost(last, seen)
                fresh = not sequence or option.step(last, seen)
                even_start = sum(1 for k, net in enumerate(option.first)
                                 if fresh and net is not None and degree[k][net] % 2 == 0)
                dead_end = sum(1 for k, net in enumerate(option.last)
                               if len(remaining) > 1 and net is not None
                               and degree[k][net] - ends[u][k][net] == 0)
                key = (cost, even_start, dead_end)
                if pick is None or key < pick[0]:
                    pick = (key, option)
        (cost, _, _), option = pick
        breaks += cost
        sequence.append(option)
        seen = tuple(a or b for a, b in zip(seen, option.has))
        remaining.remove(option.unit)
        for k in range(len(STRIPS)):
            degree[k].subtract(ends[option.unit][k])
    return breaks, sequence


# branch and bound

class _Search:
    """Depth first over columns from the left; the columns left are a bit mask."""

    def __init__(self, choices: list[list[Option]], bound: _Bound, node_limit: int):
        self.bound = bound
        self.node_limit = node_limit
        self.nodes = 0
        self.stopped = False
        self.choices = choices

    def _children(self, remaining: int, last: Option | None):
        seen = self.bound.seen(remaining)
        children = []
        for u, per_unit in enumerate(self.choices):
            if remaining >> u & 1:
                rest = remaining & ~(1 << u)
                for option in per_unit:
                    children.append((option.cost(last.last if last else None, seen), rest, option))
        children.sort(key=lambda child: child[0])
        return children

    def improve(self, best: int) -> tuple[int, list[Option] | None]:
        """Sequences with fewer breaks than best, each lowering it, until none is left."""
        self.best, self.found, self.seen = best, None, {}
        self._improve(self.bound.all, None, 0, [])
        return self.best, self.found

    def _improve(self, remaining, last, breaks, sequence) -> None:
        if not remaining:
            self.best, self.found = breaks, list(sequence)
            return
        ranked = []
        for cost, rest, option in self._children(remaining, last):
            total = breaks + cost
            # the same columns left after the same end cost the same from here on
            key = (rest, option.last)
            if self.seen.get(key, total + 1) <= total:
                continue
            low = self.bound.value(rest, option.last)
            if total + low >= self.best:
                continue
            ranked.append((total + low, total, rest, option, key))
        ranked.sort(key=lambda item: item[:2])
        for _, total, rest, option, key in ranked:
            if total + self.bound.value(rest, option.last) >= self.best:
                continue
            if self.seen.get(key, total + 1) <= total:
                continue
            if self.nodes >= self.node_limit:
                self.stopped = True
                return
            self.seen[key] = total
            self.nodes += 1
            sequence.append(option)
            self._improve(rest, option, total, sequence)
            sequence.pop()

    def collect(self, target: int, want: int) -> list[list[Option]]:
        """Up to want sequences with target breaks, in the order the search meets them."""
        self.target, self.want, self.results = target, want, []
        self.nodes, self.stopped = 0, False
        self._collect(self.bound.all, None, 0, [])
        return self.results

    def _collect(self, remaining, last, breaks, sequence) -> None:
        if not remaining:
            self.results.append(list(sequence))
            return
        for cost, rest, option in self._children(remaining, last):
            if len(self.results) >= self.want or self.nodes >= self.node_limit:
                return
            if self.bound.reaches(rest, option.last, self.target - breaks - cost + 1):
                continue
            self.nodes += 1
            sequence.append(option)
            self._collect(rest, option, breaks + cost, sequence)
            sequence.pop()


def _lines(sequence: list[Option]) -> list[Line]:
    return [line for option in sequence for line in option.lines]


def order_key(lines: list[Line]):
    """A key that is equal for two orders of the same lines in the same orientations."""
    return tuple((l.gate, l.n and (l.n.finger, l.n.left), l.p and (l.p.finger, l.p.left)) for l in lines)


def order(units: list[Unit], node_limit: int = NODE_LIMIT, alternatives: int = 1) -> Ordering:
    """The greedy order, improved by search when it misses the bound, and further orders for the router."""
    if not units:
        raise OrderError("no columns to order")
    networks(units)
    choices = options(units)
    distinct = _distinct(choices)
    bound = _Bound(units, distinct)
    euler_bound, end_bound = bound.euler(bound.all), bound.ends(bound.all)
    low = max(euler_bound, end_bound)
    seed, sequence = greedy(units, choices)
    best = seed
    search = _Search(distinct, bound, node_limit)
    complete = True
    if seed > low:
        best, found = search.improve(seed)
        sequence = found or sequence
        complete = not search.stopped
    nodes = search.nodes

    candidates = [_lines(sequence)]
    if alternatives > 1:
        keys = {order_key(candidates[0])}
        for other in search.collect(best, POOL):
            lines = _lines(other)
            if order_key(lines) not in keys:
                keys.add(order_key(lines))
                candidates.append(lines)
        # the router does best where nets span few columns
        candidates = sorted(candidates, key=span)[:alternatives]
    return Ordering(candidates[0], len(units), best, low, euler_bound, end_bound, seed, nodes, complete,
                    candidates)


def span(lines: list[Line]) -> int:
    """Lines crossed by the signal nets: for each, from its first line to its last."""
    where: dict[str, list[int]] = {}
    for k, line in enumerate(lines):
        where.setdefault(line.gate, []).append(k)
        for half in (line.n, line.p):
            if half is not None:
                where.setdefault(half.left, []).append(k)
                where.setdefault(half.right, []).append(k)
    return sum(max(found) - min(found) for net, found in where.items() if net not in SUPPLIES)


# orders for the router

def crossings(lines: list[Line]) -> list[int]:
    """For each line, the signal nets with a terminal left of its left contact and one right of its right.

    Position 2k is line k's gate and 2k - 1 and 2k + 1 its contacts, so such a net passes the
    column on a wire.
    """
    extent: dict[str, list[int]] = {}

    def mark(net, x):
        if net in SUPPLIES:
            return
        low, high = extent.setdefault(net, [x, x])
        extent[net] = [min(low, x), max(high, x)]

    for k, line in enumerate(lines):
        mark(line.gate, 2 * k)
        for half in (line.n, line.p):
            if half is not None:
                mark(half.left, 2 * k - 1)
                mark(half.right, 2 * k + 1)
    change = [0] * (len(lines) + 1)
    for low, high in extent.values():
        # lines k with low < 2k - 1 and 2k + 1 < high
        first, last = (low + 1) // 2 + 1, (high - 2) // 2
        if first <= last:
            change[first] += 1
            change[last + 1] -= 1
    found, running = [], 0
    for k in range(len(lines)):
        running += change[k]
        found.append(running)
    return found


def breaks_of(lines: list[Line]) -> int:
    """Breaks of a sequence of lines, as place.line_breaks counts them; the first line has none."""
    return _inner(lines, (False, False))


def router_cost(lines: list[Line], weights: tuple[float, float, float] = ANNEAL_WEIGHTS) -> float:
    """Breaks, the widest crossing and all crossings, weighed: lower routes in fewer sites."""
    crossing = crossings(lines)
    return (weights[0] * breaks_of(lines) + weights[1] * max(crossing, default=0)
            + weights[2] * sum(crossing))


def annealed(units: list[Unit], seeds: tuple[int, ...] = ANNEAL_SEEDS, moves: int = ANNEAL_MOVES) -> list[list[Line]]:
    """One order per seed by simulated annealing of router_cost, lowest cost first, repeats dropped.

    A move swaps two columns, moves one, or turns one to another orientation; the temperature
    falls in a straight line over the count of moves.
    """
    if not units:
        raise OrderError("no columns to order")
    if moves < 0:
        raise OrderError(f"a count of moves cannot be negative, got {moves}")
    networks(units)
    choices = options(units)
    found: dict = {}
    for seed in seeds:
        rng = random.Random(seed)
        sequence = list(range(len(units)))
        rng.shuffle(sequence)
        turn = [0] * len(units)
        lines_of = lambda seq, tr: [line for u in seq for line in choices[u][tr[u]].lines]
        cost = router_cost(lines_of(sequence, turn))
        best = (cost, list(sequence), list(turn))
        for move in range(moves):
            temperature = 3.0 * (1 - move / moves) + 0.01
            seq, tr = list(sequence), list(turn)
            kind = rng.random()
            if kind < 0.4 and len(seq) > 1:
                i, j = rng.sample(range(len(seq)), 2)
                seq[i], seq[j] = seq[j], seq[i]
            elif kind < 0.7 and len(seq) > 1:
                unit = seq.pop(rng.randrange(len(seq)))
                seq.insert(rng.randrange(len(seq) + 1), unit)
            else:
                u = rng.randrange(len(tr))
                tr[u] = rng.randrange(len(choices[u]))
            new = router_cost(lines_of(seq, tr))
            if new <= cost or rng.random() < math.exp((cost - new) / temperature):
                sequence, turn, cost = seq, tr, new
                if cost < best[0]:
                    best = (cost, list(sequence), list(turn))
        lines = lines_of(best[1], best[2])
        key = order_key(lines)
        if key not in found or best[0] < found[key][0]:
            found[key] = (best[0], seed, lines)
    return [lines for _, _, lines in sorted(found.values(), key=lambda item: item[:2])]


# reference

def brute_force(units: list[Unit]) -> tuple[int, list[Line]]:
    """Every order of columns, each with its best orientations from a dynamic programme."""
    if len(units) > BRUTE_FORCE_COLUMNS:
        raise OrderError(f"brute force takes at most {BRUTE_FORCE_COLUMNS} columns, not {len(units)}")
    if not units:
        raise OrderError("no columns to order")
    networks(units)
    placed = [[unit.lines(o) for o in unit.orientations()] for unit in units]
    has = [(unit.n is not None, unit.p is not None) for unit in units]

    def inner(v, seen):
        return np.array([_inner(lines, seen) for lines in placed[v]])

    # cost[u, v, seen][i, j]: breaks from column u in orientation i through column v in orientation j
    cost = {}
    for u, v in itertools.permutations(range(len(units)), 2):
        for seen in SEEN:
            step = np.array([[line_breaks(a[-1], b[0], seen) for b in placed[v]] for a in placed[u]])
            cost[u, v, seen] = step + inner(v, seen)

    best, best_order = None, None
    for sequence in itertools.permutations(range(len(units))):
        total = inner(sequence[0], (False, False))
        seen = has[sequence[0]]
        for u, v in zip(sequence, sequence[1:]):
            total = (total[:, None] + cost[u, v, seen]).min(axis=0)
            seen = tuple(a or b for a, b in zip(seen, has[v]))
        low = int(total.min())
        if best is None or low < best:
            best, best_order = low, sequence

    return best, _trace(best_order, placed, has, cost, inner)


def _trace(sequence, placed, has, cost, inner) -> list[Line]:
    """The orientations of one order with the fewest breaks, traced back through the programme."""
    value = inner(sequence[0], (False, False))
    seen = has[sequence[0]]
    pointers = []
    for u, v in zip(sequence, sequence[1:]):
        step = value[:, None] + cost[u, v, seen]
        pointers.append(step.argmin(axis=0))
        value = step.min(axis=0)
        seen = tuple(a or b for a, b in zip(seen, has[v]))
    pick = [int(value.argmin())]
    for back in reversed(pointers):
        pick.append(int(back[pick[-1]]))
    pick.reverse()
    return [line for u, j in zip(sequence, pick) for line in placed[u][j]]
