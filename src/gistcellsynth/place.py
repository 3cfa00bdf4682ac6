"""Pairing of P and N groups into columns, and their placement in one row of gates.

Positions count half sites: position i lies at x = i * site_width / 2, so odd positions are
the li1 tracks. A diffusion contact sits one position from a gate up to L 0.18 um and two
beyond (licon.11), so gates that share diffusion sit one contacted pitch (two positions) apart
up to that length and further apart above it.
"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

from .fold import Finger, Group
from .rules import Rules

STRIPS = ("n", "p")


# the first contact sits on position 2; one on position 1 would bring diffusion too near the edge
FIRST_CONTACT = 2


class PlaceError(ValueError):
    """A set of devices that cannot be placed, with the reason."""


@dataclass(frozen=True)
class Half:
    """One finger as it is placed: its nets on the left and right of its gate."""

    finger: Finger
    left: str
    right: str

    @property
    def w(self) -> float:
        return self.finger.w


@dataclass(frozen=True)
class Line:
    """One poly line with at most one finger in each strip."""

    gate: str
    l: float
    n: Half | None
    p: Half | None

    def half(self, strip: str) -> Half | None:
        return self.n if strip == "n" else self.p

    def mirrored(self) -> "Line":
        flip = lambda h: None if h is None else Half(h.finger, h.right, h.left)
        return Line(self.gate, self.l, flip(self.n), flip(self.p))


@dataclass(frozen=True)
class Unit:
    """Paired groups that stay together: an N group and a P group on one gate net, or one alone."""

    n: Group | None
    p: Group | None

    @property
    def gate(self) -> str:
        return (self.n or self.p).gate

    @property
    def size(self) -> int:
        return max(len(g.fingers) for g in (self.n, self.p) if g is not None)

    def lines(self, orientation: tuple[bool, bool, bool]) -> list[Line]:
        """Lines for an orientation (mirror, flip N, flip P)."""
        mirror, flip_n, flip_p = orientation
        halves = {}
        for strip, group, flip in (("n", self.n, flip_n), ("p", self.p, flip_p)):
            placed = []
            if group is not None:
                for k, finger in enumerate(group.fingers):
                    drain_left = (k % 2 == 0) != flip
                    left, right = (finger.drain, finger.source) if drain_left else (finger.source, finger.drain)
                    placed.append(Half(finger, left, right))
            halves[strip] = placed
        lines = []
        for k in range(self.size):
            n = halves["n"][k] if k < len(halves["n"]) else None
            p = halves["p"][k] if k < len(halves["p"]) else None
            gates = {h.finger.gate for h in (n, p) if h is not None}
            if len(gates) != 1:
                raise PlaceError(f"one poly line would join gate nets {' and '.join(sorted(gates))}")
            lengths = {h.finger.l for h in (n, p) if h is not None}
            if len(lengths) != 1:
                raise PlaceError(f"gate {gates.pop()}: one poly line needs one length, got "
                                 f"{' and '.join(f'{x:g}' for x in sorted(lengths))}")
            lines.append(Line(gates.pop(), lengths.pop(), n, p))
        if mirror:
            lines = [line.mirrored() for line in reversed(lines)]
        return lines

    def orientations(self) -> list[tuple[bool, bool, bool]]:
        return list(itertools.product((False, True), repeat=3))


def pair(groups: list[Group]) -> list[Unit]:
    """P and N groups with the same gate net pair up in netlist order; the rest stand alone."""
    by_gate: dict[str, dict[str, list[Group]]] = {}
    for group in groups:
        by_gate.setdefault(group.gate, {"n": [], "p": []})[group.kind].append(group)
    units = []
    for gate, kinds in by_gate.items():
        for n, p in itertools.zip_longest(kinds["n"], kinds["p"]):
            units.append(Unit(n, p))
    return units


@dataclass(frozen=True)
class Node:
    """A diffusion node between gates (or at a run end), with the position of its contact."""

    strip: str
    position: int
    net: str
    x0: float
    x1: float
    area: float
    width: float


@dataclass
class Placement:
    lines: list[Line]
    gates: list[int]
    nodes: list[Node]
    diffusion: list[tuple[str, float, float, float, float]]
    sites: int
    breaks: int
    spread: dict[int, int]


def line_breaks(before: Line | None, here: Line, seen: tuple[bool, bool]) -> int:
    """1 where a strip of here starts a new run although that strip was used further left.

    seen tells, for the N and the P strip, whether any line left of here has a finger in it.
    The run is new when the line before has no finger in the strip or a different net at
    the boundary; either way the placer leaves the break width.
    """
    for used, strip in zip(seen, STRIPS):
        right = here.half(strip)
        if right is None or not used:
            continue
        left = None if before is None else before.half(strip)
        if left is None or left.right != right.left:
            return 1
    return 0


def _strip_span(strip: str, w: float, rules: Rules) -> tuple[float, float]:
    if strip == "n":
        top = rules.n_strip[1]
        return (round(top - w, 6), top)
    bottom = rules.p_strip[0]
    return (bottom, round(bottom + w, 6))


def place(lines: list[Line], rules: Rules, spread: dict[int, int] | None = None) -> Placement:
    """Gates left to right on the half-site grid, sharing diffusion where the touching nets are equal.

    spread[k] sites of room go in before line k, for the router; shared diffusion runs on
    through the room.
    """
    if not lines:
        raise PlaceError("nothing to place")
    half = rules.site_width / 2
    end = diffusion_end(rules)
    reach = [rules.contact_reach(line.l) for line in lines]
    # contacts of two runs in one strip stay difftap.3 apart
    run_gap = math.ceil((2 * end + rules.difftap_space) / half - 1e-9)

    gates: list[int] = []
    last: dict[str, int | None] = {"n": None, "p": None}
    breaks = 0
    for k, line in enumerate(lines):
        need = FIRST_CONTACT + reach[0] if k == 0 else gates[-1] + line_pitch(lines[k - 1], line, rules)
        for strip in STRIPS:
            here = line.half(strip)
            if here is None or last[strip] is None:
                continue
            before = lines[k - 1].half(strip)
            if before is not None and before.right == here.left:
                if abs(before.w - here.w) > 1e-9:
                    need = max(need, gates[-1] + _jog_positions(lines[k - 1], line, rules))
                continue
            width = rules.break_width_for(lines[last[strip]].l, line.l)
            positions = max(reach[last[strip]] + run_gap + reach[k], math.ceil(width / half - 1e-9))
            need = max(need, gates[last[strip]] + positions)
        if k and spread:
            need += 2 * spread.get(k, 0)
        seen = tuple(last[strip] is not None for strip in STRIPS)
        breaks += line_breaks(lines[k - 1] if k else None, line, seen)
        gates.append(need)
        for strip in STRIPS:
            if line.half(strip) is not None:
                last[strip] = k

    # diffusion runs and their nodes
    nodes: list[Node] = []
    diffusion = []
    for strip in STRIPS:
        run: list[int] = []
        for k, line in enumerate(lines + [None]):
            here = None if line is None else line.half(strip)
            joins = (here is not None and run and run[-1] == k - 1
                     and lines[k - 1].half(strip).right == here.left)
            if run and not joins:
                _run(strip, run, lines, gates, reach, rules, end, nodes, diffusion)
                run = []
            if here is not None:
                run.append(k)

    right = max(d[2] for d in diffusion)
    sites = max(1, math.ceil((right + rules.diff_edge_margin) / rules.site_width - 1e-9))
    return Placement(lines, gates, nodes, diffusion, sites, breaks, dict(spread or {}))


def line_pitch(left: Line, right: Line, rules: Rules) -> int:
    """Half sites between neighbouring gates: room for a diffusion contact between them."""
    return max(2, rules.contact_reach(left.l) + rules.contact_reach(right.l))


def _jog_positions(left: Line, right: Line, rules: Rules) -> int:
    """Half sites between two gates whose shared diffusion changes width between them.

    The wider side runs diff_past_gate past its own gate, and the step must keep poly.4 from
    the narrower gate's end cap.
    """
    room = left.l / 2 + rules.diff_past_gate + rules.poly_diff_space + right.l / 2
    return max(line_pitch(left, right, rules), math.ceil(room / (rules.site_width / 2) - 1e-9))


def _jog(x_left: float, x_right: float, w_left: float, w_right: float, l_left: float, l_right: float,
         rules: Rules) -> float:
    """Where shared diffusion steps from one width to the other between two gates."""
    if w_left > w_right:
        return x_left + l_left / 2 + rules.diff_past_gate
    return x_right - l_right / 2 - rules.diff_past_gate


def diffusion_end(rules: Rules) -> float:
    """How far diffusion runs past the centre of an end contact."""
    return rules.snap(rules.licon_size / 2 + rules.diff_enclose_licon)


def _run(strip, run, lines, gates, reach, rules, end, nodes, diffusion) -> None:
    half = rules.site_width / 2
    xs = [gates[k] * half for k in run]
    first, last = lines[run[0]].half(strip), lines[run[-1]].half(strip)
    left_x = xs[0] - reach[run[0]] * half - end
    right_x = xs[-1] + reach[run[-1]] * half + end

    # rectangles: one per line, split at the contact between lines of unequal width
    widths = [lines[k].half(strip).w for k in run]
    bounds = [left_x]
    for j, (a, b) in enumerate(zip(xs, xs[1:])):
        if abs(widths[j] - widths[j + 1]) > 1e-9:
            bounds.append(_jog(a, b, widths[j], widths[j + 1], lines[run[j]].l, lines[run[j + 1]].l, rules))
        else:
            bounds.append(a + reach[run[j]] * half)
    bounds.append(right_x)
    start = 0
    for k in range(1, len(run) + 1):
        if k == len(run) or abs(widths[k] - widths[start]) > 1e-9:
            y0, y1 = _strip_span(strip, widths[start], rules)
            x0 = bounds[start]
            x1 = bounds[k] if k < len(run) else right_x
            diffusion.append((strip, rules.snap(x0), rules.snap(x1), y0, y1))
            start = k

    # nodes: the run's two ends and one between each pair of lines
    length = lambda k: lines[k].l
    entries = [(gates[run[0]] - reach[run[0]], first.left, left_x, xs[0] - length(run[0]) / 2, widths[0])]
    for j in range(len(run) - 1):
        a, b = run[j], run[j + 1]
        x0 = xs[j] + length(a) / 2
        x1 = xs[j + 1] - length(b) / 2
        w = min(widths[j], widths[j + 1])
        entries.append((gates[a] + reach[a], lines[a].half(strip).right, x0, x1, w))
    entries.append((gates[run[-1]] + reach[run[-1]], last.right, xs[-1] + length(run[-1]) / 2, right_x, widths[-1]))
    for position, net, x0, x1, w in entries:
        nodes.append(Node(strip, position, net, rules.snap(x0), rules.snap(x1), round((x1 - x0) * w, 6), w))
