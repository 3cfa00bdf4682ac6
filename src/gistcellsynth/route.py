"""In-cell router: li1, met1 and poly on a grid, A* per net, negotiated congestion.

Every net is routed alone by A* from the tree it has so far to its nearest unreached
terminal. Nets may overlap in early rounds at a price; after each round the price of
overlapping grid nodes rises, and the nets are ripped up and routed again, until no two nets
overlap or the round count runs out.
"""

from __future__ import annotations

import heapq
import itertools
import math
from collections import defaultdict
from dataclasses import dataclass, field
from typing import Hashable, Iterable

import networkx as nx

from .netlist import SUPPLIES
from .place import Placement
from .rules import Rules

Node = Hashable


class RouteError(ValueError):
    """A net the router cannot connect, named in the message, with the positions of any overlaps."""

    def __init__(self, message: str, positions: list[int] | None = None):
        super().__init__(message)
        self.positions = positions or []


class GridError(RouteError):
    """A cell or template the grid cannot hold at any order or width."""


@dataclass
class Route:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    reserved: set = field(default_factory=set)

    def occupied(self) -> set:
        return self.nodes | self.reserved


class Router:
    """Routes nets on a graph whose nodes carry a base cost and whose edges carry a cost.

    conflicts[v] holds the nodes that two different nets may not hold together with v
    (v itself included). fixed maps the nodes drawn before routing to their nets; no other net
    may touch a node in conflict with them. An edge may reserve nodes for the net that uses it.
    spaced[v] holds the nodes that not even one net may hold together with v (cuts that keep
    their spacing whatever their nets).
    """

    def __init__(self, graph: nx.Graph, conflicts: dict[Node, set[Node]], fixed: dict[Node, str],
                 rounds: int = 40, present: float = 0.5, growth: float = 1.4, history: float = 4.0,
                 stall: int = 8, spaced: dict[Node, set[Node]] | None = None):
        self.graph = graph
        self.spaced = spaced or {}
        self.conflicts = conflicts
        self.fixed = fixed
        self.rounds = rounds
        self.present_start = present
        self.growth = growth
        self.history_step = history
        self.stall = stall
        self.blocked: dict[Node, set[str]] = defaultdict(set)
        for node, net in fixed.items():
            for other in conflicts.get(node, {node}):
                self.blocked[other].add(net)
        self.rounds_used = 0
        # the graph read once: base costs, columns, leaves and edges in the graph's own order
        self._base = {node: data.get("cost", 1.0) for node, data in graph.nodes(data=True)}
        self._x = {node: data.get("x") for node, data in graph.nodes(data=True)}
        self._leaf = {node for node, data in graph.nodes(data=True) if data.get("leaf")}
        self._adj = {node: [(other, data.get("cost", 1.0), tuple(data.get("reserve", ())))
                            for other, data in graph.adj[node].items()] for node in graph.nodes}
        # watchers[u]: the nodes whose conflicts hold u, so a net on u counts against them
        self._watchers: dict[Node, list[Node]] = defaultdict(list)
        for node in graph.nodes:
            for other in conflicts.get(node, (node,)):
                self._watchers[other].append(node)
        self._near: dict[Node, dict[str, int]] = defaultdict(dict)

    # occupancy, kept with the count of each net on the conflicts of every node

    def _occupy(self, net: str, nodes, occupancy) -> None:
        for node in nodes:
            if net in occupancy[node]:
                continue
            occupancy[node].add(net)
            for watcher in self._watchers.get(node, (node,)):
                near = self._near[watcher]
                near[net] = near.get(net, 0) + 1

    def _vacate(self, net: str, nodes, occupancy) -> None:
        for node in nodes:
            if net not in occupancy[node]:
                continue
            occupancy[node].discard(net)
            for watcher in self._watchers.get(node, (node,)):
                near = self._near[watcher]
                near[net] -= 1
                if not near[net]:
                    del near[net]

    # costs

    def _usable(self, net: str, node: Node) -> bool:
        owners = self.blocked.get(node)
        return not owners or owners == {net}

    # one net

    def _search(self, net, sources, targets, history, present, own=()):
        xs = [self._x.get(t) for t in targets]
        plain = any(x is None for x in xs)
        estimates: dict = {}

        def estimate(node):
            x = self._x.get(node)
            if plain or x is None:
                return 0.0
            if x not in estimates:
                estimates[x] = min(abs(x - t) for t in xs)
            return estimates[x]

        # a node's cost: its base and history, raised for each other net on its conflicts
        blocked, fixed, near_of, base, adjacency = self.blocked, self.fixed, self._near, self._base, self._adj
        usable = lambda node: not blocked.get(node) or blocked[node] == {net}

        def node_cost(node):
            if fixed.get(node) == net:
                return 0.0
            near = near_of.get(node, ())
            others = len(near) - (1 if net in near else 0)
            return (base.get(node, 1.0) + history[node]) * (1.0 + present * others)

        # spaced nodes near the net's own, and near those on the way to the node being left
        spaced = self.spaced
        taken = set()
        for node in own:
            taken |= spaced.get(node, set())

        def too_near(node, reserve, came_from):
            for cut in (node, *reserve):
                if cut not in spaced:
                    continue
                if cut in taken:
                    return True
                step = came_from
                while step is not None:
                    if step in spaced[cut]:
                        return True
                    step = parent.get(step)
            return False

        counter = itertools.count()
        heap = []
        best = {}
        parent = {}
        leaves = {node for node in sources if node in self._leaf}
        for source in sorted(set(sources) - leaves, key=repr):
            best[source] = 0.0
            heapq.heappush(heap, (estimate(source), 0.0, next(counter), source))
        while heap:
            _, cost, _, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            if node in targets:
                path = [node]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            if node in self._leaf:
                continue
            for neighbour, edge_cost, reserve in adjacency[node]:
                if not usable(neighbour) or (reserve and not all(usable(r) for r in reserve)):
                    continue
                if spaced and too_near(neighbour, reserve, node):
                    continue
                step = edge_cost + node_cost(neighbour)
                for r in reserve:
                    step += node_cost(r)
                total = cost + step
                if total < best.get(neighbour, math.inf) - 1e-12:
                    best[neighbour] = total
                    parent[neighbour] = node
                    heapq.heappush(heap, (total + estimate(neighbour), total, next(counter), neighbour))
        return None

    def _route_net(self, net, groups, history, present) -> Route:
        route = Route(net)
        # a leaf (a pin) is reached once, at the end, so no two branches join through it
        groups = sorted((set(g) for g in groups), key=lambda g: any(n in self._leaf for n in g))
        for group in groups:
            for node in group:
                if node not in self.graph:
                    raise RouteError(f"net {net}: terminal {node} is not on the grid")
                if not self._usable(net, node):
                    raise RouteError(f"net {net}: terminal {node} touches another net's fixed shape")
        route.nodes |= groups[0]
        remaining = groups[1:]
        while remaining:
            targets = set().union(*remaining)
            path = self._search(net, route.nodes, targets, history, present, route.occupied())
            if path is None:
                missing = sorted(repr(sorted(g, key=repr)[0]) for g in remaining)
                raise RouteError(f"net {net} cannot be routed: no path to {', '.join(missing)}")
            for a, b in zip(path, path[1:]):
                route.edges.add(frozenset((a, b)))
                route.reserved.update(self.graph.edges[a, b].get("reserve", ()))
            route.nodes.update(path)
            reached = [g for g in remaining if path[-1] in g]
            for group in reached:
                route.nodes |= group
            remaining = [g for g in remaining if path[-1] not in g]
        return route

    # all nets

    def route(self, nets: dict[str, list[Iterable[Node]]]) -> dict[str, Route]:
        order = sorted(nets, key=lambda n: (-len(nets[n]), n))
        self._near = defaultdict(dict)
        history: dict[Node, float] = defaultdict(float)
        occupancy: dict[Node, set[str]] = defaultdict(set)
        routes: dict[str, Route] = {}
        present = self.present_start
        fewest, since = math.inf, 0
        for round_number in range(1, self.rounds + 1):
            self.rounds_used = round_number
            for net in order:
                if net in routes:
                    self._vacate(net, routes[net].occupied(), occupancy)
                routes[net] = self._route_net(net, nets[net], history, present)
                self._occupy(net, routes[net].occupied(), occupancy)
            overlaps = self.overlaps(routes)
            if not overlaps:
                return routes
            # a negotiation that has not lowered its overlaps for a while is given up early
            if len(overlaps) < fewest:
                fewest, since = len(overlaps), 0
            else:
                since += 1
                if since >= self.stall:
                    break
            for node in {node for node, _, _ in overlaps}:
                history[node] += self.history_step
            present *= self.growth
        overlaps = self.overlaps(routes)
        pairs = sorted({tuple(sorted((a, b))) for _, a, b in overlaps})
        positions = sorted(node[1] for node, _, _ in overlaps if len(node) > 1 and isinstance(node[1], int))
        raise RouteError(f"nets still overlap after {self.rounds_used} rounds: "
                         + ", ".join(f"{a} and {b}" for a, b in pairs), positions)

    def overlaps(self, routes: dict[str, Route]) -> list[tuple[Node, str, str]]:
        holder: dict[Node, set[str]] = defaultdict(set)
        for net, route in routes.items():
            for node in route.occupied():
                holder[node].add(net)
        found = []
        for node, nets in holder.items():
            for other in self.conflicts.get(node, (node,)):
                for a in nets:
                    for b in holder.get(other, ()):
                        if a < b:
                            found.append((node, a, b))
        return found


# the cell's grid

@dataclass(frozen=True)
class Level:
    """A horizontal li1 level: its y range and the met1 track an mcon on it lands on."""

    index: int
    y0: float
    y1: float
    track: int
    pad: bool = False


@dataclass
class Geometry:
    levels: list[Level]
    tracks: list[float]
    pad_level: int
    n_licon: tuple[float, float]
    n_li: tuple[float, float]
    p_licon_first: float

    def level_of_track(self, track: int) -> Level | None:
        return next((lv for lv in self.levels if lv.track == track), None)


def geometry(rules: Rules) -> Geometry:
    """li1 levels and contact heights that keep li.3 between any two levels."""
    r = rules
    half_li = r.li_width / 2
    rail_top = r.li1_rail_width / 2
    rail_bottom = r.height - r.li1_rail_width / 2
    tracks = list(r.free_met1_tracks)
    pcon0, pcon1 = r.pcon_y
    pad = (r.snap(pcon0 - r.li_enclose_licon_end), r.snap(pcon1 + r.li_enclose_licon_end))
    mcon_half = r.mcon_size / 2
    pad_track = next((k for k, t in enumerate(tracks) if pad[0] - 1e-9 <= t - mcon_half and t + mcon_half <= pad[1] + 1e-9), None)
    if pad_track is None:
        raise GridError("no met1 track lands an mcon inside the gate-contact li1")

    levels = [(pad[0], pad[1], pad_track, True)]
    for k, t in enumerate(tracks):
        if k == pad_track:
            continue
        y0, y1 = r.snap(t - half_li), r.snap(t + half_li)
        if y0 < rail_top + r.li_space - 1e-9 or y1 > rail_bottom - r.li_space + 1e-9:
            continue
        if y1 > pad[0] - r.li_space + 1e-9 and y0 < pad[1] + r.li_space - 1e-9:
            continue
        levels.append((y0, y1, k, False))
    levels.sort()
    for (a0, a1, *_), (b0, b1, *_) in zip(levels, levels[1:]):
        if b0 - a1 < r.li_space - 1e-9:
            raise GridError(f"li1 levels at {a0:g} and {b0:g} break li.3")
    built = [Level(i, y0, y1, t, p) for i, (y0, y1, t, p) in enumerate(levels)]
    pad_level = next(lv.index for lv in built if lv.pad)
    if pad_level == 0 or pad_level == len(built) - 1:
        raise GridError("the template leaves no li1 level beside a strip")

    # N contact: its li1 keeps li.3 from the VGND rail li1 and from the pad level
    n_li0 = r.snap(rail_top + r.li_space)
    n_licon0 = r.snap(n_li0 + r.li_enclose_licon_end)
    n_licon = (n_licon0, r.snap(n_licon0 + r.licon_size))
    below = built[pad_level - 1]
    n_li = (n_li0, max(below.y1, r.snap(n_licon[1] + r.li_enclose_licon_end)))
    if n_licon[0] < r.n_strip[0] + r.diff_enclose_licon_end - 1e-9 or n_licon[1] > r.n_strip[1] - r.diff_enclose_licon_end + 1e-9:
        raise GridError("no room for an N diffusion contact between the VGND rail and the gate contacts")
    if n_li[1] > built[pad_level].y0 - r.li_space + 1e-9:
        raise GridError("the N contact li1 comes too close to the gate contacts")
    p_licon_first = r.snap(built[pad_level].y1 + r.li_space + r.li_enclose_licon_end)
    return Geometry(built, tracks, pad_level, n_licon, n_li, p_licon_first)


def p_contact(rules: Rules, geo: Geometry, width: float) -> tuple[list[float], tuple[float, float]]:
    """Bottoms of the licons of a P contact over diffusion this wide, and the contact's li1 span."""
    r = rules
    bottom = r.p_strip[0]
    top_limit = bottom + width - r.diff_enclose_licon_end
    first = max(geo.p_licon_first, r.snap(bottom + r.diff_enclose_licon_end))
    licons = []
    y = first
    while y + r.licon_size <= top_limit + 1e-9:
        licons.append(r.snap(y))
        y += r.licon_size + r.licon_space
    if not licons:
        raise RouteError(f"a P diffusion {width:g} um wide holds no contact")
    li0 = r.snap(licons[0] - r.li_enclose_licon_end)
    li1 = r.snap(licons[-1] + r.licon_size + r.li_enclose_licon_end)
    for level in geo.levels[geo.pad_level + 1:]:
        if level.y0 < li1 + 1e-9 and level.y1 > li0:
            li1 = max(li1, level.y1)
    return licons, (li0, li1)


@dataclass
class CellGrid:
    graph: nx.Graph
    conflicts: dict
    fixed: dict
    nets: dict
    geometry: Geometry
    positions: int
    contacts: list  # (node, net, levels, licons, li span)
    ports: tuple
    spaced: dict = field(default_factory=dict)  # mcons that keep ct.2 even within one net


def li_node(i: int, level: int):
    return ("li", i, level)


def m1_node(i: int, track: int):
    return ("m1", i, track)


def po_node(i: int):
    return ("po", i)


def mc_node(i: int, track: int):
    return ("mc", i, track)


def pin_node(net: str):
    return ("pin", net)


COSTS = {"li": 1.0, "m1": 2.0, "mc": 1.0, "po": 1.5, "pin": 0.0}
EDGE_COSTS = {"li": 1.0, "li_up": 1.0, "m1": 2.0, "m1_up": 6.0, "mcon": 4.0, "po": 2.0, "licon": 1.0, "pin": 0.5}


def cell_grid(placement: Placement, ports: tuple[str, ...], rules: Rules, sites: int | None = None) -> CellGrid:
    geo = geometry(rules)
    sites = sites or placement.sites
    positions = 2 * sites
    graph = nx.Graph()
    levels = geo.levels
    tracks = range(len(geo.tracks))
    inside = range(1, positions)

    for i in inside:
        for lv in levels:
            graph.add_node(li_node(i, lv.index), cost=COSTS["li"], x=i)
        for t in tracks:
            graph.add_node(m1_node(i, t), cost=COSTS["m1"], x=i)
    for i in inside:
        for lv in levels:
            if i + 1 in inside:
                graph.add_edge(li_node(i, lv.index), li_node(i + 1, lv.index), cost=EDGE_COSTS["li"], kind="li")
            if lv.index + 1 < len(levels):
                graph.add_edge(li_node(i, lv.index), li_node(i, lv.index + 1), cost=EDGE_COSTS["li_up"], kind="li")
            graph.add_node(mc_node(i, lv.track), cost=COSTS["mc"], x=i)
            graph.add_edge(li_node(i, lv.index), mc_node(i, lv.track), cost=EDGE_COSTS["mcon"] / 2, kind="mcon")
            graph.add_edge(mc_node(i, lv.track), m1_node(i, lv.track), cost=EDGE_COSTS["mcon"] / 2, kind="mcon")
        for t in tracks:
            if i + 1 in inside:
                graph.add_edge(m1_node(i, t), m1_node(i + 1, t), cost=EDGE_COSTS["m1"], kind="m1")
            if t + 1 < len(geo.tracks):
                graph.add_edge(m1_node(i, t), m1_node(i, t + 1), cost=EDGE_COSTS["m1_up"], kind="m1")

    # poly in the channel, from one past the first gate to one past the last
    gates = placement.gates
    first, last = min(gates) - 1, max(gates) + 1
    for i in range(first, last + 1):
        graph.add_node(po_node(i), cost=COSTS["po"], x=i)
        if i > first:
            graph.add_edge(po_node(i - 1), po_node(i), cost=EDGE_COSTS["po"], kind="po")
        if i in inside:
            graph.add_edge(po_node(i), li_node(i, geo.pad_level), cost=EDGE_COSTS["licon"], kind="licon")

    # conflicts from the spacing rules: li1 levels keep li.3 apart, so only neighbours on
    # one level clash. On met1 a wire clashes with a wire or an mcon pad half a site away on
    # its own track; pads, 0.23 um tall, also clash with pads on the next track. Poly pads
    # clash with a neighbouring position.
    conflicts: dict = {}
    tracks_of = lambda t: [s for s in (t - 1, t, t + 1) if 0 <= s < len(geo.tracks)]
    pads_at = {n for n in graph.nodes if n[0] == "mc"}
    for node in graph.nodes:
        layer = node[0]
        if layer == "li":
            _, i, lv = node
            conflicts[node] = {li_node(j, lv) for j in (i - 1, i, i + 1) if j in inside}
        elif layer == "m1":
            _, i, t = node
            near = [j for j in (i - 1, i, i + 1) if j in inside]
            conflicts[node] = {m1_node(j, t) for j in near} | {mc_node(j, t) for j in near} & pads_at
        elif layer == "mc":
            _, i, t = node
            near = [j for j in (i - 1, i, i + 1) if j in inside]
            conflicts[node] = ({m1_node(j, t) for j in near}
                               | {mc_node(j, s) for j in near for s in tracks_of(t)} & pads_at)
        elif layer == "po":
            _, i = node
            conflicts[node] = {po_node(j) for j in (i - 1, i, i + 1) if first <= j <= last}

    # a gate too long for an unshifted foreign pad two positions off keeps the pad a position further
    half = rules.site_width / 2
    for line, g in zip(placement.lines, gates):
        reach = math.ceil(rules.pad_clearance(0.0, line.l) / half - 1e-9) - 1
        if reach > 1:
            near = {po_node(j) for j in range(g - reach, g + reach + 1) if first <= j <= last}
            conflicts[po_node(g)] |= near
            for other in near:
                conflicts[other].add(po_node(g))

    fixed: dict = {}
    terminals: dict[str, list[set]] = defaultdict(list)
    for line, g in zip(placement.lines, gates):
        node = po_node(g)
        if node in fixed and fixed[node] != line.gate:
            raise RouteError(f"two gates at one position {g}")
        fixed[node] = line.gate
        if line.gate in SUPPLIES:
            raise GridError(f"a gate on {line.gate} needs a route to a rail, which the router has not got")
        terminals[line.gate].append({node})

    # which diffusion nodes need a contact: every node of a net with another terminal
    counts: dict[str, int] = defaultdict(int)
    for node in placement.nodes:
        counts[node.net] += 1
    for line in placement.lines:
        counts[line.gate] += 1
    for port in ports:
        counts[port] += 1

    contacts = []
    for node in placement.nodes:
        if node.net not in SUPPLIES and counts[node.net] < 2:
            continue
        if node.position not in inside:
            raise RouteError(f"diffusion node {node.net} lies outside the cell")
        if node.strip == "n":
            if node.net == "VPWR":
                raise GridError("N diffusion on VPWR needs a route to the far rail, which the router has not got")
            levels_held = [geo.pad_level - 1] if node.net != "VGND" else [lv.index for lv in levels[:geo.pad_level]]
            licons = [geo.n_licon[0]]
            span = geo.n_li if node.net != "VGND" else (0.0, geo.n_li[1])
        else:
            if node.net == "VGND":
                raise GridError("P diffusion on VGND needs a route to the far rail, which the router has not got")
            licons, span = p_contact(rules, geo, node.width)
            held = [lv.index for lv in levels[geo.pad_level + 1:] if lv.y0 < span[1] - 1e-9 and lv.y1 > span[0] + 1e-9]
            if node.net == "VPWR":
                held = [lv.index for lv in levels[geo.pad_level + 1:]]
                span = (span[0], rules.height)
            levels_held = held
        group = set()
        for lv in levels_held:
            key = li_node(node.position, lv)
            if key in fixed and fixed[key] != node.net:
                raise RouteError(f"contacts of {fixed[key]} and {node.net} meet at position {node.position}")
            fixed[key] = node.net
            group.add(key)
        contacts.append((node, licons, span, group))
        if node.net not in SUPPLIES:
            terminals[node.net].append(group)

    for port in ports:
        if port in SUPPLIES:
            continue
        pin = pin_node(port)
        graph.add_node(pin, cost=COSTS["pin"], leaf=True)
        conflicts[pin] = {pin}
        for i in inside:
            if i % 2 == 0:
                continue
            for lv in levels:
                graph.add_edge(li_node(i, lv.index), pin, cost=EDGE_COSTS["pin"], kind="pin",
                               reserve=(mc_node(i, lv.track),))
        terminals[port].append({pin})

    nets = {net: groups for net, groups in terminals.items() if len(groups) > 1}
    # ct.2 holds between any two mcons, so one net may not hold two that clash either
    spaced = {node: {other for other in conflicts[node] if other[0] == "mc" and other != node}
              for node in pads_at}
    return CellGrid(graph, conflicts, fixed, nets, geo, positions, contacts, ports, spaced)


ROUNDS = 40


def route_cell(grid: CellGrid, rounds: int = ROUNDS) -> dict[str, Route]:
    return route_counted(grid, rounds)[0]


def route_counted(grid: CellGrid, rounds: int = ROUNDS) -> tuple[dict[str, Route], int]:
    """The routes and the number of rounds the negotiation took."""
    router = Router(grid.graph, grid.conflicts, grid.fixed, rounds=rounds, spaced=grid.spaced)
    routes = router.route(grid.nets)
    widen_stubs(grid, routes)
    widen_pins(grid, routes)
    return routes, router.rounds_used


def widen_stubs(grid: CellGrid, routes: dict[str, Route]) -> None:
    """Lengthen each lone li1 node (one level tall, no li1 neighbour) by a position, for li.6.

    A node on a level 0.17 um tall is 0.17 x 0.17 um, under li.6's 0.0561 um2; with the next
    position it is 0.40 x 0.17. The pad level is tall enough alone. Where neither side is free
    of other nets, the cell needs room there.
    """
    geo = grid.geometry
    holder = _holders(grid, routes)
    fixed = set(grid.fixed)
    stuck = []
    for net, route in sorted(routes.items()):
        joined = {node for edge in route.edges for node in edge
                  if all(end[0] == "li" for end in edge)}
        for node in sorted(route.nodes, key=repr):
            if node[0] != "li" or node in fixed or node in joined or geo.levels[node[2]].pad:
                continue
            _, i, level = node
            for side in (i + 1, i - 1):
                step, beyond = li_node(side, level), li_node(2 * side - i, level)
                if step not in grid.graph:
                    continue
                if holder[step] - {net} or (beyond in grid.graph and holder[beyond] - {net}):
                    continue
                route.nodes.add(step)
                route.edges.add(frozenset((node, step)))
                holder[step].add(net)
                break
            else:
                stuck.append((net, i))
    if stuck:
        raise RouteError("li1 stubs under li.6 with no room beside them: "
                         + ", ".join(f"{net} at {i}" for net, i in stuck), [i for _, i in stuck])


# pins a block router can reach in two places

PIN_LANDINGS = 2


def landings(grid: CellGrid, routes: dict[str, Route], net: str, holder: dict | None = None) -> list[tuple[int, int, str]]:
    """Where a block router can land an mcon on the net's li1: (position, track, where).

    The mcon's met1 must be clear of every other net, and met1 must be able to leave it along
    its track to one side, or the landing is boxed in. The gate-contact level is tall enough
    for two more mcons above its track (where "centre" and "top"), as OpenROAD's pin access
    counts them, where the next track up is clear of other nets beside the position too.
    """
    holder = holder if holder is not None else _holders(grid, routes)
    geo = grid.geometry
    # past the cell's side nothing of the cell lies, so met1 there is clear
    clear = lambda node: node not in grid.graph or not any(holder.get(other, set()) - {net}
                                                           for other in grid.conflicts.get(node, (node,)))
    found = []
    for node in sorted(routes[net].nodes, key=repr):
        if node[0] != "li":
            continue
        _, i, level = node
        track = geo.levels[level].track
        if not (clear(mc_node(i, track)) and (clear(m1_node(i - 1, track)) or clear(m1_node(i + 1, track)))):
            continue
        found.append((i, track, "track"))
        above = track + 1
        if geo.levels[level].pad and above < len(geo.tracks) and all(clear(m1_node(j, above)) for j in (i - 1, i, i + 1)):
            found += [(i, track, "centre"), (i, track, "top")]
    return found


def widen_pins(grid: CellGrid, routes: dict[str, Route]) -> None:
    """Lengthen the li1 of each port that offers fewer than PIN_LANDINGS landings by a free
    position beside it, on its level or at its position on the next level, while that adds one.
    Where that is not enough, the cell needs room beside the pin."""
    holder = _holders(grid, routes)
    short = []
    for port in sorted(grid.ports):
        if port in SUPPLIES or port not in routes:
            continue
        route = routes[port]
        for _ in range(PIN_LANDINGS):
            have = len(landings(grid, routes, port, holder))
            if have >= PIN_LANDINGS or not _grow_pin(grid, routes, port, holder, have):
                break
        if len(landings(grid, routes, port, holder)) < PIN_LANDINGS:
            short.append((port, min(n[1] for n in route.nodes if n[0] == "li")))
    if short:
        raise RouteError(f"pins with fewer than {PIN_LANDINGS} free mcon landings: "
                         + ", ".join(f"{port} at {i}" for port, i in short), [i for _, i in short])


def _grow_pin(grid: CellGrid, routes: dict[str, Route], port: str, holder: dict, have: int) -> bool:
    """Add the first free li1 position beside the port's li1 that gives it more than have
    landings; whether one was found."""
    route = routes[port]
    for node in sorted((n for n in route.nodes if n[0] == "li"), key=repr):
        _, i, level = node
        for step in (li_node(i + 1, level), li_node(i - 1, level), li_node(i, level + 1), li_node(i, level - 1)):
            if step not in grid.graph or holder.get(step) or step in grid.fixed:
                continue
            if any(holder.get(other, set()) - {port} for other in grid.conflicts.get(step, (step,))):
                continue
            route.nodes.add(step)
            holder[step].add(port)
            if len(landings(grid, routes, port, holder)) > have:
                route.edges.add(frozenset((node, step)))
                return True
            route.nodes.discard(step)
            holder[step].discard(port)
    return False


def _holders(grid: CellGrid, routes: dict[str, Route]) -> dict:
    holder: dict = defaultdict(set)
    for net, route in routes.items():
        for node in route.occupied():
            holder[node].add(net)
    for node, net in grid.fixed.items():
        holder[node].add(net)
    return holder
