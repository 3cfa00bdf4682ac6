"""The router on small grids, and the cell grid's geometry."""

from pathlib import Path

import networkx as nx
import pytest

from gistcellsynth import euler, fold, netlist, place, route, rules

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load()


def graph(edges, costs=None):
    g = nx.Graph()
    for a, b in edges:
        g.add_edge(a, b, cost=1.0)
    for node in g.nodes:
        g.nodes[node]["cost"] = (costs or {}).get(node, 1.0)
    return g


def alone(g):
    return {node: {node} for node in g.nodes}


# generic router

def test_two_nets_on_separate_paths():
    g = graph([("a1", "x"), ("x", "a2"), ("b1", "y"), ("y", "b2")])
    fixed = {"a1": "a", "a2": "a", "b1": "b", "b2": "b"}
    routes = route.Router(g, alone(g), fixed).route({"a": [{"a1"}, {"a2"}], "b": [{"b1"}, {"b2"}]})
    assert routes["a"].nodes == {"a1", "x", "a2"}
    assert routes["b"].nodes == {"b1", "y", "b2"}


def test_rip_up_moves_the_net_that_has_a_detour():
    # a is routed first and takes the short way through m, the only way b has
    edges = [("a1", "m"), ("m", "a2"), ("b1", "m"), ("m", "b2"),
             ("a1", "d1"), ("d1", "d2"), ("d2", "d3"), ("d3", "a2")]
    g = graph(edges)
    fixed = {"a1": "a", "a2": "a", "b1": "b", "b2": "b"}
    router = route.Router(g, alone(g), fixed)
    routes = router.route({"a": [{"a1"}, {"a2"}], "b": [{"b1"}, {"b2"}]})
    assert routes["a"].nodes == {"a1", "d1", "d2", "d3", "a2"}
    assert routes["b"].nodes == {"b1", "m", "b2"}
    assert router.rounds_used > 1


def test_nets_that_must_share_a_node_are_named():
    g = graph([("a1", "m"), ("m", "a2"), ("b1", "m"), ("m", "b2")])
    fixed = {"a1": "a", "a2": "a", "b1": "b", "b2": "b"}
    with pytest.raises(route.RouteError, match=r"still overlap after 3 rounds: a and b"):
        route.Router(g, alone(g), fixed, rounds=3).route({"a": [{"a1"}, {"a2"}], "b": [{"b1"}, {"b2"}]})


def test_a_net_walled_in_by_fixed_shapes_is_named():
    # b's only way passes a terminal of a, which no other net may touch
    g = graph([("b1", "a1"), ("a1", "b2"), ("a1", "a2")])
    fixed = {"a1": "a", "a2": "a", "b1": "b", "b2": "b"}
    with pytest.raises(route.RouteError, match=r"net b cannot be routed"):
        route.Router(g, alone(g), fixed).route({"a": [{"a1"}, {"a2"}], "b": [{"b1"}, {"b2"}]})


def test_conflicts_reach_beyond_the_node_itself():
    # x and y may not be held by two nets, so b takes the long way round
    g = graph([("a1", "x"), ("x", "a2"), ("b1", "y"), ("y", "b2"), ("b1", "z1"), ("z1", "z2"), ("z2", "b2")])
    conflicts = alone(g)
    conflicts["x"] = {"x", "y"}
    conflicts["y"] = {"x", "y"}
    fixed = {"a1": "a", "a2": "a", "b1": "b", "b2": "b"}
    routes = route.Router(g, conflicts, fixed).route({"a": [{"a1"}, {"a2"}], "b": [{"b1"}, {"b2"}]})
    assert routes["a"].nodes == {"a1", "x", "a2"}
    assert routes["b"].nodes == {"b1", "z1", "z2", "b2"}


def test_a_leaf_is_reached_once_and_never_passed_through():
    # the pin joins both halves cheaply, but a path may not run through it
    g = graph([("t1", "pin"), ("pin", "t2"), ("t1", "w1"), ("w1", "w2"), ("w2", "w3"), ("w3", "t2")])
    g.nodes["pin"]["leaf"] = True
    routes = route.Router(g, alone(g), {"t1": "n", "t2": "n"}).route({"n": [{"pin"}, {"t1"}, {"t2"}]})
    assert {"w1", "w2", "w3"} <= routes["n"].nodes
    assert sum(1 for e in routes["n"].edges if "pin" in e) == 1


def test_an_edge_reserves_its_nodes():
    g = graph([("a1", "a2"), ("b1", "r"), ("r", "b2"), ("b1", "s"), ("s", "b2")])
    g.edges["a1", "a2"]["reserve"] = ("r",)
    fixed = {"a1": "a", "a2": "a", "b1": "b", "b2": "b"}
    routes = route.Router(g, alone(g), fixed).route({"a": [{"a1"}, {"a2"}], "b": [{"b1"}, {"b2"}]})
    assert routes["a"].reserved == {"r"}
    assert "r" not in routes["b"].nodes


def test_a_terminal_off_the_grid_is_refused():
    g = graph([("a1", "a2")])
    with pytest.raises(route.RouteError, match="not on the grid"):
        route.Router(g, alone(g), {}).route({"a": [{"a1"}, {"missing"}]})


# cell grid geometry

def test_levels_by_hand():
    geo = route.geometry(TABLE)
    # N contacts and met1 track 0.51; gate contacts (0.845..1.015 with li.5) over track 0.85;
    # tracks 1.53 and 1.87 over the P strip; track 1.19 would sit 0.01 from the gate contacts
    assert [(lv.y0, lv.y1) for lv in geo.levels] == [
        (0.425, 0.595), (0.765, 1.095), (1.445, 1.615), (1.785, 1.955)]
    assert [geo.tracks[lv.track] for lv in geo.levels] == [0.51, 0.85, 1.53, 1.87]
    assert geo.pad_level == 1
    # 0.085 rail li1 + 0.17 li.3 + 0.08 li.5
    assert geo.n_licon == (0.335, 0.505)
    assert geo.n_li == (0.255, 0.595)
    # 1.095 + 0.17 + 0.08
    assert geo.p_licon_first == 1.345


@pytest.mark.parametrize("w, licons, span", [
    (0.42, [1.345], (1.265, 1.615)),
    (0.895, [1.345, 1.685], (1.265, 1.955)),
])
def test_p_contacts_by_width(w, licons, span):
    got, got_span = route.p_contact(TABLE, route.geometry(TABLE), w)
    assert got == pytest.approx(licons)
    assert got_span == pytest.approx(span)


def test_a_p_strip_too_narrow_for_a_contact_is_refused():
    with pytest.raises(route.RouteError, match="holds no contact"):
        route.p_contact(TABLE, route.geometry(TABLE), 0.3)


def buffer_grid(sites=None):
    cell = netlist.read(ROOT / "cells" / "gcs_buf_2.cdl", TABLE)
    lines = euler.order(place.pair(fold.fold_all(cell.devices, TABLE))).lines
    placed = place.place(lines, TABLE)
    return route.cell_grid(placed, cell.signal_ports, TABLE, sites), cell


def negotiated(grid):
    """The routes of the negotiation alone, before stubs and pins are widened."""
    return route.Router(grid.graph, grid.conflicts, grid.fixed, spaced=grid.spaced).route(grid.nets)


def test_buffer_routes_with_each_pin_on_a_track():
    grid, cell = buffer_grid()
    routes = negotiated(grid)
    for port in cell.signal_ports:
        (edge,) = [e for e in routes[port].edges if route.pin_node(port) in e]
        (li,) = [n for n in edge if n[0] == "li"]
        assert li[1] % 2 == 1
        (reserved,) = routes[port].reserved
        assert reserved[0] == "mc" and reserved[1] == li[1]


def test_buffer_nets_hold_no_conflicting_nodes():
    grid, _ = buffer_grid()
    routes = negotiated(grid)
    assert route.Router(grid.graph, grid.conflicts, grid.fixed).overlaps(routes) == []


def test_a_pin_with_one_landing_asks_for_room_beside_it():
    # at five sites the buffer's A lands only on the gate-contact track: n1 holds both sides
    # and the track above
    grid, _ = buffer_grid()
    routes = negotiated(grid)
    assert route.landings(grid, routes, "A") == [(3, 1, "track")]
    assert len(route.landings(grid, routes, "X")) >= 2
    with pytest.raises(route.RouteError, match="fewer than 2 free mcon landings: A at 3") as caught:
        route.widen_pins(grid, routes)
    assert caught.value.positions == [3]


def test_a_pin_with_a_free_neighbour_is_widened_to_two_landings():
    cell = netlist.read(ROOT / "cells" / "gcs_inv_1.cdl", TABLE)
    placed = place.place(euler.order(place.pair(fold.fold_all(cell.devices, TABLE))).lines, TABLE)
    grid = route.cell_grid(placed, cell.signal_ports, TABLE, 6)
    routes = negotiated(grid)
    pad = grid.geometry.pad_level
    track = grid.geometry.levels[pad].track
    # A's li1 cut back to the node its pin hangs on, and another net's wire on the track above
    (edge,) = [e for e in routes["A"].edges if route.pin_node("A") in e]
    (kept,) = [node for node in edge if node[0] == "li"]
    for node in [n for n in routes["A"].nodes if n[0] == "li" and n != kept]:
        routes["A"].nodes.discard(node)
        routes["A"].edges = {e for e in routes["A"].edges if node not in e}
    i = kept[1]
    routes["Z"] = route.Route("Z", {route.m1_node(j, track + 1) for j in (i - 1, i, i + 1)})
    assert len(route.landings(grid, routes, "A")) == 1
    before = {node for node in routes["A"].nodes if node[0] == "li"}
    route.widen_pins(grid, routes)
    assert len(route.landings(grid, routes, "A")) >= 2
    assert len({node for node in routes["A"].nodes if node[0] == "li"} - before) == 1
