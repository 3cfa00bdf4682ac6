"""Reading our LEF back, and the access points a block router finds on a pin."""

import pytest

from gistcellsynth import rules
from gistcellsynth.views import lef

TABLE = rules.load()
# an mcon centred on li1 track 0.23 and met1 track 0.85 spans 0.145-0.315 by 0.765-0.935
EXACT = (0.145, 0.765, 0.315, 0.935)


def macro(pin_li1, obstruction=None, other_met1=None, more=()):
    found = lef.Macro("cell", 1.38, 2.38)
    found.pins["A"] = {"li1": [pin_li1]}
    if other_met1:
        found.pins["Y"] = {"met1": [other_met1]}
    if obstruction:
        found.obstructions["met1"] = [obstruction, *more]
    return found


def test_an_mcon_that_just_fits_is_one_point():
    assert lef.access_points(macro(EXACT), "A", TABLE) == [(0.23, 0.85)]


def test_a_pin_one_grid_step_short_has_none():
    x0, y0, x1, y1 = EXACT
    assert lef.access_points(macro((x0 + 0.005, y0, x1, y1)), "A", TABLE) == []
    assert lef.access_points(macro((x0, y0, x1, y1 - 0.005)), "A", TABLE) == []


def test_met1_at_spacing_keeps_the_point_and_nearer_takes_it():
    # the landing pad reaches x = 0.23 + 0.145 = 0.375; m1.2 asks 0.14 more
    at_spacing = (0.515, 0.0, 0.8, 2.38)
    assert len(lef.access_points(macro(EXACT, obstruction=at_spacing), "A", TABLE)) == 1
    nearer = (0.51, 0.0, 0.8, 2.38)
    assert lef.access_points(macro(EXACT, obstruction=nearer), "A", TABLE) == []
    assert lef.access_points(macro(EXACT, other_met1=nearer), "A", TABLE) == []


def test_a_long_pin_counts_each_track_crossing():
    stripe = (0.145, 0.425, 0.315, 1.955)
    assert lef.access_points(macro(stripe), "A", TABLE) == [(0.23, 0.51), (0.23, 0.85), (0.23, 1.19),
                                                             (0.23, 1.53), (0.23, 1.87)]


def test_a_gate_contact_pad_lands_on_its_track_its_middle_and_its_top():
    # as OpenROAD counts (0.69, 0.85), (0.69, 0.93) and (0.69, 1.01) on such a pad
    pad = (0.145, 0.765, 0.315, 1.095)
    assert lef.access_points(macro(pad), "A", TABLE) == [(0.23, 0.85), (0.23, 0.93), (0.23, 1.01)]


def test_a_landing_with_no_way_out_along_its_track_is_no_point():
    # west: the wire to x = -0.07 meets met1 at -0.06, which the pad at 0.085 keeps 0.145 from;
    # east: the wire to x = 0.53 meets met1 at 0.515, 0.14 from the pad's edge at 0.375
    west = (-0.5, 0.7, -0.06, 1.0)
    assert lef.access_points(macro(EXACT, west, more=[(0.515, 0.7, 0.8, 1.0)]), "A", TABLE) == []
    # one grid step of room east is still short of m1.2, the full spacing lets the wire out
    assert lef.access_points(macro(EXACT, west, more=[(0.665, 0.7, 0.8, 1.0)]), "A", TABLE) == []
    assert lef.access_points(macro(EXACT, west, more=[(0.67, 0.7, 0.8, 1.0)]), "A", TABLE) == [(0.23, 0.85)]


def test_an_unknown_pin():
    with pytest.raises(lef.LefError, match="has no pin Z"):
        lef.access_points(macro(EXACT), "Z", TABLE)


def test_read_back_what_the_writer_wrote():
    from gistcellsynth import library
    from pathlib import Path
    drawing = library.drawing_for("gcs_inv_1", TABLE, Path(__file__).resolve().parents[1] / "cells")
    found = lef.read(lef.text(drawing, "header"))
    assert (found.name, found.width, found.height) == ("gcs_inv_1", 1.38, 2.38)
    assert found.directions == {"A": "INPUT", "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT",
                                "VPWR": "INOUT", "Y": "OUTPUT"}
    assert found.pins["VGND"]["met1"] == [(0.0, -0.24, 1.38, 0.24)]
    assert "li1" in found.obstructions or "met1" in found.obstructions


@pytest.mark.parametrize("text, reason", [
    ("MACRO c\n  SIZE 1 BY 2 ;\n  PIN A\n    PORT\n      RECT 0 0 1 1 ;\n", ":5: cannot read"),
    ("MACRO c\n  SIZE 1 BY 2 ;\n  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0 0 1 ;\n", ":6: cannot read"),
    ("VERSION 5.7 ;\n", "no MACRO with a SIZE"),
])
def test_garbled_lef(text, reason):
    with pytest.raises(lef.LefError, match=reason):
        lef.read(text, "cell.lef")
