"""The Liberty in the tools that read it: OpenSTA's pulse-width check of gcs_dff_1 just under and just
over its least CK high and low times, Yosys mapping a shift register with each corner's file, and
OpenSTA's CK to Q of the mapped register against the table."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gistcellsynth.views import libread

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sta"
CORNERS = ["tt_025C_0v50", "ss_025C_0v50", "tt_025C_1v80"]
TT = ROOT / "liberty" / "gcs__tt_025C_0v50.lib"
SLEW = 300.0  # ns: between the width table's points at 100 and 1800 ns


def sta(tmp_path: Path, script: str) -> str:
    path = tmp_path / "run.tcl"
    path.write_text(script + "\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(path)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr, done.stdout
    return done.stdout


def least_width(level: str) -> float:
    tables = libread.read(TT)
    ck = tables.cell("gcs_dff_1").first("pin", "CK")
    width = next(t for t in ck.all("timing") if t.get("timing_type") == "min_pulse_width")
    table = width.first("rise_constraint" if level == "high" else "fall_constraint")
    return float(np.interp(SLEW, tables.index(table, 1), tables.values(table)[0]))


def pulse_check(tmp_path: Path, high: float, low: float) -> tuple[float, float, str]:
    out = sta(tmp_path, f"""read_liberty {TT}
read_verilog {CASES / 'pulse.v'}
link_design pulse
create_clock -name ck -period {high + low:.6f} -waveform {{0 {high:.6f}}} [get_ports CK]
set_clock_transition {SLEW} [get_clocks ck]
report_check_types -min_pulse_width -verbose -digits 6""")
    found = re.findall(r"([-\d.]+)\s+required pulse width \((high|low)\)\s+([-\d.]+)\s+actual pulse width"
                       r"\s+-+\s+([-\d.]+)\s+slack \((MET|VIOLATED)\)", out)
    assert len(found) == 1, out
    required, which, actual, slack, verdict = found[0]
    return float(required), float(actual), f"{which} {verdict}"


@pytest.mark.parametrize("level", ["high", "low"])
@pytest.mark.parametrize("share, verdict", [(0.99, "VIOLATED"), (1.01, "MET")])
def test_a_ck_pulse_just_under_its_least_width_violates_and_just_over_passes(tmp_path, level, share, verdict):
    width = least_width(level)
    other = 3 * max(least_width("high"), least_width("low"))
    high, low = (share * width, other) if level == "high" else (other, share * width)
    required, actual, found = pulse_check(tmp_path, high, low)
    # OpenSTA's lookup of the width table at this CK slew is the hand interpolation above
    assert required == pytest.approx(width, abs=2e-4)
    assert actual == pytest.approx(share * width, abs=2e-4)
    assert found == f"{level} {verdict}"


def mapped(tmp_path: Path, corner: str) -> str:
    lib = ROOT / "liberty" / f"gcs__{corner}.lib"
    out = tmp_path / f"shift_{corner}.v"
    script = (f"read_liberty -lib {lib}; read_verilog {CASES / 'shift.v'}; synth -top shift; "
              f"dfflibmap -liberty {lib}; opt_clean; write_verilog -noattr {out}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return out.read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_a_shift_register_onto_gcs_dff_1(tmp_path, corner):
    text = mapped(tmp_path, corner)
    cells = re.findall(r"^\s*(\S+) \S+ \($", text, re.M)
    assert cells == ["gcs_dff_1"] * 4, text


def test_opensta_ck_to_q_of_the_mapped_register_is_the_table_entry(tmp_path):
    mapped(tmp_path, "tt_025C_0v50")
    tables = libread.read(TT)
    arc = next(t for t in tables.cell("gcs_dff_1").first("pin", "Q").all("timing")
               if t.get("timing_type") == "rising_edge")
    rise, fall = arc.first("cell_rise"), arc.first("cell_fall")
    slew, load = tables.index(rise, 1)[2], tables.index(rise, 2)[2]
    out = sta(tmp_path, f"""read_liberty {TT}
read_verilog shift_tt_025C_0v50.v
link_design shift
create_clock -name ck -period 5000 [get_ports clk]
set_clock_transition {slew} [get_clocks ck]
set_load {load} [get_ports q]
set_output_delay 0 -clock ck [get_ports q]
report_checks -rise_to [get_ports q] -digits 4
report_checks -fall_to [get_ports q] -digits 4""")
    found = re.findall(r"^\s*([\d.]+)\s+[\d.]+ ([v^]) \S+/Q \(gcs_dff_1\)$", out, re.M)
    assert [edge for _, edge in found] == ["^", "v"], out
    assert float(found[0][0]) == pytest.approx(tables.values(rise)[2][2], abs=1e-4)
    assert float(found[1][0]) == pytest.approx(tables.values(fall)[2][2], abs=1e-4)
