"""The supply sweep: its judges on made-up waves, its figures, its file reading and one real run."""

import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from gistcellsynth import library
from gistcellsynth.char import sweep
from gistcellsynth.char.config import CharError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sweep"
SUPPLY = 0.5
ENTRIES = library.entries(ROOT / "cells" / "library.toml")


def cell(name):
    return sweep.cell_of(name, ENTRIES[name])


# Made-up waves

def steps_for(levels, pin="Y"):
    return [sweep.Step({"A": 1 - level}, {pin: level}, label=f"A={1 - level}") for level in levels]


def spans(steps, length=1.0):
    return [(k * length, (k + 1) * length, step) for k, step in enumerate(steps)]


def wave_through(points, count=2001, stop=None):
    """Time and a wave linear between (time, volts) points."""
    stop = stop if stop is not None else points[-1][0]
    time = np.linspace(0.0, stop, count)
    return time, np.interp(time, [t for t, _ in points], [v for _, v in points])


def test_step_just_inside_and_just_past_each_threshold():
    steps = steps_for([0, 1])
    for low, high, verdict in [(0.099, 0.901, "pass"), (0.101, 0.901, "fail"), (0.099, 0.899, "fail")]:
        time, wave = wave_through([(0, low * SUPPLY), (1.0, low * SUPPLY), (1.05, high * SUPPLY),
                                   (2.0, high * SUPPLY)])
        found = sweep.judge_vmin(time, {"Y": wave}, SUPPLY, spans(steps))
        assert found.verdict == verdict, (low, high, found.reason)


def test_wrong_step_found_in_either_order():
    for levels in ([1, 0], [0, 1]):
        steps = steps_for(levels)
        # the output ends the second step at 50%, settled
        end = SUPPLY * levels[0]
        time, wave = wave_through([(0, end), (1.0, end), (1.05, 0.5 * SUPPLY), (2.0, 0.5 * SUPPLY)])
        found = sweep.judge_vmin(time, {"Y": wave}, SUPPLY, spans(steps))
        assert found.verdict == "fail"
        assert "step 1" in found.reason and "step 0" not in found.reason


def test_slow_output_is_undecided_not_failed():
    steps = steps_for([0, 1])
    time, wave = wave_through([(0, 0), (1.0, 0), (2.0, 0.8 * SUPPLY)])
    found = sweep.judge_vmin(time, {"Y": wave}, SUPPLY, spans(steps))
    assert found.verdict == "undecided"
    assert "step 1" in found.reason


def test_settled_failure_wins_over_an_undecided_step():
    steps = steps_for([0, 1, 0])
    time, wave = wave_through([(0, 0.5 * SUPPLY), (1.0, 0.5 * SUPPLY), (2.0, 0.8 * SUPPLY), (2.05, 0),
                               (3.0, 0)])
    found = sweep.judge_vmin(time, {"Y": wave}, SUPPLY, spans(steps))
    assert found.verdict == "fail"
    assert "step 0" in found.reason and "undecided: step 1" in found.reason


def hold_case(excursion_at, depth):
    """gcs_dff_1 hold with node s pushed towards the opposite rail by depth at one time."""
    dff = cell("gcs_dff_1")
    steps = sweep.hold_steps(dff)
    times = [windows * 1.0 + quiets * 10.0 for windows, quiets in sweep.starts(steps)]
    time = np.union1d(np.linspace(0.0, times[-1], 20001), times)
    waves = {name: np.zeros_like(time) for name in sweep.probes(dff, "hold")}

    # each unjudged step already carries the levels of the held step after it, and at a shared
    # boundary the earlier step's levels stand
    held = None
    for start, end, step in reversed(list(zip(times, times[1:], steps))):
        held = step.held or held
        level, value = held
        inside = (time >= start) & (time <= end)
        for node, rail in dff.hold[level].items():
            waves[node][inside] = SUPPLY * (rail if value else 1 - rail)
        waves["Q"][inside] = SUPPLY * value

    if excursion_at is not None:
        start, end = [(start, end) for start, end, step in zip(times, times[1:], steps) if step.held == ("low", 1)][0]
        at = start + excursion_at * (end - start)
        waves["s"][np.abs(time - at) < 0.05] = depth * SUPPLY
    return dff, time, waves, list(zip(times, times[1:], steps))


def test_hold_passes_on_the_rails():
    dff, time, waves, found_spans = hold_case(None, 0)
    found = sweep.judge_hold(time, waves, SUPPLY, found_spans, dff.hold, {"Q": dff.functions["Q"]})
    assert found.verdict == "pass", found.reason


@pytest.mark.parametrize("where", [0.2, 0.5, 0.9])
def test_storage_node_leaving_its_band_mid_hold_fails(where):
    dff, time, waves, found_spans = hold_case(where, 0.101)
    found = sweep.judge_hold(time, waves, SUPPLY, found_spans, dff.hold, {"Q": dff.functions["Q"]})
    assert found.verdict == "fail"
    assert "low 1" in found.reason and " s " in found.reason


def test_storage_node_just_inside_its_band_holds():
    dff, time, waves, found_spans = hold_case(0.5, 0.099)
    found = sweep.judge_hold(time, waves, SUPPLY, found_spans, dff.hold, {"Q": dff.functions["Q"]})
    assert found.verdict == "pass", found.reason


def test_hold_of_the_other_value_is_judged_too():
    dff, time, waves, found_spans = hold_case(None, 0)
    high_zero = [(start, end) for start, end, step in found_spans if step.held == ("high", 0)][0]
    inside = (time > high_zero[0]) & (time < high_zero[1])
    waves["Q"][inside] = 0.2 * SUPPLY
    found = sweep.judge_hold(time, waves, SUPPLY, found_spans, dff.hold, {"Q": dff.functions["Q"]})
    assert found.verdict == "fail" and "high 0" in found.reason and "Q" in found.reason


# Sequences

def test_flop_sequences_store_both_values_and_hold_against_d():
    for name in ("gcs_dff_1", "gcs_dedff_1"):
        steps = sweep.vmin_steps(cell(name))
        captured = {step.expect["Q"] for step in steps if step.expect}
        assert captured == {0, 1}
        clock_changes = [k for k in range(1, len(steps)) if steps[k].inputs["CK"] != steps[k - 1].inputs["CK"]]
        for k in clock_changes:
            assert steps[k].inputs["D"] == steps[k - 1].inputs["D"], name
    dual = sweep.vmin_steps(cell("gcs_dedff_1"))
    falls = [step.expect["Q"] for before, step in zip(dual, dual[1:]) if before.inputs["CK"] == 1
             and step.inputs["CK"] == 0]
    assert set(falls) == {0, 1}


def test_hold_levels_cover_both_values():
    for name in ("gcs_dff_1", "gcs_dedff_1"):
        held = {step.held for step in sweep.hold_steps(cell(name)) if step.held}
        assert held == {("high", 0), ("high", 1), ("low", 0), ("low", 1)}


def test_inverter_and_buffer_functions():
    assert [step.expect["Y"] for step in sweep.vmin_steps(cell("gcs_inv_1"))] == [1, 0, 1]
    assert [step.expect["X"] for step in sweep.vmin_steps(cell("gcs_buf_2"))] == [0, 1, 0]


def test_windows_fixed_and_growing_as_the_supply_falls():
    sizes = [sweep.window(supply) for supply in sweep.SUPPLIES]
    assert all(b >= a for a, b in zip(sizes, sizes[1:]))
    assert sweep.window(0.5) >= 30 * 1.4e-6
    assert sweep.SUPPLIES[0] == 0.60 and sweep.SUPPLIES[-1] == 0.05 and len(sweep.SUPPLIES) == 56


# Figures

def points(verdicts):
    return [{"supply": supply, "verdict": verdict} for supply, verdict in zip(sweep.SUPPLIES, verdicts)]


def test_figure_is_the_end_of_the_unbroken_run():
    verdicts = ["pass"] * 20 + ["fail"] * 5 + ["pass"] * 2 + ["fail"] * 29
    found = sweep.figure(points(verdicts))
    assert found["figure"] == 0.41
    assert found["first_fail"] == 0.40
    assert found["passing_below"] == [0.35, 0.34]


def test_top_failing_gives_no_figure():
    found = sweep.figure(points(["fail"] + ["pass"] * 55))
    assert found["figure"] is None and found["first_fail"] == 0.60
    assert len(found["passing_below"]) == 55
    assert "0.60 V fails" in found["text"]


def test_every_point_passing_gives_at_most_the_bottom():
    found = sweep.figure(points(["pass"] * 56))
    assert found["figure"] == 0.05 and found["at_most"]
    assert found["text"] == "at most 0.05 V"


def test_undecided_point_stops_the_sweep():
    found = points(["pass"] * 30 + ["fail"] * 26)
    found[40]["verdict"], found[40]["reason"] = "undecided", "step 6 (CK=1 D=0): Q ends at 0.5, still moving"
    with pytest.raises(CharError, match="0.20 V step 6"):
        sweep.summary(found, "gcs_dff_1 ss vmin")


# Reading

def test_missing_file_raises(tmp_path):
    with pytest.raises(CharError, match="missing"):
        sweep.read_waves(tmp_path / "600mV.txt", ["A", "Y"], ["v(a)", "v(y)"], 1.0)


@pytest.mark.parametrize("case,complaint", [
    ("garbled.txt", "unreadable"),
    ("columns.txt", "header"),
    ("short.txt", "expected 0 to"),
    ("nan.txt", "finite"),
])
def test_garbled_file_raises(case, complaint):
    with pytest.raises(CharError, match=complaint):
        sweep.read_waves(CASES / case, ["A", "Y"], ["v(a)", "v(y)"], 2e-5)


def test_whole_file_reads():
    time, waves = sweep.read_waves(CASES / "good.txt", ["A", "Y"], ["v(a)", "v(y)"], 2e-5)
    assert time[-1] == 2e-5 and waves["Y"][0] == pytest.approx(0.6)


def test_ngspice_error_is_placed_at_its_point(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = "\n".join([
        "* error test", "V1 a 0 1", "R1 a 0 1k", ".control",
        f"echo {sweep.MARK} 0.60", "op", "wrdata 600mV.txt v(a)",
        f"echo {sweep.MARK} 0.59", "op", "wrdata 590mV.txt v(nowhere)",
        ".endc", ".end", ""])
    errors, seconds = sweep.simulate(tmp_path, text)
    assert list(errors) == [0.59] and "nowhere" in errors[0.59][0]
    assert seconds >= 0


# One real run

def test_inverter_sweep_at_tt(tmp_path):
    netlist = ROOT / "build" / "extracted" / "gcs_inv_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run signoff extract first"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    found = sweep.run("gcs_inv_1", "tt_025C_0v50", ["vmin"], extracted=ROOT / "build" / "extracted",
                      out=tmp_path, root=ROOT)
    written = json.loads((tmp_path / "gcs_inv_1" / "tt_025C_0v50.json").read_text())
    assert written == found
    result = found["vmin"]
    assert [point["supply"] for point in result["points"]] == list(sweep.SUPPLIES)
    assert result["points"][0]["verdict"] == "pass"
    assert result["figure"] is not None and 0.05 <= result["figure"] <= 0.40
    assert result["cpu_s"] > 0
