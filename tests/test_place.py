"""Pairing into columns and placement of one row of gates."""

from pathlib import Path

import pytest

from gistcellsynth import euler, fold, netlist, place, rules

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load()


def units_of(text: str):
    cell = netlist.parse(text, TABLE, "case.cdl")
    return place.pair(fold.fold_all(cell.devices, TABLE))


def cell_units(name: str):
    return units_of((ROOT / "cells" / f"{name}.cdl").read_text())


def nets(lines, strip):
    return [(line.half(strip).left, line.half(strip).right) if line.half(strip) else None for line in lines]


TWO_INVERTERS = """.SUBCKT two A B VGND VNB VPB VPWR Y Z
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L=0.15
MN1 Z B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 Z B VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS
"""


# pairing

def test_n_and_p_groups_on_one_gate_pair_up():
    units = cell_units("gcs_buf_2")
    assert [(u.gate, u.n.device.name, u.p.device.name, u.size) for u in units] == [
        ("A", "MN0", "MP0", 1), ("n1", "MN1", "MP1", 2)]


def test_a_group_with_no_partner_stands_alone():
    units = units_of(TWO_INVERTERS.replace("MP1 Z B", "MP1 Z A"))
    described = [(u.gate, u.n and u.n.device.name, u.p and u.p.device.name) for u in units]
    assert described == [("A", "MN0", "MP0"), ("A", None, "MP1"), ("B", "MN1", None)]


def test_fingers_alternate_drain_and_source():
    (_, output) = cell_units("gcs_buf_2")
    lines = output.lines((False, False, False))
    assert nets(lines, "n") == [("X", "VGND"), ("VGND", "X")]
    flipped = output.lines((False, True, False))
    assert nets(flipped, "n") == [("VGND", "X"), ("X", "VGND")]
    mirrored = output.lines((True, False, False))
    assert nets(mirrored, "n") == [("X", "VGND"), ("VGND", "X")]


# placement

def test_inverter_placement():
    (unit,) = cell_units("gcs_inv_1")
    placed = place.place(unit.lines((False, False, False)), TABLE)
    assert placed.gates == [3]
    assert placed.sites == 3
    assert sorted((n.strip, n.position, n.net) for n in placed.nodes) == [
        ("n", 2, "Y"), ("n", 4, "VGND"), ("p", 2, "Y"), ("p", 4, "VPWR")]


def test_end_node_area_by_hand():
    (unit,) = cell_units("gcs_inv_1")
    placed = place.place(unit.lines((False, False, False)), TABLE)
    (node,) = [n for n in placed.nodes if n.strip == "n" and n.net == "Y"]
    # contact at 0.46, diffusion from 0.46 - 0.125 to the gate edge at 0.69 - 0.09
    assert (node.x0, node.x1) == (pytest.approx(0.335), pytest.approx(0.60))
    assert node.area == pytest.approx(0.265 * 0.42)


def test_a_break_keeps_difftap_space_and_the_break_width():
    units = units_of(TWO_INVERTERS)
    lines = units[0].lines((False, False, False)) + units[1].lines((False, False, False))
    assert nets(lines, "n") == [("Y", "VGND"), ("Z", "VGND")]
    placed = place.place(lines, TABLE)
    assert placed.breaks == 1
    gap = (placed.gates[1] - placed.gates[0]) * TABLE.site_width / 2
    assert gap >= TABLE.break_width
    n_diffusion = sorted((d[1], d[2]) for d in placed.diffusion if d[0] == "n")
    assert len(n_diffusion) == 2
    assert n_diffusion[1][0] - n_diffusion[0][1] >= TABLE.difftap_space - 1e-9


def test_shared_diffusion_is_one_rectangle_per_strip():
    placed = place.place(euler.order(cell_units("gcs_buf_2")).lines, TABLE)
    assert placed.gates == [3, 5, 7]
    assert sorted(d[0] for d in placed.diffusion) == ["n", "p"]
    assert placed.sites == 5


def test_a_half_column_ends_its_strip_run():
    # one N finger and two P fingers on one gate: the second line has no N diffusion
    text = TWO_INVERTERS.split("MN1")[0].replace("W=0.895", "W=1.5") + ".ENDS\n"
    text = text.replace("two A B VGND VNB VPB VPWR Y Z", "two A VGND VNB VPB VPWR Y")
    (unit,) = units_of(text)
    lines = unit.lines((False, False, False))
    assert [line.n is not None for line in lines] == [True, False]
    placed = place.place(lines, TABLE)
    assert placed.gates == [3, 5]
    n_right = max(d[2] for d in placed.diffusion if d[0] == "n")
    assert n_right == pytest.approx(0.92 + 0.125)


def test_nothing_to_place_is_refused():
    with pytest.raises(place.PlaceError, match="nothing to place"):
        place.place([], TABLE)


# room for the router and width steps

def test_room_moves_the_later_gates_and_keeps_the_diffusion_shared():
    units = cell_units("gcs_buf_2")
    lines = euler.order(units).lines
    plain = place.place(lines, TABLE)
    roomy = place.place(lines, TABLE, {1: 1})
    assert roomy.gates == [plain.gates[0]] + [g + 2 for g in plain.gates[1:]]
    assert roomy.sites == plain.sites + 1 and roomy.spread == {1: 1}
    assert sorted(d[0] for d in roomy.diffusion) == ["n", "p"]
    assert roomy.breaks == plain.breaks == 0


WIDE_THEN_NARROW = """.SUBCKT steps A B VGND VNB VPB VPWR Y
MN0 Y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L=0.15
MP1 VPWR B Y VPB pfet_01v8 W=0.42 L=0.15
.ENDS
"""


@pytest.mark.parametrize("mirror", [False, True])
def test_a_width_step_takes_three_half_sites(mirror):
    # 0.075 + 0.25 (poly.7 on the wide side) + 0.075 (poly.4) + 0.075 = 0.475 um, over 0.23: 3
    a, b = units_of(WIDE_THEN_NARROW)
    lines = a.lines((False, False, False)) + b.lines((False, False, False))
    if mirror:
        lines = [line.mirrored() for line in reversed(lines)]
    assert [line.p.w for line in lines] == ([0.42, 0.895] if mirror else [0.895, 0.42])
    placed = place.place(lines, TABLE)
    assert placed.gates[1] - placed.gates[0] == 3
    steps = sorted(d for d in placed.diffusion if d[0] == "p")
    wide = next(d for d in steps if d[4] - d[3] > 0.8)
    gate_x = [g * TABLE.site_width / 2 for g in placed.gates]
    if mirror:
        assert wide[1] == pytest.approx(gate_x[1] - 0.075 - 0.25)
    else:
        assert wide[2] == pytest.approx(gate_x[0] + 0.075 + 0.25)
    node = next(n for n in placed.nodes if n.strip == "p" and n.position == placed.gates[0] + 1)
    assert node.width == 0.42


def test_equal_widths_keep_the_contacted_pitch():
    a, b = units_of(WIDE_THEN_NARROW.replace("MP1 VPWR B Y VPB pfet_01v8 W=0.42", "MP1 VPWR B Y VPB pfet_01v8 W=0.895"))
    placed = place.place(a.lines((False, False, False)) + b.lines((False, False, False)), TABLE)
    assert placed.gates[1] - placed.gates[0] == 2
