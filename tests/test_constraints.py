"""Setup, hold and pulse-width searches: their segments, refusals, and two results against a sweep."""

import shutil
from pathlib import Path

import pytest

from gistcellsynth import kit, library
from gistcellsynth.char import config, constraints, program

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
ENTRIES = library.entries(ROOT / "cells" / "library.toml")
SETUP = config.load(ROOT)


def logic(name):
    return program.Logic(name, ENTRIES[name])


def flop() -> Path:
    path = EXTRACTED / "gcs_dff_1.spice"
    assert path.is_file(), f"{path} is missing: run `make extract` first"
    return path


def test_every_edge_data_move_and_data_pin_has_its_search():
    names = {s.name for s in constraints.searches(logic("gcs_dff_1"), "constraints")}
    assert names == {f"{kind}_d_rise_{data}" for kind in ("setup", "hold") for data in ("rise", "fall")}
    dual = constraints.searches(logic("gcs_dedff_1"), "constraints")
    assert {(s.kind, s.edge, s.data) for s in dual} == {
        (kind, edge, data) for kind in ("setup", "hold") for edge in ("rise", "fall") for data in ("rise", "fall")}
    two = constraints.searches(logic("gcs_dff2_1"), "constraints")
    # D0 and D1 share each segment, so both are searched in the same runs
    assert len(two) == 8 and len({s.segment for s in two}) == 4
    assert {(s.pin, s.output) for s in two} == {("D0", "Q0"), ("D1", "Q1")}
    widths = constraints.searches(logic("gcs_dedff_1"), "widths")
    assert [(s.kind, s.data) for s in widths] == [("high", "rise"), ("high", "fall"), ("low", "rise"), ("low", "fall")]


def test_the_widest_pulse_of_the_stored_values_is_taken_in_either_order():
    from gistcellsynth.char import characterise
    assert characterise.widest({"1": 154.9, "0": 162.9}) == ("0", 162.9)
    assert characterise.widest({"0": 162.9, "1": 154.9}) == ("0", 162.9)
    assert characterise.widest({"1": 170.0, "0": 162.9}) == ("1", 170.0)


def test_hold_keeps_the_old_value_and_setup_takes_the_new():
    found = {s.name: s for s in constraints.searches(logic("gcs_dff_1"), "constraints")}
    assert found["setup_d_rise_rise"].sense == "rise" and found["hold_d_rise_rise"].sense == "fall"
    assert found["setup_d_rise_fall"].sense == "fall" and found["hold_d_rise_fall"].sense == "rise"


def test_a_combinational_cell_has_no_constraints():
    with pytest.raises(config.CharError, match="no clock"):
        constraints.searches(logic("gcs_inv_1"), "constraints")


def canned(found, values: dict) -> str:
    lines = []
    for k in range(len(found)):
        for name, value in (("ref", 3e-7), ("high", 1), ("low", 0), ("found", 1e-8), ("fail", 0.9e-8)):
            lines.append(f"c0_{name}{k} = {values.get((name, k), value)}")
    return "\n".join(lines)


POINT = constraints.Point(90, 90, 0.005)


def test_a_bracket_that_does_not_hold_is_refused():
    found = constraints.searches(logic("gcs_dff_1"), "constraints")
    assert constraints.read(canned(found, {}), 0, found, [POINT], "case")[0][0].value_ns == pytest.approx(10)
    with pytest.raises(config.CharError, match="fails at the passing end"):
        constraints.read(canned(found, {("high", 2): 0}), 0, found, [POINT], "case")
    with pytest.raises(config.CharError, match="passes at the failing end"):
        constraints.read(canned(found, {("low", 3): 1}), 0, found, [POINT], "case")


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("c0_found1 = 1e-08\n", ""), "no found"),
    (lambda text: text.replace("c0_ref0 = 3e-07", "c0_ref0 = 3e-07x"), "not a number"),
    (lambda text: text + "\nError: measure  jq6  find(AT) : out of interval", "out of interval"),
])
def test_a_missing_or_garbled_result_is_refused(change, reason):
    found = constraints.searches(logic("gcs_dff_1"), "constraints")
    with pytest.raises(config.CharError, match=reason):
        constraints.read(change(canned(found, {})), 0, found, [POINT], "case")


def test_constraints_need_the_tables_of_the_same_netlist(tmp_path):
    from gistcellsynth.char import characterise
    netlist = tmp_path / "gcs_dff_1.spice"
    netlist.write_text(flop().read_text())
    with pytest.raises(config.CharError, match="characterise the tables first"):
        characterise._tables_of(tmp_path / "gcs_dff_1.json", netlist)
    (tmp_path / "gcs_dff_1.json").write_text('{"netlist_sha256": "0"}')
    with pytest.raises(config.CharError, match="another"):
        characterise._tables_of(tmp_path / "gcs_dff_1.json", netlist)
    (tmp_path / "gcs_dff_1.json").write_text('{"netlist_sha')
    with pytest.raises(config.CharError, match="not valid JSON"):
        characterise._tables_of(tmp_path / "gcs_dff_1.json", netlist)


# against a sweep read in Python

def sweep(tmp_path, kind: str, corner_name: str, point, index: int, values: list[float]):
    """Each value of search index run on its own, every other search settled; v(CK) and the
    search's output written out."""
    cell = "gcs_dff_1"
    found = constraints.searches(logic(cell), kind)
    corner = SETUP.corner(corner_name)
    grid = SETUP.grids[corner_name]
    lines = constraints.netlist_lines(cell, flop(), corner, SETUP.options, logic(cell), found, kind)
    period = constraints.unit(point, grid, kind)
    low, high = constraints.bracket(point, grid, kind)
    settled = period / 2 if kind == "constraints" else high
    segments = max(s.segment for s in found) + 1
    stop = (segments * 4 + 0.5) * period
    lines += [".control", "set num_threads=1", f"alterparam P={period:.12g}",
              f"alterparam rck={point.clock_ramp * 1e-9:.12g}", f"alterparam rd={point.data_ramp * 1e-9:.12g}",
              f"alterparam cload={point.load_pf * 1e-12:.12g}"]
    for run, value in enumerate([settled] + values):
        lines += [f"alterparam x{k}={settled if k != index else value:.12g}" for k in range(len(found))]
        lines += ["reset", f"tran {min(point.clock_ramp, point.data_ramp) * 1e-9 / 40:.6g} {stop:.12g} 0 "
                           f"{grid.settle_ns * 1e-9 / 50:.6g}",
                  f"wrdata wave{run}.txt v(CK) v({found[index].output})"]
    lines += [".endc", ".end", ""]
    code, output = kit.ngspice(shutil.which("ngspice"), tmp_path, "sweep", "\n".join(lines))
    assert code == 0, output[-2000:]
    waves = []
    for run in range(len(values) + 1):
        rows = [[float(x) for x in line.split()] for line in (tmp_path / f"wave{run}.txt").read_text().splitlines()]
        waves.append([(row[0], row[1], row[3]) for row in rows])
    return found[index], waves


def crossing(wave, column, level, after, rising):
    for a, b in zip(wave, wave[1:]):
        if a[0] >= after and (a[column] - level) * (b[column] - level) <= 0 and a[column] != b[column]:
            if (b[column] > a[column]) == rising:
                return a[0] + (level - a[column]) * (b[0] - a[0]) / (b[column] - a[column])
    return None


def value_at(wave, column, time):
    for a, b in zip(wave, wave[1:]):
        if a[0] <= time <= b[0]:
            return a[column] + (b[column] - a[column]) * (time - a[0]) / (b[0] - a[0]) if b[0] > a[0] else a[column]
    raise AssertionError("time outside the run")


def judged(search, waves, vdd, edge_time, end_time, shares):
    """Pass or fail of each swept run, by the push-out over the first (settled) run."""
    rising = search.sense == "rise"
    clock_rising = search.edge == "rise"
    start = edge_time - 1e-6
    reference = crossing(waves[0], 2, vdd / 2, start, rising) - crossing(waves[0], 1, vdd / 2, start, clock_rising)
    verdicts = []
    for wave, share in zip(waves[1:], shares):
        clock = crossing(wave, 1, vdd / 2, start + share, clock_rising) if share else crossing(
            wave, 1, vdd / 2, start, clock_rising)
        output = crossing(wave, 2, vdd / 2, start, rising)
        settled = value_at(wave, 2, end_time)
        good = output is not None and clock is not None and output - clock <= constraints.PUSH_OUT * reference
        good = good and (settled > 0.9 * vdd if rising else settled < 0.1 * vdd)
        verdicts.append(good)
    return verdicts


def test_a_setup_agrees_with_a_sweep_within_one_step(tmp_path):
    corner_name, grid = "tt_025C_0v50", SETUP.grids["tt_025C_0v50"]
    point = constraints.Point(grid.centre[0], grid.centre[0], grid.centre[1])
    found = constraints.searches(logic("gcs_dff_1"), "constraints")
    index = next(k for k, s in enumerate(found) if s.name == "setup_d_rise_fall")
    _, results = constraints.run("gcs_dff_1", flop(), SETUP.corner(corner_name), SETUP.options, logic("gcs_dff_1"),
                                 "constraints", [point], grid, tmp_path / "search", shutil.which("ngspice"))
    result = results[0][index]
    step = result.value_ns - result.failing_ns
    values = [(result.failing_ns + step * k / 2) * 1e-9 for k in range(-2, 5)]
    search, waves = sweep(tmp_path, "constraints", corner_name, point, index, values)
    edge, _, end, _ = constraints._times(search, index, logic("gcs_dff_1"), point, grid, "constraints")
    verdicts = judged(search, waves, 0.5, edge, end, [0] * len(values))
    assert verdicts == sorted(verdicts), "a larger setup must not fail where a smaller one passes"
    least = next(value for value, good in zip(values, verdicts) if good) * 1e9
    assert abs(least - result.value_ns) <= step * 1.001


def test_a_high_pulse_agrees_with_a_sweep_and_a_short_swing_fails(tmp_path):
    corner_name, grid = "tt_025C_1v80", SETUP.grids["tt_025C_1v80"]
    point = constraints.Point(grid.centre[0], grid.slews_ns[-1], grid.centre[1])
    _, results = constraints.run("gcs_dff_1", flop(), SETUP.corner(corner_name), SETUP.options, logic("gcs_dff_1"),
                                 "widths", [point], grid, tmp_path / "search", shutil.which("ngspice"))
    result = results[0][0]
    step = result.value_ns - result.failing_ns
    ramp = point.clock_ramp
    # at 0.75 of the ramp the pulse peaks at 87.5% of the supply
    values = [0.75 * ramp * 1e-9] + [(result.failing_ns + step * k / 2) * 1e-9 for k in range(-2, 5)]
    search, waves = sweep(tmp_path, "widths", corner_name, point, 0, values)
    edge, _, end, window = constraints._times(search, 0, logic("gcs_dff_1"), point, grid, "widths")
    captured = judged(search, waves, 1.8, edge, end, [0] * len(values))
    peaks = [max(v for t, v, _ in wave if window[0] <= t <= window[1]) for wave in waves[1:]]
    verdicts = [good and peak >= 0.9 * 1.8 for good, peak in zip(captured, peaks)]
    # the flop captures the short pulse, which the search still counts as a fail
    assert captured[0] and not verdicts[0] and peaks[0] < 0.9 * 1.8
    assert result.value_ns >= 0.8 * ramp - step
    least = next(value for value, good in zip(values[1:], verdicts[1:]) if good) * 1e9
    assert abs(least - result.value_ns) <= step * 1.001


# the dual-edge flop's own bench

def table(timing, pin, rise, fall, step):
    return {"timing_type": timing, "pin": pin,
            "rise_constraint_ns": [[0, 0, 0], [0, rise, 0], [0, 0, 0]],
            "fall_constraint_ns": [[0, 0, 0], [0, fall, 0], [0, 0, 0]],
            "rise_resolution_ns": [[0, 0, 0], [0, step, 0], [0, 0, 0]],
            "fall_resolution_ns": [[0, 0, 0], [0, step, 0], [0, 0, 0]]}


def test_thirty_percent_short_is_at_least_one_step_short():
    found = [s for s in constraints.searches(logic("gcs_dff_1"), "constraints")]
    tables = [table("setup_rising", "D", 10.0, -10.0, 1.0), table("hold_rising", "D", 1.0, 0.0, 1.0)]
    values = dict(zip((s.name for s in found), constraints.bench_values(found, tables)))
    assert values["setup_d_rise_rise"] == pytest.approx((10.0, 7.0))
    assert values["setup_d_rise_fall"] == pytest.approx((-10.0, -13.0))
    # 30% of 1 ns is less than the step, which then sets the short value
    assert values["hold_d_rise_rise"] == pytest.approx((1.0, 0.0))
    assert values["hold_d_rise_fall"] == pytest.approx((0.0, -1.0))
    with pytest.raises(config.CharError, match="no hold table"):
        constraints.bench_values(found, tables[:1])


def test_the_bench_refuses_values_that_do_not_capture(tmp_path):
    # setups and holds a third of a segment short of what the flop needs at tt 1.8 V
    path = EXTRACTED / "gcs_dedff_1.spice"
    assert path.is_file(), f"{path} is missing: run `make extract` first"
    corner_name, grid = "tt_025C_1v80", SETUP.grids["tt_025C_1v80"]
    point = constraints.Point(grid.centre[0], grid.centre[0], grid.centre[1])
    tables = [table(f"{kind}_{edge}", "D", -0.4, -0.4, 0.01)
              for kind in ("setup", "hold") for edge in ("rising", "falling")]
    with pytest.raises(config.CharError, match="did not capture at the measured value"):
        constraints.bench("gcs_dedff_1", path, SETUP.corner(corner_name), SETUP.options, logic("gcs_dedff_1"),
                          point, grid, tables, tmp_path, shutil.which("ngspice"))
