"""Our own dual-edge check: every cell with clocked_on_also has both edges' arcs, setup, hold and
pulse widths at every corner, and a Liberty file lacking one, or with one table garbled, fails."""

import subprocess
import sys
from pathlib import Path

import pytest

from gistcellsynth.views import dualedge

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_025C_0v50", "ss_025C_0v50", "tt_025C_1v80"]
COMMITTED = [ROOT / "liberty" / f"gcs__{corner}.lib" for corner in CORNERS]
TT = COMMITTED[0]


def _closing(text: str, opening: int) -> int:
    """The index just past the brace that closes the one at opening."""
    depth = 0
    for at in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return at + 1
    raise AssertionError("unbalanced braces")


def _span(text: str, start: int, head: str) -> tuple[int, int]:
    begin = text.index(head, start)
    return begin, _closing(text, text.index("{", begin))


def cut(text: str, pin: str, timing: str, table: str | None = None, cell: str = "gcs_dedff_1") -> str:
    """The text without gcs_dedff_1's timing group of this pin and type, or without one of its tables."""
    cell_start, cell_end = _span(text, 0, f'cell ("{cell}")')
    pin_start, pin_end = _span(text, cell_start, f'pin ("{pin}")')
    mark = text.index(f'timing_type : "{timing}";', pin_start)
    assert mark < pin_end
    group_start = text.rindex("timing () {", pin_start, mark)
    group_end = _closing(text, text.index("{", group_start))
    if table is None:
        return text[:group_start] + text[group_end:]
    table_start, table_end = _span(text, group_start, f"{table} (")
    assert table_end <= group_end
    return text[:table_start] + text[table_end:]


def problems_of(tmp_path: Path, tt_text: str) -> list[str]:
    path = tmp_path / "gcs__tt_025C_0v50.lib"
    path.write_text(tt_text)
    found, _ = dualedge.check([path, *COMMITTED[1:]])
    return found


def test_the_committed_files_pass():
    found, cells = dualedge.check(COMMITTED)
    assert found == [] and cells == ["gcs_dedff_1"]


@pytest.mark.parametrize("pin, timing, table, says", [
    ("Q", "falling_edge", None, "gcs_dedff_1: Q has no falling_edge arc from CK"),
    ("Q", "rising_edge", None, "gcs_dedff_1: Q has no rising_edge arc from CK"),
    ("Q", "falling_edge", "fall_transition", "Q falling_edge arc from CK has no fall_transition table"),
    ("D", "setup_falling", None, "gcs_dedff_1: D has no setup_falling to CK"),
    ("D", "hold_rising", None, "gcs_dedff_1: D has no hold_rising to CK"),
    ("D", "hold_falling", "rise_constraint", "D hold_falling to CK has no rise_constraint table"),
    ("CK", "min_pulse_width", None, "gcs_dedff_1: CK has no min_pulse_width"),
    ("CK", "min_pulse_width", "fall_constraint", "CK has no low pulse width"),
    ("CK", "min_pulse_width", "rise_constraint", "CK has no high pulse width"),
])
def test_one_missing_arc_constraint_or_width_fails(tmp_path, pin, timing, table, says):
    found = problems_of(tmp_path, cut(TT.read_text(), pin, timing, table))
    assert len(found) == 1 and says in found[0], found


@pytest.mark.parametrize("change, says", [
    (lambda body: body.replace('"', '"x, ', 1), "garbled cell_fall table"),        # a word for a number
    (lambda body: body.replace(", ", ", , ", 1), "garbled cell_fall table"),       # an empty value
    (lambda body: body.replace(", ", " ", 1), "garbled cell_fall table"),          # one value short in a row
    (lambda body: body.replace('"', '"1, ', 1), "garbled cell_fall table"),        # one value over in a row
])
def test_a_garbled_table_fails(tmp_path, change, says):
    text = TT.read_text()
    cell_start = text.index('cell ("gcs_dedff_1")')
    mark = text.index('timing_type : "falling_edge";', cell_start)
    values = text.index("values (", text.index("cell_fall (", mark))
    end = text.index(");", values)
    garbled = text[:values] + change(text[values:end]) + text[end:]
    found = problems_of(tmp_path, garbled)
    assert len(found) == 1 and says in found[0], found


def test_a_cell_missing_from_one_corner_fails(tmp_path):
    text = TT.read_text()
    start, end = _span(text, 0, 'cell ("gcs_dedff_1")')
    found = problems_of(tmp_path, text[:start] + text[end:])
    assert found == [f"{tmp_path / 'gcs__tt_025C_0v50.lib'}: gcs_dedff_1: missing from this corner"]


def test_a_corner_where_the_cell_lost_its_second_clock_fails(tmp_path):
    found = problems_of(tmp_path, TT.read_text().replace('      clocked_on_also : "!CK";\n', "", 1))
    assert len(found) == 1 and found[0].endswith("gcs_dedff_1: no clocked_on_also here")


def test_files_with_no_dual_edge_cell_fail(tmp_path):
    path = tmp_path / "plain.lib"
    path.write_text(TT.read_text().replace('      clocked_on_also : "!CK";\n', "", 1))
    found, cells = dualedge.check([path])
    assert cells == [] and found == [f"no cell with clocked_on_also in {path}"]


def test_missing_garbled_or_no_files_fail(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(TT.read_text()[:-3])
    assert dualedge.check([]) == (["no Liberty file given"], [])
    found, _ = dualedge.check([tmp_path / "absent.lib", garbled, *COMMITTED[1:]])
    assert "absent.lib: cannot read" in found[0] and "garbled.lib" in found[1] and len(found) == 2


def test_the_command_prints_each_problem_and_exits_1(tmp_path):
    path = tmp_path / "gcs__tt_025C_0v50.lib"
    path.write_text(cut(TT.read_text(), "Q", "falling_edge"))
    done = subprocess.run([sys.executable, "-m", "gistcellsynth.cli", "dual-edge", str(path)],
                          capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "src")})
    assert done.returncode == 1
    assert done.stdout.splitlines() == [f"{path}: gcs_dedff_1: Q has no falling_edge arc from CK",
                                        "gcs dual-edge: FAIL, 1 problem in 1 file"]
    done = subprocess.run([sys.executable, "-m", "gistcellsynth.cli", "dual-edge", *map(str, COMMITTED)],
                          capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "src")})
    assert done.returncode == 0 and done.stdout == "gcs dual-edge: pass, gcs_dedff_1 complete in 3 files\n"
