"""Behavioural Verilog from cells/library.toml, and the entries the writer refuses."""

import re
from pathlib import Path

import pytest

from gistcellsynth import library
from gistcellsynth.views import libread, verilog

ROOT = Path(__file__).resolve().parents[1]
FLOP = {"inputs": ["CK", "D"], "outputs": ["Q"], "clocked_on": "CK", "next_state": "D", "function": "Q = IQ"}


def test_inverter_model():
    text = verilog.module("gcs_inv_1", {"inputs": ["A"], "outputs": ["Y"], "function": "Y = !A"}, "made here")
    assert text.splitlines()[0] == "// made here"
    assert "module gcs_inv_1 (A, Y);" in text
    assert "  assign Y = ~A;" in text


def test_flop_model_captures_at_the_rising_edge():
    text = verilog.module("gcs_dff_1", FLOP)
    assert "  always @(posedge CK) begin\n    IQ <= D;\n  end" in text
    assert "  assign Q = IQ;" in text


def test_dual_edge_model_captures_at_both_edges():
    text = verilog.module("gcs_dedff_1", dict(FLOP, clocked_on_also="!CK"))
    assert "  always @(posedge CK or negedge CK) begin" in text


def test_two_bit_model_has_a_state_for_each_bit():
    entry = {"inputs": ["CK", "D0", "D1"], "outputs": ["Q0", "Q1"], "clocked_on": "CK",
             "next_state": {"IQ0": "D0", "IQ1": "D1"}, "function": "Q0 = IQ0; Q1 = IQ1"}
    text = verilog.module("gcs_dff2_1", entry)
    assert "  reg IQ0, IQ1;" in text
    assert "    IQ0 <= D0;\n    IQ1 <= D1;" in text
    assert "  assign Q1 = IQ1;" in text


def test_two_outputs_and_operators():
    entry = {"inputs": ["A", "B"], "outputs": ["S", "C"], "function": "S = A ^ B; C = A & B"}
    text = verilog.module("half", entry)
    assert "  assign S = A ^ B;" in text and "  assign C = A & B;" in text


def test_physical_cell_is_an_empty_module():
    assert "module gcs_tap_1 ();\nendmodule" in verilog.module("gcs_tap_1", {"function": "taps"})


@pytest.mark.parametrize("entry, reason", [
    ({"inputs": ["A"], "outputs": ["Y"], "function": "Y = !B"}, "'B' is neither an input nor a state"),
    ({"inputs": ["A"], "outputs": ["Y"], "function": "Y = A + 1"}, "cannot read the function"),
    ({"inputs": ["A"], "outputs": ["Y"], "function": "Z = A"}, "the function gives Z, the outputs are Y"),
    ({"inputs": ["A"], "outputs": ["Y"], "function": "Y"}, "is not OUTPUT = EXPRESSION"),
    (dict(FLOP, clocked_on="CLK"), "clocked_on 'CLK' is not an input"),
    ({k: v for k, v in FLOP.items() if k != "next_state"}, "needs next_state"),
    (dict(FLOP, clocked_on_also="!CLK"), "clocked_on_also '!CLK' is not an input or its inverse"),
    (dict(FLOP, clocked_on_also="!!CK"), "is not an input or its inverse"),
])
def test_refusals(entry, reason):
    with pytest.raises(verilog.VerilogError, match=reason):
        verilog.module("cell", entry)


def test_a_missing_or_garbled_library(tmp_path):
    with pytest.raises(library.LibraryError, match="absent.toml: cannot read"):
        library.entries(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[gcs_inv_1\n")
    with pytest.raises(library.LibraryError, match="bad.toml: not valid TOML"):
        library.entries(tmp_path / "bad.toml")


def test_every_library_entry_has_a_model():
    entries = library.entries(ROOT / "cells" / "library.toml")
    for name, entry in entries.items():
        assert f"module {name} (" in verilog.module(name, entry)


# the specify block from Liberty
CASE = ROOT / "tests" / "cases" / "liberty" / "side_states.lib"
TT = ROOT / "liberty" / "gcs__tt_025C_0v50.lib"


def _side_states(reverse: bool) -> libread.Library:
    found = libread.read(CASE)
    if reverse:
        for pin in found.cell("twoside_dff").all("pin"):
            pin.groups.reverse()
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_of_unequal_side_states_in_either_order(reverse):
    lines = verilog.specify("twoside_dff", FLOP, _side_states(reverse), 30)
    assert lines[0].startswith("(posedge CK => (Q +: D)) = (30, 15);")
    assert lines[1].startswith("$setuphold(posedge CK, posedge D, 7, 3);")
    assert lines[2].startswith("$setuphold(posedge CK, negedge D, -4, 2);")


def test_a_width_between_index_points_is_interpolated():
    # index 10, 20, 40 ns; high 100, 200, 400 and low 50, 60, 80: at 30 ns, halfway
    lines = verilog.specify("twoside_dff", FLOP, _side_states(False), 30)
    assert lines[3:] == ["$width(posedge CK, 300);  // CK slew 30 ns", "$width(negedge CK, 70);  // CK slew 30 ns"]
    assert verilog.specify("twoside_dff", FLOP, _side_states(False), 40)[3].startswith("$width(posedge CK, 400);")


@pytest.mark.parametrize("slew", [9.99, 40.01])
def test_a_ck_slew_just_outside_the_width_table_is_refused(slew):
    with pytest.raises(verilog.VerilogError, match=f"CK slew {slew:g} ns lies outside the table's 10 to 40 ns"):
        verilog.specify("twoside_dff", FLOP, _side_states(False), slew)


def test_a_setup_without_its_hold_or_a_missing_cell_is_refused():
    found = _side_states(False)
    pin = found.cell("twoside_dff").first("pin", "D")
    pin.groups = [g for g in pin.groups if g.get("timing_type") != "hold_rising"]
    with pytest.raises(verilog.VerilogError, match="D has setup_rising to CK without its hold"):
        verilog.specify("twoside_dff", FLOP, found, 30)
    with pytest.raises(verilog.VerilogError, match="no cell gcs_dff_1"):
        verilog.specify("gcs_dff_1", FLOP, found, 30)


def test_the_committed_models_hold_the_middle_entries_of_the_tt_tables():
    tables = libread.read(TT)
    entries = library.entries(ROOT / "cells" / "library.toml")
    slew = float(tables.top.get("default_max_transition"))
    for cell in tables.cells():
        text = (ROOT / "verilog" / f"{cell.name}.v").read_text()
        assert "These timing checks are not simulated: Icarus Verilog ignores them" in text
        assert "\n".join(f"    {line}" for line in verilog.specify(cell.name, entries[cell.name], tables, slew)) in text
        for pin in cell.all("pin"):
            for timing in pin.all("timing"):
                for table in timing.groups:
                    values = tables.values(table)
                    middle = values[len(values) // 2][len(values[0]) // 2]
                    if timing.get("timing_type") == "min_pulse_width":
                        edge = "posedge" if table.kind == "rise_constraint" else "negedge"
                        width = re.search(rf"\$width\({edge} CK, ([-\d.e]+)\)", text)
                        # signoff's liberty check does not hold $width to its table: this test does
                        assert min(values[0]) <= float(width.group(1)) <= max(values[0])
                    elif table.kind in ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint"):
                        assert f"{middle:.10g}" in text, (cell.name, pin.name, timing.get("timing_type"), table.kind)
