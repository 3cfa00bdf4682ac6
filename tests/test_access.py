"""OpenROAD's pin access on one row of the cells, and our own count held to it."""

import shutil
from pathlib import Path

import pytest

from gistcellsynth import access, rules
from gistcellsynth.views import lef

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load()
CELLS = ["gcs_inv_1", "gcs_buf_2", "gcs_dff_1", "gcs_dedff_1", "gcs_dff2_1"]
# two cells as they were drawn before the synthesiser asked two landings of every pin
OLD = ["case_buf_2_one_point", "case_dff2_1_boxed_q0"]
SITE = ROOT / "lef" / "gcs7t_site.lef"


def lef_of(cell):
    return ROOT / ("tests/cases/access" if cell in OLD else "lef") / f"{cell}.lef"


@pytest.fixture(scope="module")
def counted(tmp_path_factory):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    return access.counts([lef_of(cell) for cell in CELLS + OLD], SITE, TABLE, tmp_path_factory.mktemp("access"))


# signal pins under two OpenROAD access points, with their count
ACCESS_MISSES: dict[tuple[str, str], str] = {}


@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_pin_has_two_openroad_access_points(counted, cell):
    for pin, by_orientation in counted[cell].items():
        if (cell, pin) in ACCESS_MISSES:
            continue
        for orientation, count in by_orientation.items():
            assert count >= 2, (pin, orientation, count)


def test_the_old_cells_show_the_pins_that_were_short(counted):
    assert counted["case_buf_2_one_point"]["A"] == {"N": 1, "FS": 1}
    assert counted["case_dff2_1_boxed_q0"]["Q0"] == {"N": 0, "FS": 0}


@pytest.mark.parametrize("cell", CELLS + OLD)
def test_our_count_is_held_to_openroads(counted, cell):
    # ours finds two points exactly where OpenROAD finds two or more, and none where it finds none
    macro = lef.read(lef_of(cell).read_text(), cell)
    for pin, by_orientation in counted[cell].items():
        ours = len(lef.access_points(macro, pin, TABLE))
        for orientation, theirs in by_orientation.items():
            assert (ours >= 2) == (theirs >= 2), (pin, orientation, ours, theirs)
            assert (ours == 0) == (theirs == 0), (pin, orientation, ours, theirs)


# the row and the reading of OpenROAD's output

def test_the_row_places_each_cell_and_gives_each_signal_pin_a_net():
    macros = [lef.read(lef_of(cell).read_text()) for cell in ("gcs_inv_1", "gcs_buf_2")]
    text = access.row_def(macros, "FS", TABLE)
    assert "- u_gcs_inv_1 gcs_inv_1 + PLACED ( 2760 0 ) FS ;" in text
    assert "- u_gcs_buf_2 gcs_buf_2 + PLACED ( 6900 0 ) FS ;" in text
    assert "NETS 4 ;" in text and "VPWR" not in text.split("NETS")[1]
    skipped = access.row_def(macros, "N", TABLE, skip={("gcs_buf_2", "A")})
    assert "NETS 3 ;" in skipped and "( u_gcs_buf_2 A )" not in skipped


def test_an_unknown_orientation_is_refused():
    with pytest.raises(access.AccessError, match="orientation 'S'"):
        access.row_def([], "S", TABLE)


@pytest.mark.parametrize("text, reason", [
    ("GCS AP gcs_inv_1 A 920 850\n", "stopped before"),
    ("GCS AP gcs_inv_1 A 920\nGCS DONE\n", "cannot read"),
    ("GCS AP gcs_inv_1 A x 850\nGCS DONE\n", "cannot read"),
])
def test_garbled_or_cut_output_fails(text, reason):
    with pytest.raises(access.AccessError, match=reason):
        access.parse(text)


def test_output_is_read_by_cell_and_pin():
    found = access.parse("noise\nGCS AP c A 1 2\nGCS AP c A 3 4\nGCS AP c Y -5 6\nGCS DONE\n")
    assert found == {("c", "A"): [(1, 2), (3, 4)], ("c", "Y"): [(-5, 6)]}


def test_a_missing_openroad_fails(tmp_path):
    with pytest.raises(access.AccessError, match="not on PATH"):
        access.points([lef_of("gcs_inv_1")], SITE, TABLE, "N", tmp_path, openroad="no_such_openroad")


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(access.AccessError, match="PDK_ROOT"):
        access.points([lef_of("gcs_inv_1")], SITE, TABLE, "N", tmp_path)


def test_the_fewest_of_both_orientations_is_taken_either_way_round():
    assert access.fewest({"N": 3, "FS": 5}) == 3
    assert access.fewest({"N": 5, "FS": 3}) == 3
    with pytest.raises(access.AccessError, match="no orientation"):
        access.fewest({})
