"""The gcs command as a user meets it: cells by name or by file, and one-line refusals."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from gistcellsynth import cli, rules

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


def gcs(*args: str, cwd: Path) -> subprocess.CompletedProcess:
    """Run gcs from the tree's sources in another folder."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "gistcellsynth.cli", *args], cwd=cwd, env=env,
                          capture_output=True, text=True)


def built(tmp_path: Path, *args: str) -> Path:
    out = tmp_path / "by_name"
    assert cli.main(["build", "--out", str(out), "--cells-dir", str(CELLS), *args]) == 0
    return out


def one_line(result: subprocess.CompletedProcess) -> str:
    """The single refusal line a failed command prints, with no traceback."""
    assert result.returncode != 0
    assert "Traceback" not in result.stdout + result.stderr
    lines = [line for line in (result.stdout + result.stderr).splitlines()
             if line and not line.endswith("cells failed")]
    assert len(lines) == 1, lines
    return lines[0]


def test_a_cell_by_path_from_another_folder(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    result = gcs("build", "--out", "out", str(CELLS / "gcs_inv_1.cdl"), cwd=work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("[1/1] gcs_inv_1: 3 sites")
    reference = built(tmp_path, "gcs_inv_1")
    assert (work / "out" / "gds" / "gcs_inv_1.gds").read_bytes() == (reference / "gds" / "gcs_inv_1.gds").read_bytes()
    assert f"from {CELLS.as_posix()}/gcs_inv_1.cdl and" in (work / "out" / "lef" / "gcs_inv_1.lef").read_text()


def test_a_relative_path_is_not_read_as_a_name(tmp_path):
    folder = tmp_path / "mine"
    folder.mkdir()
    (folder / "my_inv.cdl").write_text((CELLS / "gcs_inv_1.cdl").read_text().replace("gcs_inv_1", "my_inv"))
    result = gcs("build", "--out", "out", "mine/my_inv.cdl", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "out" / "gds" / "my_inv.gds").is_file()


def test_subckt_picks_one_of_two(tmp_path):
    both = tmp_path / "two.cdl"
    both.write_text((CELLS / "gcs_inv_1.cdl").read_text() + (CELLS / "gcs_buf_2.cdl").read_text())
    result = gcs("build", "--out", "out", "--subckt", "gcs_buf_2", str(both), cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    reference = built(tmp_path, "gcs_buf_2")
    assert (tmp_path / "out" / "gds" / "gcs_buf_2.gds").read_bytes() == (reference / "gds" / "gcs_buf_2.gds").read_bytes()
    assert not (tmp_path / "out" / "gds" / "gcs_inv_1.gds").exists()


def test_two_subcircuits_without_subckt(tmp_path):
    both = tmp_path / "two.cdl"
    both.write_text((CELLS / "gcs_inv_1.cdl").read_text() + (CELLS / "gcs_buf_2.cdl").read_text())
    line = one_line(gcs("build", "--out", "out", str(both), cwd=tmp_path))
    assert line == (f"[1/1] {both}: FAILED: {both}: holds 2 subcircuits (gcs_inv_1, gcs_buf_2); "
                    "pick one with --subckt")


def test_a_missing_netlist(tmp_path):
    line = one_line(gcs("build", "--out", "out", "absent.cdl", cwd=tmp_path))
    assert line == "[1/1] absent.cdl: FAILED: absent.cdl: cannot read: No such file or directory"


def test_a_missing_cell_name(tmp_path):
    line = one_line(gcs("build", "--out", "out", "--cells-dir", str(CELLS), "gcs_nothing_1", cwd=tmp_path))
    assert line.startswith(f"[1/1] gcs_nothing_1: FAILED: {CELLS}/gcs_nothing_1.cdl: cannot read")


def test_verilog_without_its_liberty_is_refused_or_written_without_specify(tmp_path):
    library = str(CELLS / "library.toml")
    line = one_line(gcs("verilog", "--library", library, "--out", "out", "gcs_inv_1", cwd=tmp_path))
    assert line == ("gcs: liberty/gcs__tt_025C_0v50.lib: cannot read (No such file or directory); "
                    "give --liberty FILE, or --no-specify")
    done = gcs("verilog", "--library", library, "--out", "out", "--no-specify", "gcs_inv_1", cwd=tmp_path)
    assert done.returncode == 0 and "specify" not in (tmp_path / "out" / "verilog" / "gcs_inv_1.v").read_text()


def test_a_missing_rule_table(tmp_path):
    line = one_line(gcs("build", "--out", "out", "--rules", "absent.toml", str(CELLS / "gcs_inv_1.cdl"), cwd=tmp_path))
    assert line == "gcs: absent.toml: cannot read the rule table: No such file or directory"


def test_a_garbled_rule_table(tmp_path):
    table = tmp_path / "garbled.toml"
    text = (ROOT / "rules" / "gcs7t.toml").read_text()
    number = next(n for n, line in enumerate(text.splitlines(), 1) if line.startswith("height = 2.38"))
    table.write_text(text.replace("height = 2.38", "height = = 2.38"))
    line = one_line(gcs("build", "--out", "out", "--rules", str(table), str(CELLS / "gcs_inv_1.cdl"), cwd=tmp_path))
    assert line.startswith(f"gcs: {table}:{number}: not valid TOML: ")


def test_a_table_past_a_template_limit_names_its_line(tmp_path):
    table = tmp_path / "tall.toml"
    text = (ROOT / "rules" / "gcs7t.toml").read_text()
    number = next(n for n, line in enumerate(text.splitlines(), 1) if line.startswith("height = 2.38"))
    table.write_text(text.replace("height = 2.38", "height = 2.72"))
    line = one_line(gcs("build", "--out", "out", "--rules", str(table), str(CELLS / "gcs_inv_1.cdl"), cwd=tmp_path))
    assert line.startswith(f"gcs: {table}:{number}: template.height: ")


def test_a_synthesis_refusal_names_the_file_and_line(tmp_path):
    cell = tmp_path / "wide.cdl"
    cell.write_text((CELLS / "gcs_inv_1.cdl").read_text().replace("W=0.42", "W=0.63"))
    number = next(n for n, line in enumerate(cell.read_text().splitlines(), 1) if line.startswith("MN0"))
    line = one_line(gcs("build", "--out", "out", str(cell), cwd=tmp_path))
    assert line.startswith(f"[1/1] {cell}: FAILED: {cell}:{number}: gcs_inv_1: MN0: W=0.63 cannot be cut")


def test_debug_shows_the_traceback(tmp_path):
    result = gcs("build", "--debug", "--out", "out", "--rules", "absent.toml", "gcs_inv_1", cwd=tmp_path)
    assert result.returncode != 0
    assert "Traceback" in result.stderr and "RuleError" in result.stderr
    with pytest.raises(rules.RuleError):
        cli.main(["build", "--debug", "--out", str(tmp_path), "--rules", str(tmp_path / "absent.toml"), "gcs_inv_1"])


def test_vmin_bench_outside_signoff_is_refused(monkeypatch):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "gistcellsynth.cli", "vmin", "gcs_inv_1", "--bench"], cwd=ROOT,
                            env={**env, "PYTHONPATH": str(ROOT / "src")}, capture_output=True, text=True)
    assert "sets SIGNOFF_HEADER" in one_line(result)


def test_vmin_refuses_an_unknown_corner_and_a_cell_without_netlist(tmp_path):
    assert "no corner 'nokit_tt'" in one_line(gcs("vmin", "gcs_inv_1", "--corner", "nokit_tt", cwd=ROOT))
    result = gcs("vmin", "gcs_inv_1", "--extracted", str(tmp_path), "--out", str(tmp_path / "out"), cwd=ROOT)
    assert "no extracted netlist" in one_line(result)


def test_vmin_windows_at_060_are_each_cells_step_ns():
    windows = cli._first_windows(ROOT / "signoff" / "gcs.toml")
    assert windows["gcs_inv_1"] == pytest.approx(3000e-9)
    assert windows["gcs_dff_1"] == pytest.approx(9500e-9)
    assert windows["gcs_dedff_1"] == pytest.approx(8500e-9)
