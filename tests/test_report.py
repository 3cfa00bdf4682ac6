"""reports/template.md against hand figures."""

from pathlib import Path

import pytest

from gistcellsynth import report

ROOT = Path(__file__).resolve().parents[1]


def test_inverter_row_matches_a_hand_calculation():
    text = report.template(ROOT, "abc1234")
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


def test_buffer_rows_match_a_hand_calculation():
    text = report.template(ROOT, "abc1234")
    # 2.30 x 2.38 beside hd's 1.84 x 2.72: 5.474 and 5.0048 um2, ratio 1.094
    row = next(line for line in text.splitlines() if line.startswith("| gcs_buf_2 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:4] == ["5", "2.30", "5.4740"]
    assert cells[4] == "sky130_fd_sc_hd__buf_2"
    assert float(cells[6]) == pytest.approx(1.84 * 2.72, abs=1e-4)
    assert float(cells[7]) == pytest.approx(5.474 / 5.0048, abs=0.006)
    assert "| gcs_buf_2 | MP1 | 1.790 | 0.895 + 0.895 |" in text
    assert "| gcs_buf_2 | MN1 | 0.840 | 0.420 + 0.420 |" in text
