"""Netlist to row-cell layout, and the physical cells drawn from the table."""

from __future__ import annotations

import heapq
import math
from collections import Counter, defaultdict
from dataclasses import dataclass

from . import euler, pins
from .draw import Drawing, Rect, graded_offsets
from .fold import FoldError, fold_all
from .netlist import SUPPLIES, Cell
from .place import PlaceError, Placement, pair, place
from .route import CellGrid, GridError, Route, RouteError, cell_grid, route_counted
from .rules import Rules


class SynthError(ValueError):
    """A cell the synthesiser cannot lay out, with the reason."""


PHYSICAL = {"gcs_tap_1": 2, "gcs_fill_1": 1, "gcs_fill_2": 2}


def physical(name: str, rules: Rules) -> Drawing:
    if name not in PHYSICAL:
        raise SynthError(f"{name} is not a physical cell ({', '.join(sorted(PHYSICAL))})")
    width = rules.tap_cell_width if name == "gcs_tap_1" else PHYSICAL[name] * rules.site_width
    drawing = Drawing(name, rules, width)
    if name == "gcs_tap_1":
        _tap(drawing)
    else:
        drawing.frame()
    return drawing


def _tap(drawing: Drawing) -> None:
    """A ptap under VGND and an ntap under VPWR, each strapped to its rail."""
    r = drawing.rules
    w, h = drawing.width, r.height
    drawing.frame(tap=True)

    # Implants: the neighbours' nsdm and psdm run on along each rail in a band that
    # straddles the row edge, and each tap implant keeps nsdm.1 from the neighbours'
    # same implant, so no two implants of one kind meet corner to corner.
    band = r.implant_space / 2
    drawing.rect("nsdm", 0, -band, w, band)
    drawing.rect("psdm", 0, h - band, w, h + band)
    psdm = drawing.rect("psdm", 0, band, w, r.implant_y - r.implant_space)
    nsdm = drawing.rect("nsdm", 0, r.implant_y + r.implant_space, w, h - band)

    x0, x1 = r.diff_edge_margin, w - r.diff_edge_margin
    ptap = (psdm.y0 + r.implant_enclose_diff, psdm.y1 - r.implant_enclose_diff)
    ntap = (nsdm.y0 + r.implant_enclose_diff, nsdm.y1 - r.implant_enclose_diff)
    for (y0, y1), rail in ((ptap, 0.0), (ntap, h)):
        drawing.rect("tap", x0, y0, x1, y1)
        strap = drawing.tap_contact(w / 2, y0, y1)
        drawing.stretch(strap, rail)


# Orders with the fewest breaks tried first, each at its own width. Where none routes, the
# FEWEST_KEPT of them with the lowest euler.router_cost and the annealed orders of lowest cost,
# ROUTER_ORDERS in all, are tried narrowest placement first, a site of room going in where the
# router was crowded after each failure, up to TRIES placements in all.
ORDERS_TRIED = 8
ROUTER_ORDERS = 6
FEWEST_KEPT = 2
TRIES = 120


@dataclass
class Synthesis:
    ordering: euler.Ordering
    placement: Placement
    grid: CellGrid
    routes: dict[str, Route]
    sites: int
    rounds: int
    tries: int


def synthesise(cell: Cell, rules: Rules) -> Synthesis:
    """Fold, pair, order, place and route one cell."""
    if not cell.devices:
        raise SynthError(f"{_where(cell)}: no devices; physical cells are drawn from the table")
    try:
        units = pair(fold_all(cell.devices, rules))
        ordering = euler.order(units, alternatives=ORDERS_TRIED)
    except (FoldError, PlaceError, euler.OrderError) as error:
        raise SynthError(f"{_where(cell, error)}: {error}") from None

    failures: list[Exception] = []

    def attempt(lines, spread, placement=None):
        """The synthesis, or the boundary where room should go next (None: no room helps)."""
        try:
            placement = placement or place(lines, rules, spread)
        except PlaceError as error:
            failures.append(error)
            return None, None
        try:
            grid = cell_grid(placement, cell.signal_ports, rules)
            routes, rounds = route_counted(grid)
        except GridError as error:
            raise SynthError(f"{_where(cell)}: {error}") from None
        except RouteError as error:
            failures.append(error)
            return None, _crowded(placement, error.positions)
        near = _pads_near_gates(placement, routes, rules)
        if near:
            failures.append(RouteError(f"gate contacts at positions {', '.join(map(str, near))} come within "
                                       "poly.2 of a neighbouring gate", near))
            return None, _crowded(placement, near)
        return Synthesis(ordering, placement, grid, routes, placement.sites, rounds, len(failures) + 1), None

    # every order with the fewest breaks at its own width
    fewest, grown = {}, {}
    for lines in ordering.candidates:
        done, boundary = attempt(lines, {})
        if done is not None:
            return done
        if boundary is not None:
            key = euler.order_key(lines)
            fewest[key], grown[key] = lines, {boundary: 1}

    # then the orders that route best, narrowest first, with room where the router was crowded
    annealed = {euler.order_key(lines): lines for lines in euler.annealed(units)}
    pool = {**annealed, **fewest}
    kept = _kept(list(fewest), list(annealed), lambda key: euler.router_cost(pool[key]))
    entries: list = []
    for k, key in enumerate(kept):
        _push(entries, pool[key], grown.get(key, {}), k, rules)
    while entries and len(failures) < TRIES:
        _, k, _, lines, spread, placement = heapq.heappop(entries)
        done, boundary = attempt(lines, spread, placement)
        if done is not None:
            return done
        if boundary is not None:
            more = dict(spread)
            more[boundary] = more.get(boundary, 0) + 1
            _push(entries, lines, more, k, rules)
    raise SynthError(f"{_where(cell)}: no placement routed in {len(failures)} tries; {failures[0]}")


def _kept(fewest: list, annealed: list, cost) -> list:
    """The FEWEST_KEPT orders of fewest breaks with the lowest cost, then annealed ones of lowest
    cost that are not among them, ROUTER_ORDERS in all, lowest cost first within each part."""
    kept = sorted(fewest, key=cost)[:FEWEST_KEPT]
    kept += [key for key in sorted(annealed, key=cost) if key not in kept][:ROUTER_ORDERS - len(kept)]
    return kept


def _push(entries: list, lines, spread: dict[int, int], rank: int, rules: Rules) -> None:
    """Queue a placement by its width, then by the rank of its order."""
    try:
        placement = place(lines, rules, spread)
    except PlaceError:
        return
    # an order's placements form one chain, so width, rank and room never tie
    heapq.heappush(entries, (placement.sites, rank, tuple(sorted(spread.items())), lines, spread, placement))


def _crowded(placement: Placement, positions: list[int]) -> int:
    """The boundary between lines nearest the position where most overlaps lie."""
    gates = placement.gates
    if len(gates) < 2:
        return 1
    counts = Counter(positions)
    where = max(counts, key=lambda p: (counts[p], -p)) if counts else gates[len(gates) // 2]
    return min(range(1, len(gates)), key=lambda k: (abs(gates[k - 1] + gates[k] - 2 * where), k))


def _where(cell: Cell, error: Exception | None = None) -> str:
    """The file, the line where the error names one, and the cell, as a refusal starts."""
    line = getattr(error, "line", None)
    return f"{cell.path}:{line}: {cell.name}" if line else f"{cell.path}: {cell.name}"


def build(cell: Cell, rules: Rules, listed: dict[str, str] | None = None) -> Drawing:
    """Fold, pair, order, place, route and draw one cell."""
    return build_with(cell, rules, listed)[0]


def build_with(cell: Cell, rules: Rules, listed: dict[str, str] | None = None) -> tuple[Drawing, Synthesis]:
    """The drawn cell and the synthesis it came from; listed holds the cell list's pin directions."""
    # directions first, so that a port of unknown direction is refused before the synthesis
    directions = pins.directions(cell, listed)
    done = synthesise(cell, rules)
    try:
        return draw_cell(cell, done.placement, done.grid, done.routes, rules, done.sites, directions), done
    except SynthError as error:
        raise SynthError(f"{_where(cell)}: {error}") from None


def draw_cell(cell: Cell, placement: Placement, grid: CellGrid, routes: dict[str, Route],
              rules: Rules, sites: int, directions: dict[str, str] | None = None) -> Drawing:
    r = rules
    geo = grid.geometry
    half = r.site_width / 2
    directions = directions if directions is not None else pins.directions(cell)
    drawing = Drawing(cell.name, r, sites * r.site_width)
    drawing.ports = list(cell.ports)
    drawing.frame()
    x_of = lambda i: round(i * half, 6)
    by_net: dict[str, dict[str, list[Rect]]] = defaultdict(lambda: defaultdict(list))

    def add(net: str, layer: str, x0, y0, x1, y1) -> Rect:
        box = tuple(sorted((r.snap(x0), r.snap(x1)))) + tuple(sorted((r.snap(y0), r.snap(y1))))
        for shape in by_net[net][layer]:
            if (shape.x0, shape.x1, shape.y0, shape.y1) == box:
                return shape
        shape = drawing.rect(layer, x0, y0, x1, y1)
        by_net[net][layer].append(shape)
        return shape

    # diffusion and gates
    for _, x0, x1, y0, y1 in placement.diffusion:
        drawing.diffusion(x0, x1, y0, y1)
    strap = r.pad_poly_y
    for line, g in zip(placement.lines, placement.gates):
        bottom = (r.n_strip[1] - line.n.w - r.poly_endcap) if line.n else strap[0]
        top = (r.p_strip[0] + line.p.w + r.poly_endcap) if line.p else strap[1]
        shape = drawing.gate(x_of(g), bottom, top, line.l)
        by_net[line.gate]["poly"].append(shape)
        area = sum(h.w for h in (line.n, line.p) if h is not None) * line.l
        drawing.antenna_gate[line.gate] = round(drawing.antenna_gate.get(line.gate, 0.0) + area, 6)
    for node in placement.nodes:
        if node.net not in SUPPLIES:
            drawing.antenna_diff[node.net] = round(drawing.antenna_diff.get(node.net, 0.0) + node.area, 6)

    # diffusion contacts and supply straps
    for node, licons, (y0, y1), _ in grid.contacts:
        x = x_of(node.position)
        for bottom in licons:
            drawing.rect("licon1", x - r.licon_size / 2, bottom, x + r.licon_size / 2, bottom + r.licon_size)
        add(node.net, "li1", x - r.li_width / 2, y0, x + r.li_width / 2, y1)

    # pads, with graded offsets along runs of neighbouring pads
    pads = _pads(routes)
    offsets = _pad_offsets(pads, r)
    near = _pads_near_gates(placement, routes, r)
    if near:
        raise SynthError(f"gate contacts at positions {', '.join(map(str, near))} come within poly.2 of a neighbouring gate")
    if pads:
        drawing.npc_band()
    for position, net in pads:
        offset = offsets[position]
        x = x_of(position)
        by_net[net]["li1"].append(drawing.poly_contact(x, offset))
        if offset:
            # a shifted pad still covers its own track, where mcons land
            level = geo.levels[geo.pad_level]
            add(net, "li1", min(x, x + offset) - r.li_width / 2, level.y0,
                max(x, x + offset) + r.li_width / 2, level.y1)

    # routed wires
    for net, route in sorted(routes.items()):
        fixed = {node for node, owner in grid.fixed.items() if owner == net}
        for node in sorted(route.nodes, key=repr):
            if node[0] == "li" and node not in fixed:
                level = geo.levels[node[2]]
                add(net, "li1", x_of(node[1]) - r.li_width / 2, level.y0, x_of(node[1]) + r.li_width / 2, level.y1)
        for edge in sorted(route.edges, key=lambda e: sorted(map(repr, e))):
            a, b = sorted(edge, key=repr)
            kinds = {a[0], b[0]}
            if kinds == {"li"}:
                _li_edge(add, net, a, b, geo, r, x_of)
            elif kinds == {"m1"}:
                _m1_edge(add, net, a, b, geo, r, x_of)
            elif kinds == {"po"}:
                i, j = sorted((a[1], b[1]))
                add(net, "poly", x_of(i) - r.poly_width / 2, strap[0], x_of(j) + r.poly_width / 2, strap[1])
            elif kinds == {"mc", "m1"}:
                mc = a if a[0] == "mc" else b
                by_net[net]["met1"].append(drawing.mcon(x_of(mc[1]), geo.tracks[mc[2]]))

    # same-net neighbours that no edge joins would leave a notch, so they are joined
    for net, route in sorted(routes.items()):
        for kind, x0, y0, x1, y1 in _joins(route, grid, pads, r, x_of):
            add(net, kind, x0, y0, x1, y1)
    for net, layers in sorted(by_net.items()):
        for x0, y0, x1, y1 in _li_column_joins(layers["li1"], r):
            add(net, "li1", x0, y0, x1, y1)

    # pins: every li1 shape of a port's net, and its met1, which a block router must not
    # take for an obstruction beside the pin's own mcon landing
    for port in cell.signal_ports:
        shapes = by_net.get(port, {}).get("li1", [])
        if not shapes:
            raise SynthError(f"port {port} was not routed to a pin")
        for layer in ("li1", "met1"):
            for shape in sorted(by_net[port][layer], key=lambda s: (s.x0, s.y0, s.x1, s.y1)):
                drawing.pin(port, layer, shape, direction=directions[port])
    return drawing


def _li_edge(add, net, a, b, geo, r, x_of):
    if a[1] == b[1]:
        low, high = sorted((geo.levels[a[2]], geo.levels[b[2]]), key=lambda lv: lv.y0)
        x = x_of(a[1])
        add(net, "li1", x - r.li_width / 2, low.y0, x + r.li_width / 2, high.y1)
    else:
        level = geo.levels[a[2]]
        i, j = sorted((a[1], b[1]))
        add(net, "li1", x_of(i) - r.li_width / 2, level.y0, x_of(j) + r.li_width / 2, level.y1)


def _m1_edge(add, net, a, b, geo, r, x_of):
    half = r.met1_width / 2
    if a[1] == b[1]:
        x = x_of(a[1])
        y0, y1 = sorted((geo.tracks[a[2]], geo.tracks[b[2]]))
        add(net, "met1", x - half, y0 - half, x + half, y1 + half)
    else:
        y = geo.tracks[a[2]]
        i, j = sorted((a[1], b[1]))
        add(net, "met1", x_of(i) - half, y - half, x_of(j) + half, y + half)


def _pads(routes: dict[str, Route]) -> list[tuple[int, str]]:
    """The position and net of every gate contact."""
    return sorted({(a[1], net) for net, route in routes.items() for edge in route.edges
                   for a in edge if a[0] == "po" and any(b[0] == "li" for b in edge)})


def _pads_near_gates(placement: Placement, routes: dict[str, Route], rules: Rules) -> list[int]:
    """Positions of graded pads that come within poly.2 of another net's gate line.

    A gate over 0.15 um leaves less room beside it than the table's grading assumes.
    """
    pads = _pads(routes)
    try:
        offsets = _pad_offsets(pads, rules)
    except SynthError:
        return [position for position, _ in pads]
    half = rules.site_width / 2
    near = set()
    for position, net in pads:
        x = position * half + offsets[position]
        for line, g in zip(placement.lines, placement.gates):
            if line.gate == net or g == position:
                continue
            if abs(g * half - x) < rules.pad_clearance(0.0, line.l) - 1e-9:
                near.add(position)
    return sorted(near)


def _pad_offsets(pads: list[tuple[int, str]], rules: Rules) -> dict[int, float]:
    """Graded offsets for runs of pads of different nets one contacted pitch apart."""
    offsets = {}
    run: list[tuple[int, str]] = []
    for position, net in pads + [(None, None)]:
        joined = (run and position is not None and position - run[-1][0] == 2 and net != run[-1][1])
        if run and not joined:
            try:
                shifts = graded_offsets(len(run), rules)
            except ValueError as error:
                raise SynthError(f"gate contacts at positions {run[0][0]} to {run[-1][0]}: {error}") from None
            for (p, _), shift in zip(run, shifts):
                offsets[p] = shift
            run = []
        if position is not None:
            run.append((position, net))
    return offsets


def _li_column_joins(shapes: list[Rect], r: Rules) -> list[tuple[float, float, float, float]]:
    """Join neighbouring li1 columns of one net wherever both run side by side.

    Columns sit half a site apart, so two li1 columns of one net that overlap in y leave a
    0.06 um slot between them unless something bridges it.
    """
    half = r.site_width / 2
    cover: dict[int, list[tuple[float, float]]] = defaultdict(list)
    bridge: dict[int, list[tuple[float, float]]] = defaultdict(list)
    for shape in shapes:
        first = math.ceil((shape.x0 + r.li_width / 2) / half - 1e-6)
        last = math.floor((shape.x1 - r.li_width / 2) / half + 1e-6)
        for column in range(first, last + 1):
            cover[column].append((shape.y0, shape.y1))
            if column < last:
                bridge[column].append((shape.y0, shape.y1))
    fills = []
    for column in sorted(cover):
        for a0, a1 in cover[column]:
            for b0, b1 in cover.get(column + 1, ()):
                low, high = max(a0, b0), min(a1, b1)
                if high <= low + 1e-9:
                    continue
                if any(c0 <= low + 1e-9 and high <= c1 + 1e-9 for c0, c1 in bridge[column]):
                    continue
                fills.append((column * half - r.li_width / 2, low, (column + 1) * half + r.li_width / 2, high))
    return list(dict.fromkeys(fills))


def _joins(route: Route, grid: CellGrid, pads, r: Rules, x_of):
    """Rectangles that join same-net nodes lying within each other's spacing but not joined by an edge."""
    geo = grid.geometry
    nodes = route.nodes
    edges = route.edges
    mcons = {("m1", n[1], n[2]) for n in nodes if n[0] == "mc"}
    padded = {p for p, net in pads if net == route.net}
    found = []
    for node in sorted(nodes, key=repr):
        if node[0] == "m1":
            _, i, t = node
            # a wire of the net half a site from one of its mcon pads leaves a 0.015 um slot,
            # which is closed over the height the two share
            pad_y = r.mcon_size / 2 + r.met1_enclose_mcon
            wire_y = r.met1_width / 2
            below = pad_y if frozenset((node, ("m1", i, t - 1))) in edges else wire_y
            above = pad_y if frozenset((node, ("m1", i, t + 1))) in edges else wire_y
            for j in (i - 1, i + 1):
                if ("m1", j, t) in mcons and node not in mcons and (below, above) != (wire_y, wire_y):
                    near, far = sorted((x_of(i), x_of(j)))
                    found.append(("met1", near, geo.tracks[t] - below, far, geo.tracks[t] + above))
            for other in (("m1", i + 1, t), ("m1", i, t + 1), ("m1", i + 1, t + 1), ("m1", i - 1, t + 1)):
                if other not in nodes or frozenset((node, other)) in edges:
                    continue
                if other[2] != t and not (node in mcons and other in mcons):
                    continue
                a, b = sorted((node, other))
                half_x = r.mcon_size / 2 + r.met1_enclose_mcon_end
                half_y = r.mcon_size / 2 + r.met1_enclose_mcon
                found.append(("met1", x_of(a[1]) - half_x, geo.tracks[min(a[2], b[2])] - half_y,
                              x_of(b[1]) + half_x, geo.tracks[max(a[2], b[2])] + half_y))
        elif node[0] == "po":
            _, i = node
            joined = lambda j: frozenset((("po", j), ("po", j + 1))) in edges
            far = None
            if ("po", i + 1) in nodes and not joined(i):
                far = i + 1
            elif (("po", i + 2) in nodes and i in padded and i + 2 in padded
                  and not (joined(i) and joined(i + 1))):
                far = i + 2
            if far is not None:
                found.append(("poly", x_of(i) - r.poly_width / 2, r.pad_poly_y[0],
                              x_of(far) + r.poly_width / 2, r.pad_poly_y[1]))
    return found
