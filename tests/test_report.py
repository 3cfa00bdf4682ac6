"""reports/template.md and reports/ordering.md against hand figures and second computations."""

import json
import re
from pathlib import Path

import pytest

from gistcellsynth import netlist, report

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template_text(tmp_path_factory):
    """The report on a tree whose cell list leaves out the two slow flops and adds a cell
    compared with two hd cells."""
    import shutil
    root = tmp_path_factory.mktemp("template")
    shutil.copytree(ROOT / "rules", root / "rules")
    shutil.copytree(ROOT / "cells", root / "cells")
    text = (ROOT / "cells" / "library.toml").read_text()
    kept = [part for part in re.split(r"(?m)^(?=\[)", text)
            if not part.startswith(("[gcs_dedff_1]", "[gcs_dff2_1]"))]
    shutil.copy(ROOT / "tests" / "cases" / "chains" / "case_nand2.cdl", root / "cells" / "case_nand2.cdl")
    kept.append('[case_nand2]\nhd = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]\n')
    (root / "cells" / "library.toml").write_text("".join(kept))
    return report.template(root, "abc1234")


def test_a_cell_beside_two_hd_cells_takes_their_summed_area(template_text):
    # 4 sites of 0.46 by 2.38 beside inv_1 (1.38 x 2.72) and nand2_1 (1.38 x 2.72): 4.3792
    # against 7.5072 um2, ratio 0.58
    row = next(line for line in template_text.splitlines() if line.startswith("| case_nand2 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:4] == ["4", "1.84", "4.3792"]
    assert cells[4] == "sky130_fd_sc_hd__inv_1 + sky130_fd_sc_hd__nand2_1"
    assert cells[5] == "2.76"
    assert float(cells[6]) == pytest.approx(2 * 1.38 * 2.72, abs=1e-4)
    assert float(cells[7]) == pytest.approx(0.58, abs=0.006)


def test_inverter_row_matches_a_hand_calculation(template_text):
    text = template_text
    # 1.38 x 2.38 beside hd's 1.38 x 2.72: 3.2844 and 3.7536 um2, ratio 0.875
    row = next(line for line in text.splitlines() if line.startswith("| gcs_inv_1 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:4] == ["3", "1.38", "3.2844"]
    assert cells[4] == "sky130_fd_sc_hd__inv_1"
    assert float(cells[6]) == pytest.approx(1.38 * 2.72, abs=1e-4)
    assert float(cells[7]) == pytest.approx(0.875, abs=0.006)
    assert "at commit abc1234" in text


def test_hd_sizes_come_from_the_kit():
    assert report.hd_sizes(["sky130_fd_sc_hd__fill_2"]) == {"sky130_fd_sc_hd__fill_2": (0.92, 2.72)}


def test_an_unknown_hd_cell_fails():
    with pytest.raises(report.ReportError, match="no SIZE"):
        report.hd_sizes(["sky130_fd_sc_hd__nothing_1"])


def test_a_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.hd_sizes(["sky130_fd_sc_hd__inv_1"])


def test_buffer_rows_match_a_hand_calculation(template_text):
    text = template_text
    # 2.76 x 2.38 beside hd's 1.84 x 2.72: 6.5688 and 5.0048 um2, ratio 1.31
    row = next(line for line in text.splitlines() if line.startswith("| gcs_buf_2 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:4] == ["6", "2.76", "6.5688"]
    assert cells[4] == "sky130_fd_sc_hd__buf_2"
    assert float(cells[6]) == pytest.approx(1.84 * 2.72, abs=1e-4)
    assert float(cells[7]) == pytest.approx(6.5688 / 5.0048, abs=0.006)
    assert "| gcs_buf_2 | MP1 | 1.790 | 0.895 + 0.895 |" in text
    assert "| gcs_buf_2 | MN1 | 0.840 | 0.420 + 0.420 |" in text


def test_flop_row_matches_a_hand_calculation(template_text):
    # 22 sites of 0.46 by 2.38 beside dfxtp_1's 7.36 by 2.72: 24.0856 and 20.0192 um2, ratio 1.20
    row = next(line for line in template_text.splitlines() if line.startswith("| gcs_dff_1 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:4] == ["22", "10.12", "24.0856"]
    assert cells[4] == "sky130_fd_sc_hd__dfxtp_1"
    assert float(cells[6]) == pytest.approx(7.36 * 2.72, abs=1e-4)
    assert float(cells[7]) == pytest.approx(1.20, abs=0.006)
    synthesis = [line for line in template_text.splitlines() if line.startswith("| gcs_dff_1 |")][1]
    cells = [cell.strip() for cell in synthesis.strip("|").split("|")]
    assert cells[1:5] == ["11", "3", "2", "proved by search"]
    assert cells[7] == "22"
    assert re.fullmatch(r"CK \d+, D \d+, Q \d+", cells[-1])


# reports/ordering.md

def ordering_root(tmp_path: Path) -> Path:
    """A small tree: the rule table, two cases and the three flop schematics."""
    import shutil
    for name in ("rules/gcs7t.toml", "tests/cases/chains/case_nand2.cdl", "tests/cases/ordering/case_mux2i.cdl",
                 "cells/gcs_dff_1.cdl", "cells/gcs_dedff_1.cdl", "cells/gcs_dff2_1.cdl"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def ordering_row(text: str, name: str) -> list[str]:
    row = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in row.strip("|").split("|")]


def test_ordering_rows_match_brute_force_and_the_bounds(tmp_path):
    text = report.ordering(ordering_root(tmp_path), "abc1234")
    assert "at commit abc1234" in text
    # mux2i: five columns, two breaks, the end bound 2 proves it, brute force agrees
    assert ordering_row(text, "case_mux2i")[2:8] == ["5", "2", "2", "0", "2", "proved by the bound"]
    assert ordering_row(text, "case_mux2i")[10] == "2"
    assert ordering_row(text, "case_nand2")[2:4] == ["2", "0"]
    assert ordering_row(text, "gcs_dff2_1")[10] == "not run"
    assert "differ on 0 of 2 netlists" in text


def test_ordering_report_fails_on_a_garbled_case(tmp_path):
    root = ordering_root(tmp_path)
    (root / "tests/cases/ordering/case_bad.cdl").write_text(".SUBCKT case_bad A Y\nMN0 Y A\n.ENDS\n")
    with pytest.raises(netlist.NetlistError, match="case_bad.cdl:2"):
        report.ordering(root, "abc1234")


def test_ordering_report_fails_without_a_flop_schematic(tmp_path):
    root = ordering_root(tmp_path)
    (root / "cells/gcs_dedff_1.cdl").unlink()
    with pytest.raises(netlist.NetlistError, match="gcs_dedff_1.cdl: cannot read"):
        report.ordering(root, "abc1234")


def _vmin_tree(root: Path, hold_sweep: float = 0.45) -> None:
    from gistcellsynth.char import vmin
    folder = root / "build" / "vmin"
    corners = report.VMIN_CORNERS

    def document(cell, figure, hold=None):
        found = {}
        for corner in corners:
            found[corner] = {"vmin": {"figure": figure, "bound": "", "text": f"{figure:.3f} V"}}
            if hold is not None and corner.split("_")[0] in vmin.HOLD_CORNERS:
                found[corner]["vmin_hold"] = {"figure": hold, "bound": "", "text": f"{hold:.3f} V"}
        return {"cell": cell, "corners": found, "ngspice_cpu_s": 60.0, "runs": 50, "command": "gcs vmin",
                "workers": 5, "options": "gmin=1e-15", "generator": "Generated by gistcellsynth (gcs vmin)"}

    for cell in report.LOGIC_CELLS:
        flop = cell not in ("gcs_inv_1", "gcs_buf_2")
        path = folder / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(document(cell, 0.405 if cell == "gcs_dff_1" else 0.17, 0.445 if flop else None)))
    for ours, kit_cell in report.HD_VMIN.items():
        path = folder / "hd" / f"{kit_cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(document(kit_cell, 0.135, 0.455 if ours == "gcs_dff_1" else None)))
    for cell, corner, kind in report._sweep_pairs():
        path = folder / "sweep" / cell / f"{corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        figure = hold_sweep if kind == "hold" else (0.41 if cell == "gcs_dff_1" else 0.17)
        path.write_text(json.dumps({kind: {"figure": figure, "at_most": False, "text": f"{figure:.2f} V"}}))


def test_vmin_report_lists_misses_and_each_sweep_agreement(tmp_path):
    _vmin_tree(tmp_path)
    text = report.vmin(tmp_path, "abc1234")
    assert "| gcs_dff_1 | tt_025C_0v50 | vmin | 0.405 V | 0.41 V | yes |" in text
    assert "8 of 8 agree within 10 mV." in text
    assert "- gcs_dff_1 tt_025C_0v50 vmin: 0.405 V against 0.40 V" in text


def test_vmin_report_shows_a_disagreeing_sweep(tmp_path):
    _vmin_tree(tmp_path, hold_sweep=0.47)
    text = report.vmin(tmp_path, "abc1234")
    assert "| gcs_dff_1 | fs_025C_0v50 | vmin_hold | 0.445 V | 0.47 V | NO |" in text
    assert "4 of 8 agree" in text


def test_vmin_report_fails_without_the_hd_runs(tmp_path):
    _vmin_tree(tmp_path)
    (tmp_path / "build/vmin/hd/sky130_fd_sc_hd__inv_1.json").unlink()
    with pytest.raises(report.ReportError, match="make vmin"):
        report.vmin(tmp_path, "abc1234")
