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


def test_buffer_routes_with_each_pin_on_a_track():
    grid, cell = buffer_grid()
    routes = route.route_cell(grid)
    for port in cell.signal_ports:
        (edge,) = [e for e in routes[port].edges if route.pin_node(port) in e]
        (li,) = [n for n in edge if n[0] == "li"]
        assert li[1] % 2 == 1
        (reserved,) = routes[port].reserved
        assert reserved[0] == "mc" and reserved[1] == li[1]


def test_buffer_nets_hold_no_conflicting_nodes():
    grid, _ = buffer_grid()
    routes = route.route_cell(grid)
    assert route.Router(grid.graph, grid.conflicts, grid.fixed).overlaps(routes) == []


def test_buffer_with_too_few_rounds_names_the_nets():
    grid, _ = buffer_grid()
    with pytest.raises(route.RouteError, match=r"still overlap after 1 rounds: \w+ and \w+"):
        route.route_cell(grid, rounds=1)


def test_a_cell_narrower_than_its_diffusion_is_refused():
    with pytest.raises(route.RouteError, match="outside the cell"):
        buffer_grid(sites=4)


def test_a_stalled_negotiation_stops_by_count():
    # a and b must share m, so the overlap count never falls after the first round
    g = graph([("a1", "m"), ("m", "a2"), ("b1", "m"), ("m", "b2")])
    fixed = {"a1": "a", "a2": "a", "b1": "b", "b2": "b"}
    nets = {"a": [{"a1"}, {"a2"}], "b": [{"b1"}, {"b2"}]}
    for stall in (2, 3):
        router = route.Router(g, alone(g), fixed, rounds=40, stall=stall)
        with pytest.raises(route.RouteError, match=rf"after {stall + 1} rounds") as caught:
            router.route(nets)
        assert router.rounds_used == stall + 1
        assert caught.value.positions == []


def test_overlaps_report_their_positions():
    g = graph([(("li", 1, 0), ("li", 2, 0)), (("li", 2, 0), ("li", 3, 0)), (("li", 5, 0), ("li", 2, 0)),
               (("li", 2, 0), ("li", 6, 0))])
    fixed = {("li", 1, 0): "a", ("li", 3, 0): "a", ("li", 5, 0): "b", ("li", 6, 0): "b"}
    with pytest.raises(route.RouteError) as caught:
        route.Router(g, alone(g), fixed, rounds=2).route(
            {"a": [{("li", 1, 0)}, {("li", 3, 0)}], "b": [{("li", 5, 0)}, {("li", 6, 0)}]})
    assert set(caught.value.positions) == {2}


# cuts that keep their spacing within one net, and li1 stubs

def test_one_net_keeps_spaced_nodes_apart_on_one_path():
    # the short way passes s1 then s2, which may not both be held; the long way is taken
    g = graph([("a1", "s1"), ("s1", "s2"), ("s2", "a2"), ("a1", "d1"), ("d1", "d2"), ("d2", "d3"), ("d3", "a2")])
    spaced = {"s1": {"s2"}, "s2": {"s1"}}
    routes = route.Router(g, alone(g), {"a1": "a", "a2": "a"}, spaced=spaced).route({"a": [{"a1"}, {"a2"}]})
    assert routes["a"].nodes == {"a1", "d1", "d2", "d3", "a2"}
    # without the rule the short way wins
    routes = route.Router(g, alone(g), {"a1": "a", "a2": "a"}).route({"a": [{"a1"}, {"a2"}]})
    assert routes["a"].nodes == {"a1", "s1", "s2", "a2"}


def test_one_net_keeps_spaced_nodes_apart_across_branches():
    # the first branch takes s1; the second may not take s2 beside it, and has no other way
    g = graph([("a1", "s1"), ("s1", "a2"), ("a1", "x"), ("x", "s2"), ("s2", "a3")])
    spaced = {"s1": {"s2"}, "s2": {"s1"}}
    with pytest.raises(route.RouteError, match="net a cannot be routed"):
        route.Router(g, alone(g), {"a1": "a", "a2": "a", "a3": "a"}, spaced=spaced).route(
            {"a": [{"a1"}, {"a2"}, {"a3"}]})


def test_cell_grid_spaces_mcons_a_position_and_a_track_apart():
    grid, _ = buffer_grid()
    near = grid.spaced[route.mc_node(5, 0)]
    assert route.mc_node(5, 1) in near and route.mc_node(6, 0) in near and route.mc_node(4, 1) in near
    assert route.mc_node(7, 0) not in near and route.mc_node(5, 3) not in near and route.mc_node(5, 0) not in near


def stub_routes(grid, net="s", i=12, level=3):
    routes = route.route_cell(grid)
    routes[net] = route.Route(net, {route.li_node(i, level)})
    return routes


def test_a_lone_li1_node_is_lengthened_to_a_free_side():
    grid, _ = buffer_grid(sites=8)
    routes = stub_routes(grid)
    route.widen_stubs(grid, routes)
    assert routes["s"].nodes == {route.li_node(12, 3), route.li_node(13, 3)}
    assert routes["s"].edges == {frozenset((route.li_node(12, 3), route.li_node(13, 3)))}


def test_a_lone_li1_node_takes_the_left_when_the_right_is_held():
    grid, _ = buffer_grid(sites=8)
    routes = stub_routes(grid)
    routes["t"] = route.Route("t", {route.li_node(14, 3)})
    route.widen_stubs(grid, routes)
    assert route.li_node(11, 3) in routes["s"].nodes and route.li_node(13, 3) not in routes["s"].nodes


def test_a_lone_li1_node_with_both_sides_held_asks_for_room():
    grid, _ = buffer_grid(sites=8)
    routes = stub_routes(grid)
    held = [(route.li_node(14, 3), route.li_node(15, 3)), (route.li_node(9, 3), route.li_node(10, 3))]
    routes["t"] = route.Route("t", {n for pair in held for n in pair}, {frozenset(pair) for pair in held})
    with pytest.raises(route.RouteError, match="s at 12") as caught:
        route.widen_stubs(grid, routes)
    assert caught.value.positions == [12]


def test_a_lone_node_on_the_pad_level_is_tall_enough():
    grid, _ = buffer_grid(sites=8)
    routes = stub_routes(grid, level=grid.geometry.pad_level)
    route.widen_stubs(grid, routes)
    assert routes["s"].nodes == {route.li_node(12, grid.geometry.pad_level)}
