"""Behavioural Verilog from cells/library.toml, and the entries the writer refuses."""

from pathlib import Path

import pytest

from gistcellsynth import library
from gistcellsynth.views import verilog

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
