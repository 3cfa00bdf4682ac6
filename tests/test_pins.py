"""Pin directions and order in the LEF: from the cell list, from *.PININFO, or from the transistors."""

import re
from pathlib import Path

import pytest

from gistcellsynth import cli, library, netlist, pins, rules
from gistcellsynth.views import lef

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load()
LOGIC = ["gcs_inv_1", "gcs_buf_2", "gcs_dff_1", "gcs_dedff_1", "gcs_dff2_1"]
LATCH = ROOT / "tests" / "cases" / "pins" / "case_latchn.cdl"
ENTRIES = library.entries(ROOT / "cells" / "library.toml")


def subckt_ports(path: Path) -> list[str]:
    match = re.search(r"^\.SUBCKT\s+\S+\s+(.*)$", path.read_text(), re.M | re.I)
    return match.group(1).split()


def cell_of(text: str, path: str = "case.cdl"):
    return netlist.parse(text, TABLE, path)


# the committed views

@pytest.mark.parametrize("cell", LOGIC)
def test_every_committed_lef_direction_is_the_cell_lists(cell):
    macro = lef.read((ROOT / "lef" / f"{cell}.lef").read_text(), cell)
    entry = ENTRIES[cell]
    for port in entry["inputs"]:
        assert macro.directions[port] == "INPUT", port
    for port in entry["outputs"]:
        assert macro.directions[port] == "OUTPUT", port


@pytest.mark.parametrize("cell", LOGIC)
def test_the_transistors_give_the_cell_lists_directions(cell):
    read = netlist.read(ROOT / "cells" / f"{cell}.cdl", TABLE, cell)
    listed = library.listed_directions(cell, ROOT / "cells")
    assert {port: pins.infer(read, port) for port in read.signal_ports} == listed
    assert pins.directions(read, listed) == listed


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("gcs_*.cdl")), ids=lambda path: path.stem)
def test_committed_lef_pins_follow_the_subckt_line(path):
    macro = lef.read((ROOT / "lef" / f"{path.stem}.lef").read_text(), path.stem)
    assert macro.order == [port for port in subckt_ports(path) if port in macro.pins]


@pytest.mark.parametrize("cell", ["gcs_inv_1", "gcs_buf_2", "gcs_dff_1"])
def test_a_build_gives_the_cell_lists_directions_in_subckt_order(tmp_path, cell):
    assert cli.main(["build", "--out", str(tmp_path), "--cells-dir", str(ROOT / "cells"), cell]) == 0
    macro = lef.read((tmp_path / "lef" / f"{cell}.lef").read_text(), cell)
    assert macro.order == subckt_ports(ROOT / "cells" / f"{cell}.cdl")
    assert {port: macro.directions[port] for port in ENTRIES[cell]["inputs"] + ENTRIES[cell]["outputs"]} == \
        library.listed_directions(cell, ROOT / "cells")


# a latch given by path, with no *.PININFO line

def test_a_transmission_gate_input_given_by_path_is_an_input(tmp_path):
    assert cli.main(["build", "--out", str(tmp_path), str(LATCH)]) == 0
    macro = lef.read((tmp_path / "lef" / "case_latchn.lef").read_text())
    assert macro.directions["D"] == "INPUT"
    assert macro.directions["GN"] == "INPUT"
    assert macro.directions["Q"] == "OUTPUT"
    # Q sorts before the supplies, and the LEF keeps it last as the .subckt line does
    assert macro.order == ["D", "GN", "VGND", "VNB", "VPB", "VPWR", "Q"]


# the rules, on small netlists

INVERTER = """.SUBCKT inv A VGND VNB VPB VPWR Y
{pininfo}
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS inv
"""

# D reaches m through one N device only, which is no transmission gate
PASS_GATE = """.SUBCKT pass D G VGND VNB VPB VPWR Y
{pininfo}
MN0 D G m VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 Y m VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 Y m VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS pass
"""


def test_pininfo_gives_each_letter_its_direction():
    read = cell_of(INVERTER.format(pininfo="*.PININFO A:I Y:O VGND:B"))
    assert dict(read.pininfo) == {"A": "INPUT", "Y": "OUTPUT", "VGND": "INOUT"}


def test_pininfo_wins_where_the_transistors_cannot_tell():
    with pytest.raises(pins.PinError, match="port D; give it in a"):
        pins.directions(cell_of(PASS_GATE.format(pininfo="")))
    read = cell_of(PASS_GATE.format(pininfo="*.PININFO D:I G:I Y:O"))
    assert pins.directions(read) == {"D": "INPUT", "G": "INPUT", "Y": "OUTPUT"}


def test_a_port_the_transistors_cannot_tell_is_refused_in_one_line(tmp_path, capsys):
    path = tmp_path / "pass.cdl"
    path.write_text(PASS_GATE.format(pininfo=""))
    assert cli.main(["build", "--out", str(tmp_path), str(path)]) == 1
    out = capsys.readouterr().out
    assert "FAILED" in out and "pass: cannot tell the direction of port D" in out and str(path) in out


def test_the_cell_list_and_pininfo_must_agree():
    read = cell_of(INVERTER.format(pininfo="*.PININFO A:I Y:O"))
    with pytest.raises(pins.PinError, match="port Y: the cell list says INPUT and \\*.PININFO says OUTPUT"):
        pins.directions(read, {"A": "INPUT", "Y": "INPUT"})


def test_a_cell_list_port_that_is_no_port_is_refused():
    read = cell_of(INVERTER.format(pininfo=""))
    with pytest.raises(pins.PinError, match="names B"):
        pins.directions(read, {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"})
    with pytest.raises(pins.PinError, match="both as an input and as an output"):
        pins.declared({"inputs": ["A"], "outputs": ["A"]})


@pytest.mark.parametrize("pininfo, reason", [
    ("*.PININFO A:X Y:O", "cannot read pin direction 'A:X'"),
    ("*.PININFO A Y:O", "cannot read pin direction 'A'"),
    ("*.PININFO B:I", "pin direction for B, which is no port"),
    ("*.PININFO A:I A:O", "port A is given a direction twice"),
])
def test_garbled_pininfo_is_refused_with_its_line(pininfo, reason):
    with pytest.raises(netlist.NetlistError, match=f"case.cdl:2: {re.escape(reason)}"):
        cell_of(INVERTER.format(pininfo=pininfo))


def test_pininfo_outside_a_subcircuit_is_refused():
    with pytest.raises(netlist.NetlistError, match="case.cdl:1: \\*.PININFO outside a subcircuit"):
        cell_of("*.PININFO A:I\n" + INVERTER.format(pininfo=""))


def test_lef_pins_without_a_port_order_are_refused():
    drawing = library.drawing_for("gcs_inv_1", TABLE, ROOT / "cells")
    drawing.ports = ["A", "VGND", "VNB", "VPB", "VPWR"]
    with pytest.raises(ValueError, match="pins Y are no ports"):
        lef.text(drawing)
