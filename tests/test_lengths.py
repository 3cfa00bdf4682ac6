"""The length study: copies at a length, the screen, the choice, the report's figures, and the
extracted flop's ratios against its schematic's."""

import shutil
from pathlib import Path

import pytest

from gistcellsynth import lengths, library, report
from gistcellsynth.char import config as char_config, energy

ROOT = Path(__file__).resolve().parents[1]
ENTRIES = library.entries(ROOT / "cells" / "library.toml")


def result(figure, bound=""):
    text = {"not run": "not run (ngspice stopped)", "above": "above 0.60 V"}.get(bound) or f"{figure:.3f} V"
    return {"figure": figure, "bound": bound, "text": text}


def candidate(tt=0.2, sf=0.3, hold=None, energy_10k=1.0):
    corners = {"tt_025C_0v50": {"vmin": result(tt) if isinstance(tt, float) else tt},
               "sf_025C_0v50": {"vmin": result(sf) if isinstance(sf, float) else sf}}
    if hold is not None:
        corners["sf_025C_0v50"]["vmin_hold"] = result(hold)
    return {"vmin": corners, "energy": {"energy_fj": {"10000": energy_10k}}}


# copies

def test_every_length_is_set():
    text = (ROOT / "cells" / "gcs_dff_1.cdl").read_text()
    changed = lengths.with_length(text, 0.2)
    assert changed.count("L=0.2\n") == text.count("\nM")
    assert "L=0.15" not in changed and changed.splitlines()[0] == text.splitlines()[0]


@pytest.mark.parametrize("line", ["MN0 Y A VGND VNB nfet_01v8_lvt W=0.42", "MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15 l=0.2"])
def test_a_device_line_without_one_length_is_refused(line):
    with pytest.raises(lengths.LengthsError, match="MN0 has [02] L parameters"):
        lengths.with_length(f".SUBCKT x A Y\n{line}\n.ENDS\n", 0.2)


def test_a_copy_is_refused_where_the_table_cannot_place_its_length(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("gcs_inv_1", "library.toml"):
        shutil.copy(ROOT / "cells" / (name if name.endswith(".toml") else f"{name}.cdl"), cells)
    study = lengths.Study(["gcs_inv_1"], (0.255,), tmp_path / "out", cells, cells / "library.toml", "", [], {}, 1)
    with pytest.raises(Exception, match="0.255 is over 0.25"):
        study.copy(0.255)


def test_area_comes_from_the_lef_size(tmp_path):
    lef = tmp_path / "a.lef"
    lef.write_text("MACRO a\n  SIZE 1.380 BY 2.380 ;\nEND a\n")
    assert lengths.area_um2(lef) == pytest.approx(3.2844)
    lef.write_text("MACRO a\nEND a\n")
    with pytest.raises(lengths.LengthsError, match="no SIZE line"):
        lengths.area_um2(lef)
    with pytest.raises(lengths.LengthsError, match="cannot read"):
        lengths.area_um2(tmp_path / "missing.lef")


# the screen

@pytest.mark.parametrize("tt, sf, hold, misses", [
    (0.4, 0.5, 0.5, 0),
    (0.405, 0.5, 0.5, 1),
    (0.4, 0.505, 0.5, 1),
    (0.4, 0.5, 0.505, 1),
    (0.405, 0.505, 0.505, 3),
])
def test_the_screen_is_the_locked_rows_just_past_each(tt, sf, hold, misses):
    assert len(lengths.screen(candidate(tt, sf, hold))) == misses


@pytest.mark.parametrize("bound", ["not run", "above"])
def test_a_search_with_no_figure_fails_the_screen(bound):
    missed = lengths.screen(candidate(tt=result(None, bound)))
    assert len(missed) == 1 and "tt" in missed[0]


def test_a_missing_corner_fails_the_screen():
    found = candidate()
    del found["vmin"]["sf_025C_0v50"]
    assert lengths.screen(found) == ["no search at sf_025C_0v50"]


# the choice

@pytest.mark.parametrize("first, second, chosen", [(1.0, 0.9, "0.2"), (0.9, 1.0, "0.15")])
def test_the_least_energy_is_chosen_in_either_order(first, second, chosen):
    picked, _ = lengths.choose({"0.15": candidate(energy_10k=first), "0.2": candidate(energy_10k=second)})
    assert picked == chosen


@pytest.mark.parametrize("longer, chosen", [(0.953, "0.15"), (0.952, "0.2")])
def test_the_shorter_is_taken_within_five_percent(longer, chosen):
    # 1.0 lies within 5% of 0.953 (1.0 <= 1.00065) and just outside it for 0.952
    picked, reason = lengths.choose({"0.15": candidate(energy_10k=1.0), "0.2": candidate(energy_10k=longer)})
    assert picked == chosen
    assert ("shorter" in reason) == (chosen == "0.15")


def test_a_candidate_that_fails_the_screen_is_not_chosen():
    picked, _ = lengths.choose({"0.15": candidate(sf=0.6, energy_10k=0.5), "0.2": candidate(energy_10k=1.0)})
    assert picked == "0.2"


def test_no_passing_candidate_gives_no_choice():
    picked, reason = lengths.choose({"0.15": candidate(tt=0.45), "0.2": candidate(energy_10k=None)})
    assert picked is None and "no candidate" in reason


def test_the_choice_goes_into_the_schematic_once(tmp_path):
    shutil.copy(ROOT / "cells" / "gcs_inv_1.cdl", tmp_path)
    for _ in range(2):
        path = lengths.apply("gcs_inv_1", tmp_path, 0.18, "reports/lengths.md")
    text = path.read_text()
    assert text.count("* Every gate is L 0.18 um") == 1 and "(reports/lengths.md)" in text
    assert "L=0.15" not in text and text.count("L=0.18") == 2


# the report's figures

def test_the_leakage_ratio_takes_the_hd_cell_as_often_as_the_entry_names_it():
    ours = {"energy": {"leakage_largest_pw": 3.0}}
    hd = {"energy": {"leakage_largest_pw": 0.05}}
    assert report.leakage_ratio(ours, hd, 1) == pytest.approx(60)
    assert report.leakage_ratio(ours, hd, 2) == pytest.approx(30)
    assert report._hd_count(ENTRIES["gcs_dff2_1"]) == 2 and report._hd_count(ENTRIES["gcs_dedff_1"]) == 1
    with pytest.raises(report.ReportError):
        report.leakage_ratio({"energy": {"leakage_largest_pw": None}}, hd, 1)


def test_the_hand_check_adds_the_leakage_over_the_longer_period():
    found = {"energy": {"energy_fj": {"1000": 3.0, "100000": 1.0}, "leakage_mean_pw": 2.0}}
    measured, expected = report.energy_check(found)
    assert measured == 3.0
    assert expected == pytest.approx(1.0 + 2.0 * 990e-6 * 1e3)


def test_a_report_without_the_study_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "library.toml", tmp_path / "cells")
    with pytest.raises(report.ReportError, match="run `make lengths`"):
        report.lengths(tmp_path, "abc1234")


# the second simulation: ratios of the extracted flop against its schematic's

BENCH_LENGTHS = (0.15, 0.2)
RATIO_BOUND = 1.3


@pytest.fixture(scope="module")
def extracted_copies():
    """gcs_dff_1 and its gcs_inv_1 loads built and extracted at L 0.15 and 0.20 um."""
    out = Path("build/test-lengths")
    shutil.rmtree(ROOT / out, ignore_errors=True)
    _, options = char_config.corners_and_options(ROOT / "signoff" / "gcs.toml", ROOT)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        study = lengths.Study(["gcs_dff_1"], BENCH_LENGTHS, out, Path("cells"), Path("cells/library.toml"), options,
                              [], {}, 2, say=lambda line: None)
        for length in BENCH_LENGTHS:
            study.copy(length)
        study.build([(cell, length) for length in BENCH_LENGTHS for cell in ("gcs_dff_1", lengths.LOAD_CELL)])
        for length in BENCH_LENGTHS:
            study.extract(length)
    return {length: ROOT / out / lengths.label(length) / "extracted" for length in BENCH_LENGTHS}, options


def bench(netlist: Path, load: Path, options: str, folder: Path) -> energy.Ratio:
    return energy.flop_ratio_bench(netlist, "gcs_dff_1", load, lengths.LOAD_CELL, options, ENTRIES["gcs_dff_1"],
                                   folder=folder)


def test_the_extracted_flop_scales_with_length_as_its_schematic(extracted_copies, tmp_path):
    folders, options = extracted_copies
    measured = {}
    for length in BENCH_LENGTHS:
        flop, load = tmp_path / f"dff_{length:g}.spice", tmp_path / f"inv_{length:g}.spice"
        flop.write_text(energy.schematic(ROOT / "cells" / "gcs_dff_1.cdl", "gcs_dff_1", length))
        load.write_text(energy.schematic(ROOT / "cells" / "gcs_inv_1.cdl", "gcs_inv_1", length))
        measured[("schematic", length)] = bench(flop, load, options, tmp_path / f"s{length:g}")
        extracted = folders[length]
        measured[("extracted", length)] = bench(extracted / "gcs_dff_1.spice", extracted / f"{lengths.LOAD_CELL}.spice",
                                                options, tmp_path / f"e{length:g}")
    ratios = {}
    for kind in ("schematic", "extracted"):
        short, long = measured[(kind, 0.15)], measured[(kind, 0.2)]
        ratios[kind] = (long.ck_to_q_mean_ns / short.ck_to_q_mean_ns, long.leakage_mean_pw / short.leakage_mean_pw)
    # about 3.0 for CK to Q and 0.04 for mean leakage on the schematic
    assert 2.4 < ratios["schematic"][0] < 3.6 and 0.02 < ratios["schematic"][1] < 0.08
    for index in (0, 1):
        factor = ratios["extracted"][index] / ratios["schematic"][index]
        assert 1 / RATIO_BOUND <= factor <= RATIO_BOUND, (index, ratios)
