"""The Liberty writer: tables as measured, and refusals."""

import json
from pathlib import Path

import pytest

from gistcellsynth import library
from gistcellsynth.views import liberty, libread

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "build" / "char"
ENTRIES = library.entries(ROOT / "cells" / "library.toml")
CELLS = ["gcs_inv_1", "gcs_buf_2", "gcs_dff_1", "gcs_dedff_1", "gcs_dff2_1"]


def written(corner="tt_025C_0v50"):
    assert (CHAR / corner / "gcs_inv_1.json").is_file(), "build/char is missing: run `make char constraints` first"
    return liberty.library(corner, CELLS, ENTRIES, CHAR, ROOT / "lef", "test")


def block(text: str, cell: str, pin: str, related: str, timing: str, table: str) -> list[list[float]]:
    found = libread.parse(text, Path("written.lib"))
    group = next(t for t in found.cell(cell).first("pin", pin).all("timing")
                 if t.get("related_pin") == related and t.get("timing_type") == timing)
    return found.values(group.first(table))


def test_an_arc_table_is_the_json_point_for_point():
    text = written()
    doc = json.loads((CHAR / "tt_025C_0v50" / "gcs_dff_1.json").read_text())
    arc = next(a for a in doc["arcs"] if a["timing_type"] == "rising_edge")
    for table, key in (("cell_rise", "cell_rise_ns"), ("fall_transition", "fall_transition_ns")):
        found = block(text, "gcs_dff_1", "Q", "CK", "rising_edge", table)
        assert len(found) == 5 and all(len(row) == 5 for row in found)
        assert sum(found, []) == pytest.approx(sum(arc[key], []), rel=1e-9)


def test_a_dual_edge_flop_has_both_edges_and_its_second_clock():
    text = written()
    cell = text[text.index('cell ("gcs_dedff_1")'):text.index('cell ("gcs_dff2_1")')]
    assert 'clocked_on_also : "!CK";' in cell
    for timing in ("rising_edge", "falling_edge", "setup_rising", "setup_falling", "hold_rising", "hold_falling",
                   "min_pulse_width"):
        assert f'timing_type : "{timing}";' in cell


def test_leakage_states_name_the_output_for_the_stored_value():
    assert liberty._when({"CK": 0, "D": 1, "IQ": 0}, {"IQ": "Q"}) == "!CK&D&!Q"


def test_missing_or_garbled_tables_are_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.library("tt_025C_0v50", ["gcs_inv_1"], ENTRIES, tmp_path, ROOT / "lef", "test")
    (tmp_path / "tt_025C_0v50").mkdir()
    (tmp_path / "tt_025C_0v50" / "gcs_inv_1.json").write_text("{garbled")
    with pytest.raises(liberty.LibertyError, match="not valid JSON"):
        liberty.library("tt_025C_0v50", ["gcs_inv_1"], ENTRIES, tmp_path, ROOT / "lef", "test")


def test_area_comes_from_the_lef(tmp_path):
    assert liberty.area(ROOT / "lef" / "gcs_inv_1.lef") == pytest.approx(1.38 * 2.38)
    (tmp_path / "x.lef").write_text("MACRO x\nEND x\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.area(tmp_path / "x.lef")
