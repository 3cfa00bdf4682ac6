"""Column order: the synthesiser against brute force, the bounds on worked examples, and refusals."""

import random
import re
from pathlib import Path

import pytest

from gistcellsynth import euler, fold, netlist, place, rules, synth
from gistcellsynth.netlist import Device

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load()
CASES = sorted((ROOT / "tests" / "cases" / "chains").glob("*.cdl")) + \
    sorted((ROOT / "tests" / "cases" / "ordering").glob("*.cdl"))
FLOPS = ["gcs_dff_1", "gcs_dedff_1", "gcs_dff2_1"]

# cases of up to six columns where the synthesiser's break count differs from brute force
MISSES: dict[str, str] = {}


def units_of(path: Path):
    cell = netlist.read(path, TABLE)
    return place.pair(fold.fold_all(cell.devices, TABLE))


def units_from(text: str):
    cell = netlist.parse(text, TABLE, "case.cdl")
    return place.pair(fold.fold_all(cell.devices, TABLE))


SMALL = [path for path in CASES if len(units_of(path)) <= 6]


def inverters(count: int, chained: bool = False) -> str:
    """count inverters, each on its own output, or each driving the next."""
    ins = [f"A{k}" for k in range(count)]
    outs = [f"Y{k}" for k in range(count)]
    if chained:
        ins = ["A"] + [f"y{k}" for k in range(count - 1)]
        outs = [f"y{k}" for k in range(count - 1)] + ["Y"]
    ports = sorted(set(ins + outs) - {f"y{k}" for k in range(count)})
    lines = [f".SUBCKT inverters {' '.join(ports)} VGND VNB VPB VPWR"]
    for k, (a, y) in enumerate(zip(ins, outs)):
        lines.append(f"MN{k} {y} {a} VGND VNB nfet_01v8_lvt W=0.42 L=0.15")
        lines.append(f"MP{k} {y} {a} VPWR VPB pfet_01v8 W=0.895 L=0.15")
    return "\n".join(lines + [".ENDS", ""])


# the synthesiser against brute force

def test_enough_cases():
    assert len(CASES) >= 12
    assert len(SMALL) >= 12


@pytest.mark.parametrize("path", SMALL, ids=lambda p: p.stem)
def test_synthesiser_matches_brute_force(path):
    if path.stem in MISSES:
        pytest.xfail(MISSES[path.stem])
    units = units_of(path)
    best, lines = euler.brute_force(units)
    ordering = euler.order(units, alternatives=synth.ORDERS_TRIED)
    assert ordering.breaks == best
    assert ordering.proved
    assert place.place(lines, TABLE).breaks == best
    for candidate in ordering.candidates:
        assert place.place(candidate, TABLE).breaks == best


@pytest.mark.parametrize("path", sorted((ROOT / "tests" / "cases" / "chains").glob("*.cdl")), ids=lambda p: p.stem)
def test_routed_chain_cases_keep_the_brute_force_count(path):
    done = synth.synthesise(netlist.read(path, TABLE), TABLE)
    assert done.placement.breaks == done.ordering.breaks == euler.brute_force(units_of(path))[0]


@pytest.mark.parametrize("path", CASES, ids=lambda p: p.stem)
def test_each_case_states_whether_a_common_path_exists(path):
    stated = re.search(r"^\* common Euler path: (yes|no)\b", path.read_text(), re.M)
    assert stated, f"{path.name} has no line saying whether a common Euler path exists"
    units = units_of(path)
    if len(units) <= euler.BRUTE_FORCE_COLUMNS:
        best, _ = euler.brute_force(units)
    else:
        ordering = euler.order(units)
        assert ordering.proved
        best = ordering.breaks
    assert (stated.group(1) == "yes") == (best == 0)


def test_greedy_misses_a_common_path_that_the_search_finds():
    ordering = euler.order(units_of(ROOT / "tests" / "cases" / "ordering" / "case_sp13.cdl"))
    assert ordering.columns >= 13
    assert (ordering.greedy, ordering.breaks, ordering.bound) == (2, 0, 0)
    assert ordering.status == "proved by the bound"
    assert place.place(ordering.lines, TABLE).breaks == 0


def test_generated_case_matches_its_generator():
    import importlib.util
    path = ROOT / "tests" / "cases" / "ordering" / "series_parallel.py"
    spec = importlib.util.spec_from_file_location("series_parallel", path)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    committed = (path.parent / "case_sp13.cdl").read_text()
    function = re.search(r"^\* case_sp13: Y = !\((.*)\)$", committed, re.M).group(1)
    note = committed.splitlines()[1][2:]
    assert generator.main("case_sp13", function, note) == committed


def test_random_columns_against_brute_force():
    # fixed seed; columns with folded fingers, lone halves and shorted devices
    rng = random.Random(7)
    checked = 0
    for _ in range(150):
        devices = []
        for column in range(rng.randint(1, 6)):
            for kind in rng.choice([("n", "p")] * 4 + [("n",), ("p",)]):
                rail = "VGND" if kind == "n" else "VPWR"
                a, b = rng.sample([rail, "Y", f"{kind}0", f"{kind}1", f"{kind}2"], 2)
                if rng.random() < 0.15:
                    b = a
                w = rng.choice([0.42, 0.84, 1.26]) if kind == "n" else rng.choice([0.895, 0.97, 1.79, 2.6])
                body = "VNB" if kind == "n" else "VPB"
                devices.append(Device(f"M{kind}{column}", kind, a, f"g{column}", b, body, w, 0.15, 1, 1, 1))
        units = place.pair(fold.fold_all(devices, TABLE))
        try:
            ordering = euler.order(units)
        except euler.OrderError:
            continue
        best, _ = euler.brute_force(units)
        assert ordering.euler_bound <= best and ordering.end_bound <= best
        assert ordering.breaks == best and ordering.complete
        assert place.place(ordering.lines, TABLE).breaks == best
        checked += 1
    assert checked >= 100


# the bounds on worked examples

def test_trails_of_small_graphs():
    path = [("a", "b"), ("b", "c")]
    assert euler.trails(path) == 1
    assert euler.trails(path, "a") == 1
    assert euler.trails(path, "b") == 2  # b is even, so the walk from b must come back
    assert euler.trails(path, "x") == 2
    assert euler.trails([("a", "b"), ("b", "c"), ("c", "a")], "b") == 1
    assert euler.trails([("a", "b"), ("c", "d")]) == 2
    # a star of four edges has four odd leaves
    assert euler.trails([("o", "a"), ("o", "b"), ("o", "c"), ("o", "d")]) == 2
    # a loop adds nothing to the odd count
    assert euler.trails([("a", "b"), ("b", "b")]) == 1


def test_three_inverters_need_one_break():
    # N: VGND meets Y0, Y1 and Y2, so four odd vertices, two runs and one break
    units = units_from(inverters(3))
    assert euler.lower_bounds(units)[0] == 1
    ordering = euler.order(units)
    assert (ordering.breaks, ordering.bound, ordering.status) == (1, 1, "proved by the bound")
    assert euler.brute_force(units)[0] == 1


def test_euler_bound_takes_the_worse_network_either_way():
    # N alone has four odd vertices in one case, P alone in the other
    n_worse = """.SUBCKT c A B C VGND VNB VPB VPWR Y Z W
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 Z B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 W C VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A W VPB pfet_01v8 W=0.895 L=0.15
MP1 W B Z VPB pfet_01v8 W=0.895 L=0.15
MP2 Z C VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS
"""
    p_worse = """.SUBCKT c A B C VGND VNB VPB VPWR Y Z W
MN0 Y A W VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 W B Z VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 Z C VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L=0.15
MP1 Z B VPWR VPB pfet_01v8 W=0.895 L=0.15
MP2 W C VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS
"""
    for text in (n_worse, p_worse):
        units = units_from(text)
        assert euler.lower_bounds(units)[0] == 1
        assert euler.order(units).breaks == euler.brute_force(units)[0] == 1


def test_bound_is_the_greater_of_the_two_either_way():
    # P meets VPWR, W, Z and Y with four odd vertices, while every column can sit between two others
    euler_first = euler.order(units_from(""".SUBCKT c G0 G1 G2 G3 VGND VNB VPB VPWR W Y Z
MN0 Z G0 W VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 VPWR G0 W VPB pfet_01v8 W=0.895 L=0.15
MN1 VGND G1 Y VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 Z G1 VPWR VPB pfet_01v8 W=0.895 L=0.15
MN2 W G2 Y VNB nfet_01v8_lvt W=0.42 L=0.15
MP2 Z G2 VPWR VPB pfet_01v8 W=0.895 L=0.15
MN3 Y G3 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP3 Z G3 Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS
"""))
    assert (euler_first.euler_bound, euler_first.end_bound, euler_first.bound, euler_first.breaks) == (1, 0, 1, 1)
    ends_first = euler.order(units_of(ROOT / "tests" / "cases" / "ordering" / "case_mux2i.cdl"))
    assert (ends_first.euler_bound, ends_first.end_bound, ends_first.bound) == (0, 2, 2)


def test_end_bound_of_mux2i():
    # The select inverter (S to sn) meets no other column in both strips at once, so it is a
    # stretch of its own. A0 and A1 meet only at Y and VPWR, and the other S column and the
    # sn column only at VGND and Y, so each of those four ends a stretch on its other side.
    # 2 + 4 = 6 stretch ends make three stretches and 2 breaks.
    units = units_of(ROOT / "tests" / "cases" / "ordering" / "case_mux2i.cdl")
    assert [unit.gate for unit in units] == ["S", "S", "A0", "sn", "A1"]
    assert euler.lower_bounds(units)[1] == 2
    assert euler.brute_force(units)[0] == 2


def test_brute_force_finds_the_best_order_first_or_last():
    # nand3 shares all diffusion only with B in the middle: listed A B C the first order
    # tried is best, listed B A C both the first and the last order tried have a break
    text = (ROOT / "tests" / "cases" / "ordering" / "case_nand3.cdl").read_text()
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("M")]
    by_gate = {gate: [line for line in devices if line.split()[2] == gate] for gate in "ABC"}
    for listing in ("ABC", "BAC"):
        body = [line for gate in listing for line in by_gate[gate]]
        units = units_from("\n".join([line for line in lines if line.startswith(".SUBCKT")] + body + [".ENDS", ""]))
        assert [unit.gate for unit in units] == list(listing)
        best, order = euler.brute_force(units)
        assert best == 0
        assert [line.gate for line in order] in (list("ABC"), list("CBA"))


# limits

def test_brute_force_takes_seven_columns_and_refuses_eight():
    best, lines = euler.brute_force(units_from(inverters(7)))
    assert best == 3 and len(lines) == 7
    with pytest.raises(euler.OrderError, match="at most 7 columns, not 8"):
        euler.brute_force(units_from(inverters(8)))


def test_search_stops_at_its_node_limit():
    units = units_of(ROOT / "tests" / "cases" / "chains" / "case_aoi222.cdl")
    needed = euler.order(units).nodes
    assert needed > 1
    closed = euler.order(units, node_limit=needed)
    assert closed.complete and closed.status == "proved by search"
    stopped = euler.order(units, node_limit=needed - 1)
    assert not stopped.complete and not stopped.proved
    assert stopped.status == f"gap: {stopped.breaks} found, bound {stopped.bound}"
    assert stopped.breaks >= closed.breaks


def test_small_cases_take_few_nodes():
    for path in SMALL:
        assert euler.order(units_of(path)).nodes <= 50, path.stem


@pytest.mark.parametrize("name", FLOPS)
def test_flops_end_within_the_node_limit_and_each_gap_is_pending(name):
    units = units_of(ROOT / "cells" / f"{name}.cdl")
    ordering = euler.order(units)
    assert ordering.nodes <= euler.NODE_LIMIT
    assert ordering.bound <= ordering.breaks <= ordering.greedy
    assert place.place(ordering.lines, TABLE).breaks == ordering.breaks
    pending = (ROOT / "signoff" / "pending").read_text()
    row = re.search(rf"^plan:ordering:{name}\s+(.*)$", pending, re.M)
    if ordering.proved:
        assert row is None, f"{name} is proved, so its pending row must go"
    else:
        assert row, f"{name} stops with a gap and has no pending row"
        assert f"with {ordering.breaks} breaks against a bound of {ordering.bound}" in row.group(1)


# refusals

def alone(kind: str):
    """Columns of one network only, which the reader would refuse for an unused body port."""
    body = "VNB" if kind == "n" else "VPB"
    devices = [Device("M0", kind, "Y", "A", "VGND", body, 0.42, 0.15, 1, 1, 1),
               Device("M1", kind, "Y", "B", "VPWR", body, 0.42, 0.15, 1, 1, 1)]
    return place.pair(fold.fold_all(devices, TABLE))


def test_empty_p_network():
    with pytest.raises(euler.OrderError, match="^the P network is empty: no pfet devices$"):
        euler.order(alone("n"))
    with pytest.raises(euler.OrderError, match="^the P network is empty"):
        euler.brute_force(alone("n"))
    with pytest.raises(euler.OrderError, match="^the P network is empty"):
        euler.lower_bounds(alone("n"))


def test_empty_n_network():
    with pytest.raises(euler.OrderError, match="^the N network is empty: no nfet devices$"):
        euler.order(alone("p"))


def test_no_columns():
    with pytest.raises(euler.OrderError, match="no columns"):
        euler.order([])
    with pytest.raises(euler.OrderError, match="no columns"):
        euler.brute_force([])


# placement

def test_a_line_without_a_finger_between_two_that_have_one_is_a_break():
    # TE TEB A: the N run stops under TEB, which has no N finger, and starts again at A
    units = {unit.gate: unit for unit in units_of(ROOT / "tests" / "cases" / "ordering" / "case_einvp.cdl")}
    plain = (False, False, False)
    cut = place.place(units["TE"].lines(plain) + units["TEB"].lines(plain) + units["A"].lines(plain), TABLE)
    assert cut.breaks == 1 and cut.gates == [3, 5, 8] and cut.sites == 6
    ordering = euler.order(list(units.values()))
    placed = place.place(ordering.lines, TABLE)
    assert [line.gate for line in ordering.lines] == ["TE", "A", "TEB"]
    assert placed.breaks == ordering.breaks == 0 and placed.sites == 5


def test_a_break_costs_the_break_width_and_cells_stay_whole_sites():
    ordering = euler.order(units_of(ROOT / "tests" / "cases" / "chains" / "case_aoi222.cdl"))
    placed = place.place(ordering.lines, TABLE)
    assert placed.breaks == 1
    half = TABLE.site_width / 2
    steps = [(b - a) * half for a, b in zip(placed.gates, placed.gates[1:])]
    wide = [step for step in steps if step > TABLE.contacted_gate_pitch + 1e-9]
    assert len(wide) == 1 and wide[0] >= TABLE.break_width - 1e-9
    assert wide[0] - half < TABLE.break_width
    right = max(d[2] for d in placed.diffusion)
    assert (placed.sites - 1) * TABLE.site_width < right + TABLE.diff_edge_margin <= placed.sites * TABLE.site_width + 1e-9


# orders for the router

def line(gate, left, right, kind="n"):
    finger = fold.Finger(f"M{gate}{left}", kind, left, gate, right, 0.42, 0.15, 0)
    half = place.Half(finger, left, right)
    return place.Line(gate, 0.15, half if kind == "n" else None, half if kind == "p" else None)


def test_crossings_of_a_worked_example():
    # a gates lines 0 and 2 and x touches the far ends, so both pass line 1 on a wire; y and z
    # sit on line 1's own contacts and pass nothing
    lines = [line("a", "x", "y"), line("b", "y", "z"), line("a", "z", "x")]
    assert euler.crossings(lines) == [0, 2, 0]
    # one line further apart, the nets pass two lines; supplies never count
    lines = [line("a", "x", "y"), line("b", "y", "z"), line("c", "z", "w"), line("a", "w", "VGND")]
    assert euler.crossings(lines) == [0, 1, 1, 0]


def test_router_cost_takes_the_widest_crossing_first_or_last():
    # the widest crossing (2) sits on the second line, then on the second last when mirrored
    lines = [line("a", "x", "y"), line("b", "y", "z"), line("a", "z", "x"), line("c", "x", "r"), line("d", "r", "s")]
    mirrored = [l.mirrored() for l in reversed(lines)]
    assert euler.crossings(lines) == [0, 2, 0, 0, 0]
    assert euler.crossings(mirrored) == [0, 0, 0, 2, 0]
    breaks, widest, total = euler.ANNEAL_WEIGHTS
    assert euler.router_cost(lines) == euler.router_cost(mirrored) == widest * 2 + total * 2


def test_breaks_of_agrees_with_the_placer():
    rng = random.Random(11)
    units = units_of(ROOT / "cells" / "gcs_dff_1.cdl")
    choices = euler.options(units)
    for _ in range(40):
        sequence = list(range(len(units)))
        rng.shuffle(sequence)
        lines = [l for u in sequence for l in rng.choice(choices[u]).lines]
        assert euler.breaks_of(lines) == place.place(lines, TABLE).breaks


def test_annealed_orders_come_lowest_cost_first_whatever_the_seed_order():
    units = units_of(ROOT / "cells" / "gcs_dff_1.cdl")
    forward = euler.annealed(units, seeds=(0, 1, 2), moves=400)
    backward = euler.annealed(units, seeds=(2, 1, 0), moves=400)
    costs = [euler.router_cost(lines) for lines in forward]
    assert costs == sorted(costs) and len(set(costs)) > 1
    assert [euler.router_cost(lines) for lines in backward] == costs
    # each uses every column once
    assert all(sorted(l.gate for l in lines) == sorted(l.gate for u in units for l in u.lines((False,) * 3))
               for lines in forward)


def test_annealing_lowers_the_cost_of_its_start():
    units = units_of(ROOT / "cells" / "gcs_dedff_1.cdl")
    start = euler.annealed(units, seeds=(0,), moves=0)[0]
    found = euler.annealed(units, seeds=(0,), moves=2000)[0]
    assert euler.router_cost(found) < euler.router_cost(start)


def test_annealing_refuses_no_columns_and_a_negative_count():
    with pytest.raises(euler.OrderError, match="no columns"):
        euler.annealed([])
    units = units_of(ROOT / "cells" / "gcs_inv_1.cdl")
    with pytest.raises(euler.OrderError, match="cannot be negative"):
        euler.annealed(units, moves=-1)
    assert len(euler.annealed(units, seeds=(0,), moves=0)) == 1


EVERY_CASE = sorted(path for path in (ROOT / "tests" / "cases").rglob("*.cdl")
                    if netlist.read(path, TABLE).devices)
# cases where euler.breaks_of and the placer count the breaks of one order differently
BREAK_COUNT_MISSES: dict[str, str] = {}


@pytest.mark.parametrize("path", EVERY_CASE, ids=lambda path: path.stem)
def test_breaks_of_agrees_with_the_placer_on_every_case(path):
    # the synthesiser's own orders, then 30 drawn orders with drawn orientations
    if path.stem in BREAK_COUNT_MISSES:
        pytest.xfail(BREAK_COUNT_MISSES[path.stem])
    units = units_of(path)
    orders = [list(lines) for lines in euler.order(units, alternatives=synth.ORDERS_TRIED).candidates]
    rng = random.Random(path.stem)
    choices = euler.options(units)
    for _ in range(30):
        sequence = list(range(len(units)))
        rng.shuffle(sequence)
        orders.append([l for u in sequence for l in rng.choice(choices[u]).lines])
    for lines in orders:
        assert euler.breaks_of(lines) == place.place(lines, TABLE).breaks, [line.gate for line in lines]
