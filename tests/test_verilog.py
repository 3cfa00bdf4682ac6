"""Behavioural Verilog from cells/library.toml, and the entries the writer refuses."""

from pathlib import Path

import pytest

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
    assert "  always @(posedge CK) IQ <= D;" in text
    assert "  assign Q = IQ;" in text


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
])
def test_refusals(entry, reason):
    with pytest.raises(verilog.VerilogError, match=reason):
        verilog.module("cell", entry)


def test_a_missing_or_garbled_library(tmp_path):
    with pytest.raises(verilog.VerilogError, match="cannot read"):
        verilog.load(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[gcs_inv_1\n")
    with pytest.raises(verilog.VerilogError, match="not valid TOML"):
        verilog.load(tmp_path / "bad.toml")


def test_every_library_entry_has_a_model():
    entries = verilog.load(ROOT / "cells" / "library.toml")
    for name, entry in entries.items():
        assert f"module {name} (" in verilog.module(name, entry)
