"""Gates longer than 0.15 um: reading, placement, gate contacts and the chain cases."""

from pathlib import Path

import pytest

from gistcellsynth import fold, netlist, place, rules, synth
from gistcellsynth.route import Route

ROOT = Path(__file__).resolve().parents[1]
CHAINS = ROOT / "tests" / "cases" / "chains"
TABLE = rules.load()
HALF = TABLE.site_width / 2

INVERTER = """.SUBCKT inv A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L={n}
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L={p}
.ENDS
"""

NAND = """.SUBCKT nand A B VGND VNB VPB VPWR Y
MN0 Y A n0 VNB nfet_01v8_lvt W=0.42 L={a}
MN1 n0 B VGND VNB nfet_01v8_lvt W=0.42 L={b}
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L={a}
MP1 Y B VPWR VPB pfet_01v8 W=0.895 L={b}
.ENDS
"""


def placed(text: str):
    """The units in netlist order, the second with its P finger flipped so both strips share."""
    cell = netlist.parse(text, TABLE, "case.cdl")
    units = place.pair(fold.fold_all(cell.devices, TABLE))
    lines = [line for k, unit in enumerate(units) for line in unit.lines((False, False, k == 1))]
    return place.place(lines, TABLE)


# reading

@pytest.mark.parametrize("length", ["0.15", "0.18", "0.2", "0.25"])
def test_lengths_the_table_places_are_read(length):
    cell = netlist.parse(INVERTER.format(n=length, p=length), TABLE, "case.cdl")
    assert {device.l for device in cell.devices} == {float(length)}


def test_a_length_past_the_longest_is_refused_with_its_line():
    with pytest.raises(netlist.NetlistError) as error:
        netlist.parse(INVERTER.format(n="0.25", p="0.255"), TABLE, "case.cdl")
    assert str(error.value).startswith("case.cdl:3: ")
    assert "0.255 is over 0.25" in str(error.value)


def test_a_length_off_the_grid_is_refused():
    with pytest.raises(netlist.NetlistError, match=r"case.cdl:2: .*L 0.182 is off the 5 nm grid"):
        netlist.parse(INVERTER.format(n="0.182", p="0.18"), TABLE, "case.cdl")


def test_one_poly_line_takes_one_length():
    with pytest.raises(synth.SynthError, match="one poly line needs one length, got 0.15 and 0.2"):
        synth.synthesise(netlist.parse(INVERTER.format(n="0.15", p="0.2"), TABLE, "case.cdl"), TABLE)


# placement

@pytest.mark.parametrize("length, reach", [(0.15, 1), (0.18, 1), (0.185, 2), (0.2, 2), (0.25, 2)])
def test_a_contact_keeps_licon_11_from_its_gate(length, reach):
    assert TABLE.contact_reach(length) == reach
    gap = reach * HALF - length / 2 - TABLE.licon_size / 2
    assert gap >= TABLE.licon_gate_space - 1e-9
    if reach > 1:
        assert (reach - 1) * HALF - length / 2 - TABLE.licon_size / 2 < TABLE.licon_gate_space


@pytest.mark.parametrize("a, b, pitch", [("0.15", "0.15", 2), ("0.18", "0.18", 2), ("0.15", "0.2", 3),
                                         ("0.2", "0.15", 3), ("0.2", "0.2", 4), ("0.25", "0.25", 4)])
def test_neighbouring_gates_sit_far_enough_apart_for_a_contact(a, b, pitch):
    placement = placed(NAND.format(a=a, b=b))
    assert placement.gates[1] - placement.gates[0] == pitch
    for node in placement.nodes:
        distances = [abs(node.position - g) for g in placement.gates]
        nearest = min(distances)
        line = placement.lines[distances.index(nearest)]
        assert nearest >= TABLE.contact_reach(line.l)


def test_an_end_contact_of_a_long_gate_leaves_poly_7():
    placement = placed(INVERTER.format(n="0.25", p="0.25"))
    gate = placement.gates[0] * HALF
    for _, x0, x1, _, _ in placement.diffusion:
        assert gate - 0.125 - x0 >= TABLE.diff_past_gate - 1e-9
        assert x1 - gate - 0.125 >= TABLE.diff_past_gate - 1e-9


def test_longer_gates_widen_the_cell():
    widths = [placed(NAND.format(a=length, b=length)).sites for length in ("0.15", "0.18", "0.2", "0.25")]
    assert widths[0] == widths[1] < widths[2] == widths[3]


# gate contacts beside long gates

def pads_at(positions, lengths, padded):
    """Lines A, B, C... at these positions and lengths, with gate contacts on the padded ones."""
    lines = [place.Line(chr(65 + k), length, None, None) for k, length in enumerate(lengths)]
    placement = place.Placement(lines, list(positions), [], [], 12, 0, {})
    routes = {line.gate: Route(line.gate, edges={frozenset((("po", g), ("li", g, 2)))})
              for line, g in zip(lines, positions) if g in padded}
    return placement, routes


@pytest.mark.parametrize("length, near", [(0.15, []), (0.18, []), (0.2, [7])])
def test_a_graded_pad_beside_a_long_gate_is_found(length, near):
    # a run of three pads shifts its last 0.02 um towards the fourth gate, which has none
    placement, routes = pads_at((3, 5, 7, 9), (0.15, 0.15, 0.15, length), {3, 5, 7})
    assert synth._pads_near_gates(placement, routes, TABLE) == near


@pytest.mark.parametrize("length, near", [(0.15, []), (0.18, [9]), (0.2, [9])])
def test_a_long_run_of_pads_beside_a_gate_is_found(length, near):
    placement, routes = pads_at((3, 5, 7, 9, 11), (0.15, 0.15, 0.15, 0.15, length), {3, 5, 7, 9})
    assert synth._pads_near_gates(placement, routes, TABLE) == near


def test_a_long_gate_keeps_foreign_pads_three_positions_off():
    from gistcellsynth import route
    placement = placed(NAND.format(a="0.25", b="0.25"))
    grid = route.cell_grid(placement, ("A", "B", "Y"), TABLE)
    g = placement.gates[0]
    assert route.po_node(g + 2) in grid.conflicts[route.po_node(g)]
    assert route.po_node(g + 3) not in grid.conflicts[route.po_node(g)]
    short = placed(NAND.format(a="0.2", b="0.2"))
    grid = route.cell_grid(short, ("A", "B", "Y"), TABLE)
    assert route.po_node(short.gates[0] + 2) not in grid.conflicts[route.po_node(short.gates[0])]


# the chain cases, which signoff holds to drc and lvs

@pytest.mark.parametrize("name, length", [("case_len015", 0.15), ("case_len018", 0.18), ("case_len020", 0.2),
                                          ("case_len025", 0.25)])
def test_each_chain_case_has_one_length(name, length):
    cell = netlist.read(CHAINS / f"{name}.cdl", TABLE)
    assert {device.l for device in cell.devices} == {length}
    drawing = synth.build(cell, TABLE)
    assert drawing.width > 0


def test_the_mixed_case_draws_each_line_at_its_own_length():
    cell = netlist.read(CHAINS / "case_lenmix.cdl", TABLE)
    done = synth.synthesise(cell, TABLE)
    by_gate = {line.gate: line.l for line in done.placement.lines}
    assert by_gate == {"A1": 0.15, "A2": 0.25, "B1": 0.18, "y": 0.2}
