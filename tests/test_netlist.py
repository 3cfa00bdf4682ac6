"""CDL reading and the netlists the synthesiser refuses."""

from pathlib import Path

import pytest

from gistcellsynth import netlist, rules
from gistcellsynth.netlist import NetlistError

CELLS = Path(__file__).resolve().parents[1] / "cells"
PATH = "case.cdl"

NMOS = "MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15"
PMOS = "MP0 Y A VPWR VPB pfet_01v8 W=0.84 L=0.15"


@pytest.fixture(scope="module")
def table():
    return rules.load()


def inverter(*devices: str, ports: str = "A VGND VNB VPB VPWR Y") -> str:
    """An inverter cell whose devices sit on lines 2 and up."""
    return "\n".join([f".SUBCKT inv {ports}", *devices, ".ENDS inv", ""])


def refusal(text: str, table, cell: str | None = None) -> str:
    with pytest.raises(NetlistError) as caught:
        netlist.parse(text, table, PATH, cell)
    return str(caught.value)


# Committed cell

def test_inverter_cell(table):
    cell = netlist.read(CELLS / "gcs_inv_1.cdl", table)
    assert cell.name == "gcs_inv_1"
    assert cell.path == str(CELLS / "gcs_inv_1.cdl")
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cell.signal_ports == ("A", "Y")
    assert len(cell.devices) == 2

    nmos, pmos = cell.devices
    assert (nmos.name, nmos.kind, nmos.w, nmos.l) == ("MN0", "n", 0.42, 0.18)
    assert (nmos.drain, nmos.gate, nmos.source, nmos.body) == ("Y", "A", "VGND", "VNB")
    assert (pmos.name, pmos.kind, pmos.w, pmos.l) == ("MP0", "p", 0.895, 0.18)
    assert (pmos.drain, pmos.gate, pmos.source, pmos.body) == ("Y", "A", "VPWR", "VPB")
    assert (nmos.m, nmos.nf, pmos.m, pmos.nf) == (1, 1, 1, 1)
    assert (nmos.line, pmos.line) == (5, 6)


# Accepted forms

def test_continuation_comments_prefix_and_x_device(table):
    text = "\n".join([
        "* two-line devices",
        ".SUBCKT inv A VGND VNB VPB VPWR Y",
        "XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt",
        "* between continuations",
        "+ w=0.42 l=0.15  $ trailing comment",
        "",
        "MP0 Y A VPWR VPB",
        "+ sky130_fd_pr__pfet_01v8 W=0.84",
        "+ L=0.15",
        ".ends",
    ])
    cell = netlist.parse(text, table, PATH)
    nmos, pmos = cell.devices
    assert (nmos.name, nmos.kind, nmos.w, nmos.l, nmos.line) == ("XM0", "n", 0.42, 0.15, 3)
    assert (pmos.name, pmos.kind, pmos.w, pmos.l, pmos.line) == ("MP0", "p", 0.84, 0.15, 7)


# A '$' opens a comment anywhere on a line, the first column included.
def test_dollar_comment_line(table):
    cell = netlist.parse(inverter("$ pull-down", NMOS, "  $ pull-up", PMOS), table, PATH)
    assert [device.line for device in cell.devices] == [3, 5]


def test_multiplier_and_fingers(table):
    cell = netlist.parse(inverter(
        "MN0 Y A VGND VNB nfet_01v8_lvt W=0.84 L=0.15 nf=2 m=3",
        "MP0 Y A VPWR VPB pfet_01v8 W=0.84 L=0.15 M=2",
    ), table, PATH)
    nmos, pmos = cell.devices
    assert (nmos.m, nmos.nf) == (3, 2)
    assert nmos.total_width == pytest.approx(2.52)
    assert (pmos.m, pmos.nf) == (2, 1)


@pytest.mark.parametrize("width", ["0.42u", "0.42um", "420n", "420N"])
def test_unit_suffix(table, width):
    cell = netlist.parse(inverter(NMOS.replace("W=0.42", f"W={width}"), PMOS), table, PATH)
    assert cell.devices[0].w == pytest.approx(0.42)


def test_width_at_floor_accepted(table):
    cell = netlist.parse(inverter(NMOS, PMOS.replace("W=0.84", "W=0.42")), table, PATH)
    assert [device.w for device in cell.devices] == [0.42, 0.42]


def test_named_cell_among_two(table):
    text = inverter(NMOS, PMOS) + inverter(NMOS, PMOS).replace("inv", "inv2")
    assert netlist.parse(text, table, PATH, "inv2").name == "inv2"


def test_control_lines_ignored(table):
    text = ".GLOBAL VPWR VGND\n.PARAM scale=1\n" + inverter(NMOS, PMOS)
    assert len(netlist.parse(text, table, PATH).devices) == 2


# Refusals with a line

@pytest.mark.parametrize("device, line, words", [
    ("MN0 Y A VNB nfet_01v8_lvt W=0.42 L=0.15", 2, "got 4 fields"),
    ("MN0 Y A VGND VNB nfet_01v8_lvt W= L=0.15", 2, "garbled parameter 'W='"),
    ("MN0 Y A VGND VNB nfet_01v8_lvt W=0.42x L=0.15", 2, "cannot read W"),
    ("MN0 Y A VGND VNB nfet_01v8_lvt L=0.15", 2, "has no W"),
    ("R1 Y A 1k", 2, "unknown device 'R1'"),
    ("MN0 Y A VGND VNB nfet_01v8 W=0.42 L=0.15", 2, "unknown device model 'nfet_01v8'"),
    ("MN0 Y A VGND VNB nfet_01v8_lvt W=0.415 L=0.15", 2, "under the floor 0.42"),
    ("MN0 Y A VGND VNB nfet_01v8_lvt W=0.8 L=0.15 nf=2", 2, "W 0.4 per finger"),
    ("MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.14", 2, "L 0.14 is under the floor 0.15"),
    ("MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15 m=0", 2, "at least 1"),
    ("MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15 nf=1.5", 2, "whole numbers"),
    ("MN0 Y A VGND VPB nfet_01v8_lvt W=0.42 L=0.15", 2, "N device MN0 has body VPB"),
])
def test_bad_nmos(table, device, line, words):
    message = refusal(inverter(device, PMOS), table)
    assert message.startswith(f"{PATH}:{line}: ")
    assert words in message


@pytest.mark.parametrize("device, words", [
    ("MP0 Y A VPWR VNB pfet_01v8 W=0.84 L=0.15", "P device MP0 has body VNB, not VPB"),
    ("MP0 Y A VPWR VPB pfet_01v8 W=0.415 L=0.15", "under the floor 0.42"),
])
def test_bad_pmos(table, device, words):
    message = refusal(inverter(NMOS, device), table)
    assert message.startswith(f"{PATH}:3: ")
    assert words in message


def test_line_of_continued_device(table):
    text = inverter(NMOS, "MP0 Y A VPWR VPB pfet_01v8", "+ W=0.84", "+ L=0.14")
    assert refusal(text, table).startswith(f"{PATH}:3: L 0.14")


def test_unused_port(table):
    text = "* spare port B\n" + inverter(NMOS, PMOS, ports="A B VGND VNB VPB VPWR Y")
    message = refusal(text, table)
    assert message.startswith(f"{PATH}:2: ")
    assert "port B of inv is never used" in message


def test_missing_supply_port(table):
    message = refusal(inverter(NMOS, PMOS, ports="A VGND VNB VPB Y"), table)
    assert message.startswith(f"{PATH}:1: ")
    assert "no VPWR port" in message


def test_empty_p_network(table):
    text = inverter(NMOS, "MN1 Y A VPWR VNB nfet_01v8_lvt W=0.42 L=0.15")
    assert refusal(text, table) == f"{PATH}:1: the P network of inv is empty: no pfet devices"


def test_empty_n_network(table):
    text = inverter(PMOS, "MP1 Y A VGND VPB pfet_01v8 W=0.84 L=0.15")
    assert refusal(text, table) == f"{PATH}:1: the N network of inv is empty: no nfet devices"


def test_internal_net_on_one_drain(table):
    text = inverter(NMOS, PMOS, "MN1 n0 A VGND VNB nfet_01v8_lvt W=0.42 L=0.15")
    assert refusal(text, table) == f"{PATH}:4: internal net n0 touches only the drain of MN1"


def test_internal_net_on_one_gate(table):
    text = inverter(NMOS, PMOS, "MN1 Y n0 VGND VNB nfet_01v8_lvt W=0.42 L=0.15")
    assert refusal(text, table) == f"{PATH}:4: internal net n0 touches only the gate of MN1"


def test_internal_net_on_two_terminals_is_read(table):
    stack = ["MN0 Y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15", "MN1 n0 A VGND VNB nfet_01v8_lvt W=0.42 L=0.15", PMOS]
    assert len(netlist.parse(inverter(*stack), table, PATH).devices) == 3


def test_port_on_one_terminal_is_read(table):
    text = inverter(NMOS, "MP0 Y B VPWR VPB pfet_01v8 W=0.84 L=0.15", ports="A B VGND VNB VPB VPWR Y")
    assert netlist.parse(text, table, PATH).ports[1] == "B"


def test_missing_ends(table):
    text = "\n".join(["* no end", ".SUBCKT inv A VGND VNB VPB VPWR Y", NMOS, PMOS])
    message = refusal(text, table)
    assert message.startswith(f"{PATH}:2: ")
    assert "has no .ENDS" in message


def test_ends_without_subckt(table):
    text = inverter(NMOS, PMOS) + "\n.ENDS\n"
    message = refusal(text, table)
    assert message.startswith(f"{PATH}:6: ")
    assert ".ENDS without .SUBCKT" in message


def test_nested_subckt(table):
    text = inverter(".SUBCKT inner A", NMOS, PMOS)
    assert refusal(text, table).startswith(f"{PATH}:2: nested .SUBCKT")


def test_line_outside_subcircuit(table):
    text = inverter(NMOS, PMOS) + NMOS + "\n"
    message = refusal(text, table)
    assert message.startswith(f"{PATH}:5: ")
    assert "outside a subcircuit" in message


def test_continuation_with_nothing_to_continue(table):
    text = "* header\n+ W=0.42\n" + inverter(NMOS, PMOS)
    message = refusal(text, table)
    assert message.startswith(f"{PATH}:2: ")
    assert "nothing to continue" in message


def test_repeated_port(table):
    message = refusal(inverter(NMOS, PMOS, ports="A A VGND VNB VPB VPWR Y"), table)
    assert message.startswith(f"{PATH}:1: a port is listed twice")


# Refusals of the whole file

def test_no_subcircuit(table):
    assert refusal("* nothing here\n", table) == f"{PATH}: no .SUBCKT found"


def test_two_subcircuits_unnamed(table):
    text = inverter(NMOS, PMOS) + inverter(NMOS, PMOS).replace("inv", "inv2")
    assert refusal(text, table) == f"{PATH}: holds 2 subcircuits (inv, inv2); pick one with --subckt"


def test_named_cell_absent(table):
    assert refusal(inverter(NMOS, PMOS), table, "nand2") == f"{PATH}: no subcircuit nand2 (it holds inv)"


def test_missing_file(table, tmp_path):
    path = tmp_path / "absent.cdl"
    with pytest.raises(NetlistError, match="cannot read") as caught:
        netlist.read(path, table)
    assert str(caught.value).startswith(f"{path}: ")
    assert caught.value.line is None


def test_read_reports_file_and_line(table, tmp_path):
    path = tmp_path / "bad.cdl"
    path.write_text(inverter(NMOS, PMOS.replace("VPB pfet", "VNB pfet")))
    with pytest.raises(NetlistError) as caught:
        netlist.read(path, table)
    assert str(caught.value).startswith(f"{path}:3: ")
    assert caught.value.line == 3
