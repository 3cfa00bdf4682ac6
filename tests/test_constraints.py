"""Setup, hold and pulse-width searches: their segments, refusals, and two results against a sweep."""

import math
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


# the lattice search on made-up flops

def hunt_to_the_end(hunt: constraints.Hunt, threshold: float, captured_to: float = 30.0) -> constraints.Hunt:
    """Run a hunt against a flop whose least passing value is step ceil(threshold): its output
    is pushed out as 1 + 0.1 * 5 / (k - threshold + 5), and never crosses more than captured_to steps
    short of the limit."""
    while not hunt.done:
        k = hunt.next()
        ratio = 1 + 0.5 / (k - threshold + 5) if k > threshold - 5 + 0.5 / 9 else None
        if ratio is not None and k < threshold - captured_to:
            ratio = None
        hunt.record(k, constraints.Probe(k >= threshold, ratio))
    return hunt


LATTICE = constraints.Lattice(-1e-6, 1e-6)


@pytest.mark.parametrize("threshold", [0.5, 37.2, 128.0, 200.9, 255.5])
def test_the_full_lattice_finds_the_least_passing_step(threshold):
    hunt = hunt_to_the_end(constraints.Hunt(LATTICE), threshold)
    assert (hunt.failing, hunt.passing) == (math.ceil(threshold) - 1, math.ceil(threshold))
    assert hunt.widened == 0 and hunt.probes <= 2 + 2 * constraints.STEPS


@pytest.mark.parametrize("guess", [150.0, 120.0, 180.0, 60.0])
def test_a_guess_that_misses_widens_with_a_record(guess):
    # every run outside the bracket of 3 steps either side of the guess is counted
    hunt = constraints.Hunt(LATTICE, guess, 3)
    runs = []
    original = hunt.record

    def record(k, probe):
        runs.append(k)
        original(k, probe)

    hunt.record = record
    hunt_to_the_end(hunt, 150.4, captured_to=0)
    assert (hunt.failing, hunt.passing) == (150, 151)
    outside = [k for k in runs if not math.floor(guess - 3) <= k <= math.ceil(guess + 3)]
    assert hunt.widened == len(outside)
    assert (hunt.widened > 0) == (guess != 150.0)


@pytest.mark.parametrize("guess, runs", [(150.0, 2), (149.0, 3), (153.0, 3), (146.0, 5)])
def test_the_slope_of_the_point_before_steers_from_the_first_run(guess, runs):
    # near the limit -ln(ratio - 1) of the made-up flop rises by about 0.2 a step
    hunt = hunt_to_the_end(constraints.Hunt(LATTICE, guess, 3, slope=0.2), 150.4)
    assert (hunt.failing, hunt.passing, hunt.probes) == (150, 151, runs)
    assert hunt.measured_slope() == pytest.approx(0.2, rel=0.1)


def test_a_bracket_whose_lattice_end_does_not_hold_is_refused():
    with pytest.raises(constraints.BracketError, match="fails at the passing end"):
        hunt_to_the_end(constraints.Hunt(LATTICE, 250.0, 4), 300.0)
    with pytest.raises(constraints.BracketError, match="passes at the failing end"):
        hunt_to_the_end(constraints.Hunt(LATTICE, 6.0, 4), -3.0)
    # the full lattice, its two ends run first
    hunt = constraints.Hunt(LATTICE)
    hunt.record(hunt.next(), constraints.Probe(False, None))
    with pytest.raises(constraints.BracketError, match="fails at the passing end"):
        hunt.record(hunt.next(), constraints.Probe(False, None))


def test_a_pass_below_a_fail_is_refused():
    hunt = constraints.Hunt(LATTICE, 100.0, 10)
    hunt.record(hunt.next(), constraints.Probe(False, None))
    hunt.record(90, constraints.Probe(True, 1.05))
    with pytest.raises(constraints.BracketError, match="passes at step 90 and fails at step 100"):
        hunt.next()


def below_the_limit(steps: float, slope: float) -> float:
    """The ratio of a run whose -ln(ratio - 1) lies steps * slope above the limit's."""
    return 1 + (constraints.PUSH_OUT - 1) * math.exp(-steps * slope)


def test_without_a_delay_to_steer_by_a_search_goes_halfway_to_its_bracket_end():
    hunt = constraints.Hunt(LATTICE, 100.0, 10)
    assert hunt.next() == 100
    hunt.record(100, constraints.Probe(False, None))
    assert hunt.next() == 105
    hunt = constraints.Hunt(LATTICE, 100.0, 10)
    hunt.record(hunt.next(), constraints.Probe(True, 1.0))
    assert hunt.next() == 95


@pytest.mark.parametrize("steps, then", [(19.9, 80), (20.1, 79)])
def test_one_run_steers_along_the_slope_at_most_the_bracket_width(steps, then):
    # the bracket is 90 to 110, so the estimate from the pass at 100 stops 20 steps below it
    hunt = constraints.Hunt(LATTICE, 100.0, 10, slope=0.1)
    hunt.record(hunt.next(), constraints.Probe(True, below_the_limit(steps, 0.1)))
    assert hunt.next() == then
    hunt = constraints.Hunt(LATTICE, 100.0, 10, slope=0.1)
    hunt.record(hunt.next(), constraints.Probe(False, below_the_limit(-8.6, 0.1)))
    assert hunt.next() == 109


@pytest.mark.parametrize("apart, then", [(0.099, 95), (0.101, 88)])
def test_two_runs_give_a_slope_only_when_their_delays_differ(apart, then):
    # too close, the slope of the point before (0.2 a step) steers from the run nearest the limit
    hunt = constraints.Hunt(LATTICE, 100.0, 10, slope=0.2)
    hunt.record(98, constraints.Probe(True, 1 + math.exp(-2.8)))
    hunt.record(100, constraints.Probe(True, 1 + math.exp(-2.8 - apart)))
    assert hunt.next() == then
    # in the other order of runs
    hunt = constraints.Hunt(LATTICE, 100.0, 10, slope=0.2)
    hunt.record(100, constraints.Probe(True, 1 + math.exp(-2.8 - apart)))
    hunt.record(98, constraints.Probe(True, 1 + math.exp(-2.8)))
    assert hunt.next() == then


def test_a_search_stops_at_its_count_of_runs():
    hunt = constraints.Hunt(LATTICE)
    hunt.probes = constraints.MAX_PROBES - 1
    hunt.next()
    hunt.probes = constraints.MAX_PROBES
    with pytest.raises(config.CharError, match="no result within"):
        hunt.next()


@pytest.mark.parametrize("ratio, kept", [(1.0099, False), (1.0101, True), (1.5999, True), (1.6001, False)])
def test_only_delays_that_move_with_the_value_steer(ratio, kept):
    hunt = constraints.Hunt(LATTICE, 100.0, 10)
    hunt.record(110, constraints.Probe(True, ratio))
    assert (110 in hunt.seen) == kept


def test_the_first_point_starts_from_the_reference_delay():
    point = constraints.Point(90, 90, 0.005)
    lattice = constraints.Lattice(-900e-9, 900e-9)
    guess, spread = constraints.predict([], point, lattice, 300.0, "constraints")
    assert guess == pytest.approx(128)
    # 300 ns and half the two 150 ns ramps, in steps of 1800 / 256 ns
    assert spread == pytest.approx(450 / (1800 / 256))
    guess, _ = constraints.predict([], point, lattice, 300.0, "widths")
    assert lattice.value(guess) == pytest.approx(150e-9)


def test_a_fit_over_the_ramps_in_either_order():
    lattice = constraints.Lattice(-900e-9, 900e-9)
    done = [(constraints.Point(10, 10, 0.005), 20.0), (constraints.Point(90, 10, 0.005), 60.0),
            (constraints.Point(10, 90, 0.005), -20.0)]
    target = constraints.Point(90, 90, 0.005)
    forward = constraints.predict(done, target, lattice, 300.0, "constraints")
    backward = constraints.predict(done[::-1], target, lattice, 300.0, "constraints")
    assert forward == pytest.approx(backward)
    # 20 + 40 for the data slew and - 40 for the clock slew
    assert lattice.value(forward[0]) * 1e9 == pytest.approx(20.0)
    # an unseen clock slope costs half the change of the clock ramp
    guess, spread = constraints.predict(done[:2], target, lattice, 300.0, "constraints")
    assert lattice.value(guess) * 1e9 == pytest.approx(60.0)
    step = lattice.step * 1e9
    assert spread * step == pytest.approx(constraints.SPREAD_FLOOR * step + 0.5 * (150 - 50 / 3))


def test_a_guess_moves_by_the_mean_miss_of_the_searches_alike_and_stays_on_the_lattice():
    assert constraints.moved(100.0, None, LATTICE) == 100.0
    assert constraints.moved(100.0, [], LATTICE) == 100.0
    assert constraints.moved(100.0, [2.0, -6.0], LATTICE) == constraints.moved(100.0, [-6.0, 2.0], LATTICE) == 98.0
    assert constraints.moved(250.0, [10.0], LATTICE) == 256.0
    assert constraints.moved(5.0, [-10.0], LATTICE) == 0.0


# the session

def fake_ngspice(tmp_path: Path, reply: str) -> str:
    """An ngspice that answers every echo, and prints reply after the circuit is sourced."""
    script = tmp_path / "ngspice"
    script.write_text("#!/usr/bin/env python3\nimport sys\nsourced = False\n"
                      "for line in sys.stdin:\n"
                      "    line = line.strip()\n"
                      "    if line.startswith('echo '):\n"
                      "        print(line[5:], flush=True)\n"
                      "    elif line == 'quit':\n"
                      "        break\n"
                      "    elif line.startswith('source'):\n"
                      "        sourced = True\n"
                      f"    elif sourced:\n        print({reply!r}, flush=True)\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("reply, reason", [
    ("jq0 = 0.25x", "not a number"),
    ("je0 = 0.5", "printed no jq0"),
    ("Error: measure  jq0  find(AT) : out of interval", "out of interval"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-07", "Timestep too small"),
])
def test_a_garbled_or_missing_reply_is_refused(tmp_path, reply, reason):
    from gistcellsynth.char.live import Live
    with pytest.raises(config.CharError, match=reason):
        with Live(fake_ngspice(tmp_path, reply), tmp_path, "case", "* case\n.end\n", "case") as live:
            live.values(["tran 1n 1u"], ["jq0"])


def test_an_operating_point_solved_after_failed_gmin_stepping_is_taken(tmp_path):
    from gistcellsynth.char.live import Live
    recovered = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\njq0 = 0.25"
    with Live(fake_ngspice(tmp_path, recovered), tmp_path, "case", "* case\n.end\n", "case") as live:
        assert live.values(["tran 1n 1u"], ["jq0"]) == {"jq0": 0.25}
    unsolved = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\njq0 = 0.25"
    with pytest.raises(config.CharError, match="stepping failed"):
        with Live(fake_ngspice(tmp_path, unsolved), tmp_path, "case", "* case\n.end\n", "case") as live:
            live.values(["tran 1n 1u"], ["jq0"])


def test_a_session_whose_ngspice_stopped_reading_still_closes(tmp_path):
    # the process shuts its input but is still running when the session quits, so the quit
    # cannot be written and stays in the pipe's buffer
    from gistcellsynth.char.live import Live
    script = tmp_path / "ngspice"
    script.write_text("#!/usr/bin/env python3\nimport os, sys, time\n"
                      "for line in sys.stdin:\n"
                      "    if line.startswith('echo '):\n"
                      "        print(line[5:].strip(), flush=True)\n"
                      "        os.close(0)\n"
                      "        time.sleep(1)\n"
                      "        break\n")
    script.chmod(0o755)
    live = Live(str(script), tmp_path, "case", "* case\n.end\n", "case")
    live.close()
    assert live._process.returncode == 0


def test_an_ngspice_that_stops_is_refused(tmp_path):
    from gistcellsynth.char.live import Live
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\nexit 3\n")
    script.chmod(0o755)
    with pytest.raises(config.CharError, match="ngspice stopped"):
        Live(str(script), tmp_path, "case", "* case\n.end\n", "case")


def steps_apart(old: dict, new: dict) -> list[tuple[str, float]]:
    """Every setup, hold and width entry of a flop's new tables against the same entry of the
    tables that the search of eight halvings of the full bracket, as it stood at 5c4c22e, wrote for
    the same cells, in its steps."""
    pairs = []
    tables = {(t["timing_type"], t["pin"]): t for t in new["constraints"]}
    for table in old["constraints"]:
        mine = tables[(table["timing_type"], table["pin"])]
        for data in ("rise", "fall"):
            for i in range(3):
                for j in range(3):
                    pairs.append((f"{table['timing_type']} {table['pin']} {data} [{i}][{j}]",
                                  table[f"{data}_constraint_ns"][i][j], mine[f"{data}_constraint_ns"][i][j],
                                  table[f"{data}_resolution_ns"][i][j]))
    for level in ("high", "low"):
        for stored in ("0", "1"):
            name = f"{level}_storing_{stored}"
            for i in range(3):
                pairs.append((f"{name} [{i}]", old["min_pulse_width"][f"{name}_ns"][i],
                              new["min_pulse_width"][f"{name}_ns"][i],
                              old["min_pulse_width"][f"{name}_resolution_ns"][i]))
    return [(where, (after - before) / step) for where, before, after, step in pairs]


# listed misses: entries of the L 0.18 cells where the two searches part by more than a step
HALVING_MISSES = {
    ("gcs_dff2_1", "tt_025C_0v50"): "setup_rising D1 rise [0][1] lies 2 steps below the halving search's",
    ("gcs_dff2_1", "ss_025C_0v50"): "hold_rising D0 fall [0][1] and D1 fall [0][2] lie 2 steps and D1 fall "
                                    "[0][0] 3 steps above the halving search's",
}


@pytest.mark.parametrize("corner", ["tt_025C_0v50", "ss_025C_0v50", "tt_025C_1v80"])
@pytest.mark.parametrize("cell", ["gcs_dff_1", "gcs_dedff_1", "gcs_dff2_1"])
def test_the_new_search_gives_the_halving_search_values_within_one_step(cell, corner):
    import json
    old = json.loads((ROOT / f"tests/cases/constraints/{cell}-{corner}-5c4c22e.json").read_text())
    new = config.read_tables(ROOT / f"build/char/{corner}/{cell}.json", "run `make constraints`")
    found = steps_apart(old, new)
    assert len(found) == 2 * len(old["constraints"]) * 9 + 4 * 3
    apart = [f"{where}: {steps:+.2f} steps" for where, steps in found if abs(steps) > 1.001]
    miss = HALVING_MISSES.get((cell, corner))
    if miss is not None:
        assert apart, f"the listed miss no longer fails, so it comes off the list: {miss}"
        pytest.xfail(f"{miss}: {'; '.join(apart)}")
    assert apart == []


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


# restarts from a full run's node voltages

def test_the_nodes_a_restart_holds_are_the_cells_nets_but_its_ports(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text("* case\n"
                       ".subckt other A Y\nX0 Y A hidden VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
                       ".subckt case A VGND VPWR Y\n"
                       "X0 Y A n1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42\n+ l=0.15\n"
                       "M1 n1 A VGND VGND nch w=1 l=1\n"
                       "C0 n2 VGND 1e-17\n"
                       "X2 n2 A Y VPWR sky130_fd_pr__pfet_01v8 ad=0.1 w=0.42 l=0.15\n"
                       ".ends\n")
    assert constraints.inner_nodes(netlist, "case") == ["n1", "n2"]
    netlist.write_text(netlist.read_text().replace("C0 n2 VGND 1e-17", "V0 n2 VGND 0"))
    with pytest.raises(config.CharError, match="holds V0, whose nodes this search cannot tell"):
        constraints.inner_nodes(netlist, "case")
    with pytest.raises(config.CharError, match="no .subckt nokit_cell"):
        constraints.inner_nodes(netlist, "nokit_cell")
    netlist.write_text(netlist.read_text().replace("* case\n", "+ case\n"))
    with pytest.raises(config.CharError, match="case.spice:1: continuation line with nothing to continue"):
        constraints.inner_nodes(netlist, "case")


def test_the_extracted_flop_is_held_at_its_own_nets_and_output():
    held = constraints.held_nodes("gcs_dff_1", flop(), logic("gcs_dff_1"))
    assert held[-1] == "Q" and sorted(held[:-1]) == [
        f"xdut.{node}" for node in ("ckb", "cki", "m", "mb", "n0", "n1", "p0", "p1", "s", "sb")]


def test_runs_part_after_the_last_breakpoint_they_share():
    clock = [(0.0, 0.0), (9e-9, 0.0), (10e-9, 1.0)]
    early = {"CK": clock, "D": [(0.0, 0.0), (4e-9, 0.0), (5e-9, 1.0)]}
    late = {"CK": clock, "D": [(0.0, 0.0), (6e-9, 0.0), (7e-9, 1.0)]}
    assert constraints.divergence(early, late) == constraints.divergence(late, early) == 4e-9
    # a pulse that starts at the same time but rises to another level parts at its start
    narrow = {"CK": [(0.0, 0.0), (1e-9, 0.0), (1.4e-9, 0.8), (1.8e-9, 0.0)]}
    wide = {"CK": [(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.0), (3e-9, 0.0)]}
    assert constraints.divergence(narrow, wide) == constraints.divergence(wide, narrow) == 1e-9
    assert constraints.divergence(early, dict(early)) == math.inf
    # the earliest parting of any source, whichever source parts first
    other = {"CK": [(0.0, 0.0), (2e-9, 0.0), (3e-9, 1.0)], "D": late["D"]}
    assert constraints.divergence(early, other) == constraints.divergence(other, early) == 2e-9
    assert constraints.divergence({"D": early["D"], "CK": other["CK"]}, {"CK": clock, "D": late["D"]}) == 2e-9
    with pytest.raises(config.CharError, match="different sources"):
        constraints.divergence(early, {"D": early["D"]})


def test_a_restarted_run_starts_from_the_level_at_its_origin():
    waves = {"D": [(0.0, 0.0), (4e-9, 0.0), (5e-9, 1.0)], "CK": [(0.0, 1.0)]}
    found = constraints.shifted(waves, 4.5e-9)
    assert found["CK"] == [(0.0, 1.0)]
    assert [point for pair in found["D"] for point in pair] == pytest.approx([0.0, 0.5, 0.5e-9, 1.0], abs=1e-15)


def test_a_setup_segment_restarts_a_ramp_before_its_earliest_data_move():
    grid = SETUP.grids["tt_025C_0v50"]
    point = constraints.Point(grid.slews_ns[0], grid.slews_ns[-1], grid.centre[1])
    found = constraints.searches(logic("gcs_dff_1"), "constraints")
    group = [s for s in found if s.name == "setup_d_rise_rise"]
    lattice = constraints.Lattice(*constraints.bracket(point, grid, "constraints"))
    origin, parting = constraints.origin_of(group, lattice, logic("gcs_dff_1"), point, grid, "constraints", 0.5)
    edge = 3 * constraints.unit(point, grid, "constraints")
    # the largest setup moves D earliest, half its ramp before its 50% point
    assert parting == pytest.approx(edge - lattice.high - point.data_ramp * 1e-9 / 2)
    assert origin == pytest.approx(parting - point.clock_ramp * 1e-9)


def restart_of(checked: list[float]) -> constraints.Restart:
    return constraints.Restart(1e-6, 2e-6, {}, [0.0] * len(checked), checked)


@pytest.mark.parametrize("moved, refused", [(0.499e-3, False), (0.501e-3, True), (-0.501e-3, True)])
def test_a_restart_is_refused_where_a_node_moved_from_its_full_run(moved, refused):
    # half a millivolt is the limit at 0.5 V, and the worst node is named in either order
    held = ["xdut.a", "xdut.b"]
    for volts, checked in (([0.1 + moved, 0.2], [0.1, 0.2 + 0.1e-3]), ([0.2, 0.1 + moved], [0.2 + 0.1e-3, 0.1])):
        if refused:
            with pytest.raises(config.CharError, match="xdut.[ab] [+-]0.501 mV"):
                constraints.check_restart(held, volts, restart_of(checked), 0.5)
        else:
            constraints.check_restart(held, volts, restart_of(checked), 0.5)


def test_a_restart_with_a_missing_reading_is_refused():
    with pytest.raises(config.CharError, match="holds 2 nodes, read 1"):
        constraints.check_restart(["xdut.a", "xdut.b"], [0.1], restart_of([0.1, 0.2]), 0.5)
    with pytest.raises(config.CharError, match="holds 0 nodes"):
        constraints.check_restart([], [], restart_of([]), 0.5)


def test_a_restarted_run_repeats_its_full_run_and_a_wrong_state_is_refused(tmp_path):
    cell, corner_name = "gcs_dff_1", "tt_025C_1v80"
    corner, grid, flop_logic = SETUP.corner(corner_name), SETUP.grids[corner_name], logic(cell)
    point = constraints.Point(grid.centre[0], grid.centre[0], grid.centre[1])
    group = [s for s in constraints.searches(flop_logic, "constraints") if s.name == "setup_d_rise_fall"]
    lattice = constraints.Lattice(*constraints.bracket(point, grid, "constraints"))
    held = constraints.held_nodes(cell, flop(), flop_logic)
    with constraints._session(shutil.which("ngspice"), tmp_path, "case", cell, flop(), corner, SETUP.options,
                              flop_logic) as live:
        live.send(constraints._loads(flop_logic, point))
        references = constraints._reference(live, group, flop_logic, point, grid, "constraints", corner.vdd)
        run = (live, group, [lattice.value(160)], references, flop_logic, point, grid, "constraints", corner.vdd,
               held)
        record = constraints.origin_of(group, lattice, flop_logic, point, grid, "constraints", corner.vdd)
        (full,), restart = constraints._probe(*run, record=record)
        (again,), _ = constraints._probe(*run, restart=restart)
        assert full.passed == again.passed
        assert again.ratio == pytest.approx(full.ratio, abs=1e-4)
        # the slave and the output stored the other way round stay so, and are refused
        flipped = [corner.vdd - volts if node in ("xdut.s", "xdut.sb", "Q") else volts
                   for node, volts in zip(held, restart.volts)]
        wrong = constraints.Restart(restart.origin, restart.check, restart.waves, flipped, restart.checked)
        with pytest.raises(config.CharError, match="do not hold its state"):
            constraints._probe(*run, restart=wrong)
        # a run whose data moves before the restart cannot start there
        early = (live, group, [lattice.value(256) + restart.check], references, flop_logic, point, grid,
                 "constraints", corner.vdd, held)
        with pytest.raises(config.CharError, match="cannot restart there"):
            constraints._probe(*early, restart=restart)


# against a sweep read in Python

def sweep(tmp_path, kind: str, corner_name: str, point, index: int, values: list[float]):
    """Each value of search index run on its own segment in a batch deck, settled first; v(CK) and
    the search's output written out."""
    cell = "gcs_dff_1"
    found = constraints.searches(logic(cell), kind)
    corner = SETUP.corner(corner_name)
    grid = SETUP.grids[corner_name]
    search = found[index]
    group = [s for s in found if s.segment == search.segment]
    lines = constraints.netlist_lines(cell, flop(), corner, SETUP.options, logic(cell))
    settled = constraints.unit(point, grid, kind) / 2 if kind == "constraints" else constraints.bracket(
        point, grid, kind)[1]
    stop = constraints.times(search, logic(cell), point, grid, kind)[4]
    lines += [".control", "set num_threads=1", f"alter cload_q {point.load_pf * 1e-12:.12g}"]
    for run, value in enumerate([settled] + values):
        waves = constraints.waveforms(group, [value if s == search else settled for s in group], logic(cell), point,
                                      grid, kind, corner.vdd)
        lines += constraints._alter(waves)
        lines += [f"tran {min(point.clock_ramp, point.data_ramp) * 1e-9 / 40:.6g} {stop:.12g} 0 "
                  f"{grid.settle_ns * 1e-9 / 50:.6g}", f"wrdata wave{run}.txt v(CK) v({search.output})"]
    lines += [".endc", ".end", ""]
    code, output = kit.ngspice(shutil.which("ngspice"), tmp_path, "sweep", "\n".join(lines))
    assert code == 0, output[-2000:]
    waves = []
    for run in range(len(values) + 1):
        rows = [[float(x) for x in line.split()] for line in (tmp_path / f"wave{run}.txt").read_text().splitlines()]
        waves.append([(row[0], row[1], row[3]) for row in rows])
    return search, waves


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
    _, results, _ = constraints.run("gcs_dff_1", flop(), SETUP.corner(corner_name), SETUP.options, logic("gcs_dff_1"),
                                    "constraints", [point], grid, tmp_path / "search", shutil.which("ngspice"))
    result = results[0][index]
    step = result.value_ns - result.failing_ns
    values = [(result.failing_ns + step * k / 2) * 1e-9 for k in range(-2, 5)]
    search, waves = sweep(tmp_path, "constraints", corner_name, point, index, values)
    edge, _, end, _, _ = constraints.times(search, logic("gcs_dff_1"), point, grid, "constraints")
    verdicts = judged(search, waves, 0.5, edge, end, [0] * len(values))
    assert verdicts == sorted(verdicts), "a larger setup must not fail where a smaller one passes"
    least = next(value for value, good in zip(values, verdicts) if good) * 1e9
    assert abs(least - result.value_ns) <= step * 1.001


def test_a_high_pulse_agrees_with_a_sweep_and_a_short_swing_fails(tmp_path):
    corner_name, grid = "tt_025C_1v80", SETUP.grids["tt_025C_1v80"]
    point = constraints.Point(grid.centre[0], grid.slews_ns[-1], grid.centre[1])
    _, results, _ = constraints.run("gcs_dff_1", flop(), SETUP.corner(corner_name), SETUP.options, logic("gcs_dff_1"),
                                    "widths", [point], grid, tmp_path / "search", shutil.which("ngspice"))
    result = results[0][0]
    step = result.value_ns - result.failing_ns
    ramp = point.clock_ramp
    # at 0.75 of the ramp the pulse peaks at 87.5% of the supply
    values = [0.75 * ramp * 1e-9] + [(result.failing_ns + step * k / 2) * 1e-9 for k in range(-2, 5)]
    search, waves = sweep(tmp_path, "widths", corner_name, point, 0, values)
    edge, _, end, window, _ = constraints.times(search, logic("gcs_dff_1"), point, grid, "widths")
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
    with pytest.raises(config.CharError, match="does not capture at -0.4 ns"):
        constraints.bench("gcs_dedff_1", path, SETUP.corner(corner_name), SETUP.options, logic("gcs_dedff_1"),
                          point, grid, tables, tmp_path, shutil.which("ngspice"))
