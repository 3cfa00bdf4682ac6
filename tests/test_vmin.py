import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from gistcellsynth import library
from gistcellsynth.char import program, vmin
from gistcellsynth.char.config import CharError

ROOT = Path(__file__).resolve().parents[1]
ENTRIES = library.entries(ROOT / "cells/library.toml")


# synthetic cells for the search

class Cell:
    """Passes where passes(vdd) is true once its delay fits the window; a window shorter than the
    delay leaves the output moving."""

    def __init__(self, passes, delay=lambda vdd: 1e-8 * math.exp((0.6 - vdd) / 0.08), crash_at=None):
        self.passes = passes
        self.delay = delay
        self.crash_at = crash_at
        self.calls = []

    def __call__(self, vdd, window):
        self.calls.append((vdd, window))
        if self.crash_at is not None and abs(vdd - self.crash_at) < 1e-9:
            raise CharError("ngspice stopped: timestep too small")
        if window < self.delay(vdd):
            return vmin.Outcome("vmin", vdd, window, "undecided", reason="Y still moving")
        if self.passes(vdd):
            return vmin.Outcome("vmin", vdd, window, "pass", settle_s=self.delay(vdd))
        return vmin.Outcome("vmin", vdd, window, "fail", reason="Y at 40% of the supply")


def edge_at(edge):
    return lambda vdd: vdd >= edge - 1e-12


def test_exponential_delay_finds_the_edge_on_the_5_mv_grid():
    cell = Cell(edge_at(0.212))
    result = vmin.search(cell, "vmin", "tt", 1e-6)
    assert result.bound == "" and result.figure == pytest.approx(0.215)
    assert not any(point.verdict == "undecided" for point in result.points)
    # the last two runs confirm the edge with the long window
    assert [round(vdd, 3) for vdd, _ in cell.calls[-2:]] == [0.215, 0.21]
    assert cell.calls[-1][1] > cell.calls[-3][1]


@pytest.mark.parametrize("edge, expected", [(0.3101, 0.315), (0.3099, 0.310), (0.310, 0.310)])
def test_result_lies_within_5_mv_above_the_true_edge(edge, expected):
    result = vmin.search(Cell(edge_at(edge)), "vmin", "tt", 1e-6)
    assert result.figure == pytest.approx(expected)
    assert 0 <= result.figure - edge < vmin.STEP


def test_a_cell_that_passes_lower_but_fails_in_between_gives_the_top_of_the_failing_band():
    # passes from 0.10 to 0.20 V and from 0.45 V up; the first bisection point, 0.325 V, fails
    cell = Cell(lambda vdd: 0.10 <= vdd < 0.20 or vdd >= 0.45)
    result = vmin.search(cell, "vmin", "tt", 1e-6)
    assert result.figure == pytest.approx(0.45)


@pytest.mark.xfail(strict=True, reason="listed miss: bisection does not see a failing band that no probe lands "
                                        "in; the descending sweep does, as a pass below its first failure")
def test_a_failing_band_between_the_probes_is_found():
    # passes from 0.15 V up except between 0.40 and 0.45 V; the probes 0.325, 0.185, ... pass
    cell = Cell(lambda vdd: vdd >= 0.15 and not 0.40 <= vdd < 0.45)
    result = vmin.search(cell, "vmin", "tt", 1e-6)
    assert result.figure == pytest.approx(0.45)


def test_a_cell_that_fails_at_060_has_no_figure():
    result = vmin.search(Cell(edge_at(0.62)), "vmin", "tt", 1e-6)
    assert result.bound == "above" and result.figure is None
    assert result.text == "above 0.60 V"


def test_a_cell_that_passes_at_the_floor_is_at_most_005():
    result = vmin.search(Cell(edge_at(0.0)), "vmin", "tt", 1e-6)
    assert result.bound == "at most" and result.text == "at most 0.05 V"
    assert len(result.points) == 2


def test_a_crashing_run_ends_the_search_as_not_run():
    result = vmin.search(Cell(edge_at(0.2), crash_at=0.325), "vmin", "tt", 1e-6)
    assert result.bound == "not run" and result.figure is None
    assert "0.325 V" in result.reason and "timestep too small" in result.reason
    assert result.points[-1].verdict == "error"


@pytest.mark.parametrize("text", [None, " time v(y)\n 0 0.1\n 1e-6 garbled\n 2e-6 0.3\n"])
def test_missing_or_garbled_output_ends_the_search_as_not_run(tmp_path, text):
    path = tmp_path / "point.txt"
    if text is not None:
        path.write_text(text)

    def simulate(vdd, window):
        vmin.read_waves(path, ["Y"])
        raise AssertionError("a garbled file was read")

    result = vmin.search(simulate, "vmin", "tt", 1e-6)
    assert result.bound == "not run" and result.figure is None
    assert "0.600 V" in result.reason


def test_a_short_window_runs_again_ten_times_longer():
    cell = Cell(edge_at(0.2), delay=lambda vdd: 5e-6 if vdd > 0.59 else 1e-8 * math.exp((0.6 - vdd) / 0.08))
    result = vmin.search(cell, "vmin", "tt", 1e-6)
    assert result.points[0].verdict == "undecided" and result.points[1].verdict == "pass"
    assert cell.calls[1][1] == pytest.approx(10 * cell.calls[0][1])
    assert result.figure == pytest.approx(0.2)


def test_still_moving_after_the_longer_window_is_not_run():
    cell = Cell(edge_at(0.2), delay=lambda vdd: 1.0)
    result = vmin.search(cell, "vmin", "tt", 1e-6)
    assert result.bound == "not run" and "still moves" in result.reason
    assert [point.verdict for point in result.points] == ["undecided", "undecided"]


class Forgetful(Cell):
    """Below keeps_from, a stored value is lost in a window longer than forgets_after."""

    def __init__(self, passes, keeps_from, forgets_after):
        super().__init__(passes)
        self.keeps_from, self.forgets_after = keeps_from, forgets_after

    def __call__(self, vdd, window):
        if vdd < self.keeps_from - 1e-12 and window > self.forgets_after and self.passes(vdd):
            self.calls.append((vdd, window))
            return vmin.Outcome("vmin", vdd, window, "fail", reason="Q lost its 1")
        return super().__call__(vdd, window)


def test_an_edge_that_fails_its_long_window_moves_the_search_up():
    cell = Forgetful(edge_at(0.2), keeps_from=0.26, forgets_after=5e-5)
    result = vmin.search(cell, "vmin", "tt", 1e-6)
    assert result.figure == pytest.approx(0.26)
    # the last two runs are the long-window confirmation of 0.26 V and 0.255 V
    assert [round(vdd, 3) for vdd, _ in cell.calls[-2:]] == [0.26, 0.255]


def test_a_point_below_that_passes_its_long_window_moves_the_search_down():
    # fails below 0.2 V with an ordinary window, but from 0.19 V on passes with a long one
    class Slow(Cell):
        def __call__(self, vdd, window):
            outcome = super().__call__(vdd, window)
            if outcome.verdict == "fail" and vdd >= 0.19 - 1e-12 and window > 1e-4:
                return vmin.Outcome("vmin", vdd, window, "pass", settle_s=self.delay(vdd))
            return outcome

    result = vmin.search(Slow(edge_at(0.2)), "vmin", "tt", 1e-6)
    assert result.figure == pytest.approx(0.19)


def test_a_top_that_fails_its_long_window_is_above_060():
    cell = Forgetful(edge_at(0.6), keeps_from=0.7, forgets_after=5e-7)
    result = vmin.search(cell, "vmin", "tt", 1e-7)
    assert result.bound == "above"


def test_window_follows_equation_2():
    passed = vmin.Outcome("vmin", 0.30, 1e-3, "pass", settle_s=2e-5)
    # by hand: 10 x 20 us x exp(0.1 / 0.039) x 0.2 / 0.3 = 10 x 20 us x 12.99 x 0.667 = 1.732 ms
    assert vmin.window_at(0.20, passed) == pytest.approx(1.732e-3, rel=1e-3)
    assert vmin.window_at(0.30, passed) == pytest.approx(2e-4)


# waveforms and judges

def _logic(cell):
    return program.Logic(cell, ENTRIES[cell])


def _traces(wave, window, vdd, logic, model, points=4000):
    times = numpy.linspace(0, wave.stop, points)
    marks = [end for end, _, _ in wave.ends] + [flip for _, flip, _ in wave.captures]
    times = numpy.union1d(times, marks + [mark - window / 10 for mark in marks])
    return {"time": times, **model(times)}


def _inverter(delay, vdd, wave, swing=1.0):
    """Y follows !A after a first-order lag; swing < 1 leaves it short of the rails."""
    def model(times):
        a = numpy.zeros_like(times)
        level = 0
        for at, pin, new in sorted(wave.moves):
            a[times > at] = new
        target = (1 - a) * vdd
        y = numpy.empty_like(times)
        y[0] = target[0]
        for index in range(1, len(times)):
            step = times[index] - times[index - 1]
            y[index] = target[index] + (y[index - 1] - target[index]) * math.exp(-step / delay)
        low, high = (1 - swing) / 2 * vdd, (1 + swing) / 2 * vdd
        y = low + (y / vdd) * (high - low)
        return {"A": a * vdd, "Y": y}
    return model


def test_inverter_judge_passes_and_gives_its_settling_time():
    logic = _logic("gcs_inv_1")
    steps = vmin.vectors(logic)
    wave = vmin.vector_wave(logic, steps, 1e-6)
    traces = _traces(wave, 1e-6, 0.4, logic, _inverter(2e-8, 0.4, wave))
    outcome = vmin.judge_vectors(traces, wave, 1e-6, 0.4, logic)
    assert outcome.verdict == "pass"
    # 10% to 90%: ln(10) time constants
    assert outcome.settle_s == pytest.approx(2e-8 * math.log(10), rel=0.05)


@pytest.mark.parametrize("swing, verdict", [(0.79, "fail"), (0.81, "pass")])
def test_inverter_just_past_and_just_inside_the_10_to_90_limit(swing, verdict):
    logic = _logic("gcs_inv_1")
    wave = vmin.vector_wave(logic, vmin.vectors(logic), 1e-6)
    traces = _traces(wave, 1e-6, 0.4, logic, _inverter(2e-8, 0.4, wave, swing))
    assert vmin.judge_vectors(traces, wave, 1e-6, 0.4, logic).verdict == verdict


def test_a_window_one_step_short_of_settling_is_undecided_not_failed():
    logic = _logic("gcs_inv_1")
    window = 1e-6
    wave = vmin.vector_wave(logic, vmin.vectors(logic), window)
    # a time constant at which the output reaches only 80% by the window's end
    tau = window / math.log(1 / 0.2)
    traces = _traces(wave, window, 0.4, logic, _inverter(tau, 0.4, wave))
    outcome = vmin.judge_vectors(traces, wave, window, 0.4, logic)
    assert outcome.verdict == "undecided"


def test_run_that_stops_short_is_refused():
    logic = _logic("gcs_inv_1")
    wave = vmin.vector_wave(logic, vmin.vectors(logic), 1e-6)
    traces = _traces(wave, 1e-6, 0.4, logic, _inverter(2e-8, 0.4, wave))
    short = {name: values[: len(values) // 2] for name, values in traces.items()}
    with pytest.raises(CharError, match="stopped"):
        vmin.judge_vectors(short, wave, 1e-6, 0.4, logic)


def test_vectors_cover_both_stored_values_of_each_flop():
    for cell in ("gcs_dff_1", "gcs_dedff_1", "gcs_dff2_1"):
        steps = vmin.vectors(_logic(cell))
        for out in _logic(cell).outputs:
            assert {step.outputs[out] for step in steps} - {None} == {0, 1}


def test_a_sequence_that_never_moves_an_output_is_refused():
    entry = {"function": "Y = 1", "inputs": ["A"], "outputs": ["Y"]}
    with pytest.raises(CharError, match="never sets Y to 0"):
        vmin.vectors(program.Logic("tie", entry))


def _flop_model(wave, vdd, logic, hold, drop=None):
    """Ideal latches driven by the hold sequence's CK and D; drop names a latch whose node drifts
    to D's level while it should hold."""
    def model(times):
        clock = numpy.zeros_like(times)
        data = numpy.zeros_like(times)
        data[:] = 1
        # each move takes effect halfway up its ramp, as the ramped source's does
        ramp = (wave.spans[0][0] - wave.captures[0][1]) / 2
        for at, pin, new in sorted(wave.moves):
            (clock if pin == logic.clock else data)[times >= at + ramp] = new
        high_latch = numpy.empty_like(times)    # opaque while CK is high
        low_latch = numpy.empty_like(times)
        high_latch[0] = low_latch[0] = data[0]
        for index in range(1, len(times)):
            high_latch[index] = high_latch[index - 1] if clock[index] else data[index]
            if logic.clock_also:
                low_latch[index] = data[index] if clock[index] else low_latch[index - 1]
            else:
                low_latch[index] = high_latch[index] if clock[index] else low_latch[index - 1]
            if drop == "low" and not clock[index]:
                low_latch[index] = data[index]
            if drop == "high" and clock[index]:
                high_latch[index] = data[index]
        q = numpy.where(clock > 0, high_latch, low_latch) if logic.clock_also else low_latch
        found = {"CK": clock * vdd, "D": data * vdd, "Q": q * vdd}
        for node, level in hold.high.items():
            found[f"xdut.{node}"] = (high_latch if level else 1 - high_latch) * vdd
        for node, level in hold.low.items():
            found[f"xdut.{node}"] = (low_latch if level else 1 - low_latch) * vdd
        return found
    return model


@pytest.mark.parametrize("cell", ["gcs_dff_1", "gcs_dedff_1"])
def test_hold_sequence_passes_a_flop_that_holds(cell):
    logic = _logic(cell)
    hold = vmin.hold_nodes(cell, ENTRIES[cell])
    wave = vmin.hold_wave(logic, hold, 1e-5)
    traces = _traces(wave, 1e-5, 0.5, logic, _flop_model(wave, 0.5, logic, hold), points=20000)
    assert vmin.judge_hold(traces, wave, 1e-5, 0.5, logic).verdict == "pass"


@pytest.mark.parametrize("drop", ["high", "low"])
def test_dual_edge_hold_sequence_fails_a_model_that_drops_one_latch(drop):
    cell = "gcs_dedff_1"
    logic = _logic(cell)
    hold = vmin.hold_nodes(cell, ENTRIES[cell])
    wave = vmin.hold_wave(logic, hold, 1e-5)
    traces = _traces(wave, 1e-5, 0.5, logic, _flop_model(wave, 0.5, logic, hold, drop), points=20000)
    outcome = vmin.judge_hold(traces, wave, 1e-5, 0.5, logic)
    assert outcome.verdict == "fail"
    assert f"CK {drop}" in outcome.reason


def test_dual_edge_sequence_sets_d_back_before_each_edge_and_flips_it_after():
    logic = _logic("gcs_dedff_1")
    hold = vmin.hold_nodes("gcs_dedff_1", ENTRIES["gcs_dedff_1"])
    window = 1e-5
    wave = vmin.hold_wave(logic, hold, window)
    clock_edges = [at for at, pin, _ in wave.moves if pin == "CK"]
    assert len(clock_edges) == 4 and len(wave.captures) == 4 and len(wave.spans) == 4
    for edge, (captured_at, flip, _) in zip(clock_edges, wave.captures):
        level_before = [new for at, pin, new in wave.moves if pin == "D" and at == edge - window]
        level_after = [new for at, pin, new in wave.moves if pin == "D" and at == flip]
        assert captured_at == edge and level_before and level_after == [1 - level_before[0]]


def test_single_edge_sequence_captures_at_the_rising_edge_only():
    logic = _logic("gcs_dff_1")
    wave = vmin.hold_wave(logic, vmin.hold_nodes("gcs_dff_1", ENTRIES["gcs_dff_1"]), 1e-5)
    assert len(wave.captures) == 2 and len(wave.spans) == 4
    assert [what for _, _, _, what in wave.spans] == ["1 with CK high", "1 with CK low", "0 with CK high",
                                                      "0 with CK low"]


@pytest.mark.parametrize("order", [0, 1])
def test_hold_judge_names_the_node_that_leaves_its_band_in_either_order(order):
    logic = _logic("gcs_dff_1")
    hold = vmin.Hold(*(({"m": 1, "mb": 0}, {"s": 0, "sb": 1}) if order == 0 else ({"mb": 0, "m": 1}, {"sb": 1, "s": 0})))
    wave = vmin.hold_wave(logic, hold, 1e-5)
    traces = _traces(wave, 1e-5, 0.5, logic, _flop_model(wave, 0.5, logic, hold), points=20000)
    # mb rises to 10.5% of the supply while the master holds a 1, m stays within 9.5%
    start, end, _, _ = wave.spans[0]
    inside = (traces["time"] >= start) & (traces["time"] <= end)
    traces["xdut.mb"] = traces["xdut.mb"].copy()
    traces["xdut.m"] = traces["xdut.m"].copy()
    traces["xdut.mb"][inside] = 0.105 * 0.5
    traces["xdut.m"][inside] = 0.905 * 0.5
    outcome = vmin.judge_hold(traces, wave, 1e-5, 0.5, logic)
    assert outcome.verdict == "fail" and outcome.reason.startswith("mb reached 10.5%")
    traces["xdut.mb"][inside] = 0.095 * 0.5
    assert vmin.judge_hold(traces, wave, 1e-5, 0.5, logic).verdict == "pass"


def test_hold_nodes_are_required_for_a_flop():
    with pytest.raises(CharError, match="storage nodes"):
        vmin.hold_nodes("gcs_dff_1", {k: v for k, v in ENTRIES["gcs_dff_1"].items() if k != "hold"})
    with pytest.raises(CharError, match="0 or 1"):
        vmin.hold_nodes("gcs_dff_1", {"hold": {"high": {"m": 2}, "low": {"s": 0}}})


# the waveform reader

def test_reader_takes_named_columns(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" time v(q) v(xdut.m)\n 0 0.1 0.2\n 1e-6 0.3 0.4\n 2e-6 0.5 0.6\n")
    found = vmin.read_waves(path, ["Q", "xdut.m"])
    assert list(found["xdut.m"]) == [0.2, 0.4, 0.6]


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file"),
    (" time v(q)\n 0 0.1\n", "not a waveform"),
    (" time v(q)\n 0 0.1\n 1e-6 nan?\n 2e-6 0.3\n", "not numbers"),
    (" time v(q)\n 0 0.1 0.2\n 1e-6 0.3\n 2e-6 0.3\n", "not numbers|columns"),
    (" time v(y)\n 0 0.1\n 1e-6 0.3\n 2e-6 0.3\n", "no column v\\(q\\)"),
    (" time v(q)\n 0 0.1\n 2e-6 0.3\n 1e-6 0.3\n", "backwards"),
])
def test_reader_refuses_missing_and_garbled_files(tmp_path, text, message):
    path = tmp_path / "point.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharError, match=message):
        vmin.read_waves(path, ["Q"])


# misses

def _document(results):
    return {"cell": "gcs_x", "corners": {corner: {name: {"figure": figure, "bound": bound, "text": f"{figure} V"}
                                                  for name, (figure, bound) in found.items()}
                                         for corner, found in results.items()}}


def test_misses_hold_040_at_tt_and_050_everywhere():
    found = vmin.misses(_document({
        "tt_025C_0v50": {"vmin": (0.405, "")},
        "ss_025C_0v50": {"vmin": (0.45, "")},
        "fs_025C_0v50": {"vmin": (0.40, ""), "vmin_hold": (0.505, "")},
        "sf_025C_0v50": {"vmin": (0.5, ""), "vmin_hold": (0.495, "")},
    }))
    assert found == ["gcs_x tt_025C_0v50 vmin: 0.405 V against 0.40 V",
                     "gcs_x fs_025C_0v50 vmin_hold: 0.505 V against 0.50 V"]


def test_misses_list_a_search_not_run_and_a_cell_failing_at_060():
    found = vmin.misses(_document({"tt_025C_0v50": {"vmin": (None, "not run")},
                                   "ss_025C_0v50": {"vmin": (None, "above")}}))
    assert len(found) == 2


# against the independent sweep

from gistcellsynth import report  # noqa: E402


@pytest.mark.parametrize("search, swept, expected", [
    ((0.405, ""), (0.41, ""), True),
    ((0.41, ""), (0.40, ""), True),
    ((0.40, ""), (0.41, ""), True),
    ((0.425, ""), (0.41, ""), False),
    ((0.41, ""), (0.425, ""), False),
    ((0.05, "at most"), (0.05, "at most"), True),
    ((0.06, ""), (0.05, "at most"), False),
    ((None, "above"), (None, "above"), True),
    ((None, "not run"), (0.41, ""), False),
])
def test_agreement_within_one_sweep_step_either_way(search, swept, expected):
    assert report.agrees(search, swept) is expected


def _built(path: Path) -> dict:
    # made by `make vmin-ci`, which `make test` runs first
    assert path.is_file(), f"{path} is missing: run `make vmin-ci`"
    return json.loads(path.read_text())


CI_CORNER = "fs_025C_0v50"


def test_ci_search_agrees_with_the_sweep():
    found = _built(ROOT / "build/vmin/gcs_dff_1.json")["corners"][CI_CORNER]
    swept = _built(ROOT / f"build/vmin/sweep/gcs_dff_1/{CI_CORNER}.json")
    for name, kind in (("vmin", "vmin"), ("vmin_hold", "hold")):
        search, reference = report.search_figure(found[name]), report.sweep_figure(swept[kind])
        assert report.agrees(search, reference), (name, search, reference)


def test_planted_bench_with_d_unflipped_disagrees_with_the_sweep(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    patch = ROOT / "tests/faults/hold_d_unflipped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    out = tmp_path / "vmin"
    done = subprocess.run([sys.executable, "-m", "gistcellsynth.cli", "vmin", "gcs_dff_1", "--corner", CI_CORNER,
                           "--out", str(out)], cwd=ROOT, env={**os.environ, "PYTHONPATH": str(copy / "src")},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    planted = json.loads((out / "gcs_dff_1.json").read_text())["corners"][CI_CORNER]["vmin_hold"]
    swept = _built(ROOT / f"build/vmin/sweep/gcs_dff_1/{CI_CORNER}.json")["hold"]
    assert not report.agrees(report.search_figure(planted), report.sweep_figure(swept)), (planted["text"],
                                                                                          swept["text"])


def test_hold_level_without_a_time_point_inside_is_judged_from_its_ends():
    cell = "gcs_dff_1"
    logic = _logic(cell)
    hold = vmin.hold_nodes(cell, ENTRIES[cell])
    window = 1e-5
    wave = vmin.hold_wave(logic, hold, window)
    # only the instants the judge reads, as a long window's coarse time step would leave them
    marks = [0.0, wave.stop] + [at for at, _, _ in wave.moves]
    marks += [mark for _, flip, _ in wave.captures for mark in (flip - window / 10, flip)]
    marks += [mark for start, end, _, _ in wave.spans for mark in (start, end)]
    times = numpy.unique(marks)
    for drop, verdict in ((None, "pass"), ("low", "fail")):
        fine = _flop_model(wave, 0.5, logic, hold, drop)
        traces = {"time": times, **{name: numpy.asarray(values) for name, values in fine(times).items()}}
        assert vmin.judge_hold(traces, wave, window, 0.5, logic).verdict == verdict


# the models of one corner

def test_section_lines_include_that_corners_files_only():
    from gistcellsynth import kit
    lines = kit.section_lines("sf")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert all(Path(path).is_file() for path in includes)
    assert any(path.endswith("parameters_fet_sf.spice") for path in includes)
    assert any(path.endswith("corners/sf.spice") for path in includes)
    assert not any("_tt" in path or "/tt" in path for path in includes)


def _fake_kit(tmp_path, text):
    folder = tmp_path / "nokit" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(text)
    return tmp_path


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.include a.spice\n", "no .lib tt"),
    (".lib tt\n.include a.spice\n.lib other.spice ss\n.endl tt\n", "neither .include nor .param"),
])
def test_section_lines_refuse_a_garbled_library(tmp_path, monkeypatch, text, message):
    from gistcellsynth import kit
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path, text)))
    with pytest.raises(kit.KitError, match=message):
        kit.section_lines("tt", "nokit")


def test_section_lines_refuse_an_unknown_section():
    from gistcellsynth import kit
    with pytest.raises(kit.KitError, match="unknown model section"):
        kit.section_lines("nokit")
