"""The characteriser: its programs, deck, refusals, picks, and its figures against second simulations."""

import json
import shutil
from pathlib import Path

import pytest

from gistcellsynth import kit, library
from gistcellsynth.char import characterise, config, program, session
from gistcellsynth.cli import main

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
ENTRIES = library.entries(ROOT / "cells" / "library.toml")
SETUP = config.load(ROOT)
TT = SETUP.corner("tt_025C_0v50")


def inverter() -> Path:
    path = EXTRACTED / "gcs_inv_1.spice"
    assert path.is_file(), f"{path} is missing: run `make extract` first"
    return path


# configuration

def test_the_deck_carries_the_spice_options_of_the_signoff_configuration(tmp_path):
    logic = program.Logic("gcs_inv_1", ENTRIES["gcs_inv_1"])
    steps = program.arcs(logic)
    text = session.deck("gcs_inv_1", inverter(), TT, SETUP.options, steps, [session.Point(10, 0.005, len(steps))],
                        session.Timing(3000, 20000), "test")
    key = (ROOT / "signoff" / "gcs.toml").read_text().split("[spice]")[1].split('options = "')[1].split('"')[0]
    assert f".option {key}\n" in text
    assert config.option_value(SETUP.options, "gmin") == 1e-15


def test_the_vmin_configuration_simulates_with_the_same_options():
    vmin = config.corners_and_options(ROOT / "signoff" / "gcs_vmin.toml", ROOT)[1]
    assert vmin == SETUP.options


def test_a_gmin_study_changes_gmin_alone():
    assert config.with_gmin("gmin=1e-15 abstol=1e-15 reltol=1e-4", 1e-12) == "gmin=1e-12 abstol=1e-15 reltol=1e-4"
    with pytest.raises(config.CharError, match="not a positive"):
        config.with_gmin("gmin=1e-15", 0.0)


def test_a_configuration_without_spice_options_is_refused(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.5\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(config.CharError, match=r"no `\[spice\] options`"):
        config.corners_and_options(tmp_path / "own.toml", tmp_path)


def test_a_corner_of_another_kit_is_refused(tmp_path):
    (tmp_path / "own.toml").write_text('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 0.5\n'
                                       '[spice]\noptions = "gmin=1e-15"\n')
    with pytest.raises(config.CharError, match="nokit"):
        config.corners_and_options(tmp_path / "own.toml", tmp_path)


GRID = """[tt]
slews_ns = [1, 2, 3, 4, 5]
loads_pf = [0.001, 0.002, 0.003, 0.004, 0.005]
settle_ns = 10
hold_ns = 100
"""


@pytest.mark.parametrize("old, new, reason", [
    ("[1, 2, 3, 4, 5]", "[1, 2, 3, 4]", "must list 5"),
    ("[1, 2, 3, 4, 5]", "[1, 2, 3, 3, 5]", "must rise"),
    ("[1, 2, 3, 4, 5]", "[0, 2, 3, 4, 5]", "positive"),
    ("[1, 2, 3, 4, 5]", '[1, 2, "x", 4, 5]', "not a number"),
    ("settle_ns = 10", "settle_ns = 0", "settle_ns must be"),
    ("hold_ns = 100", "hold_ns = 100\nspare = 1", "unknown key"),
    ("[tt]", "[ss]", "no grid for corner tt"),
    ("[tt]", "[tt", "not valid TOML"),
])
def test_a_bad_grid_is_refused(tmp_path, old, new, reason):
    (tmp_path / "grid.toml").write_text(GRID.replace(old, new))
    corners = (config.Corner("tt", "tt", 0.5, 25),)
    with pytest.raises(config.CharError, match=reason):
        config.grids(tmp_path / "grid.toml", corners)


def test_an_unknown_corner_is_refused():
    with pytest.raises(config.CharError, match="no corner 'nokit_corner'"):
        SETUP.corner("nokit_corner")


# programs

def logic(name):
    return program.Logic(name, ENTRIES[name])


def shown(steps):
    found = set()
    for step in steps:
        if step.kind == "arc":
            for event in step.events:
                found.add((step.edge, event.output, event.edge, event.side))
    return found


def test_a_flop_program_shows_both_output_edges_at_the_rising_clock():
    assert shown(program.arcs(logic("gcs_dff_1"))) == {("rise", "Q", "rise", ""), ("rise", "Q", "fall", "")}


def test_the_dual_edge_flop_program_shows_both_output_edges_at_both_clock_edges():
    assert shown(program.arcs(logic("gcs_dedff_1"))) == {
        (clock, "Q", edge, "") for clock in ("rise", "fall") for edge in ("rise", "fall")}


def test_the_two_bit_flop_program_shows_each_output_with_every_move_of_the_other():
    found = shown(program.arcs(logic("gcs_dff2_1")))
    for out, other in (("Q0", "Q1"), ("Q1", "Q0")):
        for edge in ("rise", "fall"):
            sides = {side for _, o, e, side in found if (o, e) == (out, edge)}
            assert sides == {f"{other} holds 0", f"{other} holds 1", f"{other} rises", f"{other} falls"}


def test_data_never_moves_with_the_clock_in_a_program():
    for name in ("gcs_dff_1", "gcs_dedff_1", "gcs_dff2_1"):
        for steps in (program.arcs(logic(name)), program.pins_and_leakage(logic(name))[0]):
            for before, after in zip(steps, steps[1:]):
                moved = [pin for pin in after.levels if after.levels[pin] != before.levels[pin]]
                assert moved == ([after.pin] if after.pin else [])


def test_pin_steps_of_a_flop_leave_the_outputs_still_and_cover_each_level():
    steps, start = program.pins_and_leakage(logic("gcs_dff_1"))
    pins = [step for step in steps[:start] if step.kind == "pin"]
    assert all(not step.events for step in pins)
    assert {(s.pin, s.edge, s.levels["CK"]) for s in pins if s.pin == "D"} == {
        ("D", edge, level) for edge in ("rise", "fall") for level in (0, 1)}
    assert {(s.pin, s.edge, s.levels["D"]) for s in pins if s.pin == "CK"} == {
        ("CK", edge, level) for edge in ("rise", "fall") for level in (0, 1)}


@pytest.mark.parametrize("name, count", [("gcs_inv_1", 2), ("gcs_dff_1", 8), ("gcs_dedff_1", 8), ("gcs_dff2_1", 32)])
def test_leakage_visits_every_input_and_stored_value(name, count):
    steps, start = program.pins_and_leakage(logic(name))
    states = {tuple(sorted({**s.levels, **s.state}.items())) for s in steps[start:] if s.kind == "leak"}
    assert len(states) == count
    assert all(value is not None for state in states for _, value in state)


def test_a_bad_function_is_refused():
    with pytest.raises(config.CharError, match="neither an input nor a state"):
        program.Logic("x", {"inputs": ["A"], "outputs": ["Y"], "function": "Y = !B"})
    with pytest.raises(config.CharError, match="needs inputs and outputs"):
        program.Logic("x", {"inputs": ["A"], "function": "Y = A"})


def test_a_kit_cell_takes_our_entry_with_its_own_pin_names():
    entry = characterise.renamed(ENTRIES["gcs_dff_1"], {"CK": "CLK"})
    assert entry["inputs"] == ["CLK", "D"] and entry["clocked_on"] == "CLK" and "hd" not in entry
    with pytest.raises(config.CharError, match="no such pin"):
        characterise.renamed(ENTRIES["gcs_dff_1"], {"CLOCK": "CLK"})


# picks and limits

def test_slowest_takes_the_greater_value_at_each_point_in_either_order():
    one, two = [[1.0, 5.0]], [[2.0, 4.0]]
    assert characterise.slowest({"a": one, "b": two}) == ([[2.0, 5.0]], [["b", "a"]])
    assert characterise.slowest({"b": two, "a": one}) == ([[2.0, 5.0]], [["b", "a"]])


def test_largest_takes_the_greater_value_in_either_order():
    assert characterise.largest({"A=0": 1.0, "A=1": 3.0}) == ("A=1", 3.0)
    assert characterise.largest({"A=1": 3.0, "A=0": 1.0}) == ("A=1", 3.0)
    with pytest.raises(config.CharError):
        characterise.largest({})


def grid():
    return config.Grid((10.0, 20.0, 30.0, 40.0, 50.0), (0.001,) * 5, 100.0, 1000.0)


@pytest.mark.parametrize("value, fits", [(10.0, True), (50.0, True), (9.99, False), (50.01, False)])
def test_a_transition_just_past_the_slew_index_is_refused(value, fits):
    arc = {"related_pin": "A", "pin": "Y", "rise_transition_ns": [[30.0] * 5 for _ in range(4)] + [[value] * 5]}
    if fits:
        characterise.covers(grid(), [arc], "case")
    else:
        with pytest.raises(config.CharError, match="outside the slew index"):
            characterise.covers(grid(), [arc], "case")


# refusals of a run

def run_inverter(tmp_path, timing=session.Timing(3000, 20000), binary="ngspice", netlist=None):
    steps = program.arcs(logic("gcs_inv_1"))
    return session.run("gcs_inv_1", netlist or inverter(), TT, SETUP.options, steps,
                       [session.Point(10, 0.005, len(steps))], timing, tmp_path, "case", binary)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(config.CharError, match="cannot read the extracted netlist"):
        run_inverter(tmp_path, netlist=tmp_path / "gcs_inv_1.spice")


@pytest.mark.parametrize("text, reason", [
    ("* nothing\n", "no .subckt gcs_inv_1"),
    (".subckt gcs_inv_1 A VGND VNB VPB VPWR Y\nC0 A Y 1f\n", "no .ends"),
    (".subckt gcs_inv_1 A VGND VNB VPB VPWR Y\nC0 A Y 1f\n.ends\n", "holds no transistor"),
    (".subckt gcs_inv_1 A VGND VNB VPB VPWR Z\nX0 Z A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ends\n",
     "no port Y"),
])
def test_a_garbled_netlist_is_refused(tmp_path, text, reason):
    path = tmp_path / "gcs_inv_1.spice"
    path.write_text(text)
    with pytest.raises(config.CharError, match=reason):
        run_inverter(tmp_path, netlist=path)


def test_a_run_that_stops_short_is_refused(tmp_path):
    # 1 ns is far too little for the inverter to settle at 0.5 V
    with pytest.raises(config.CharError, match="had not settled|stopped short"):
        run_inverter(tmp_path, session.Timing(1, 20000))


def test_a_leakage_hold_too_short_to_settle_is_refused(tmp_path):
    # at 1.8 V the flop's stacked inner nodes take microseconds to settle
    netlist = EXTRACTED / "gcs_dff_1.spice"
    steps, _ = program.pins_and_leakage(logic("gcs_dff_1"))
    point = session.Point(0.08, 0.005, len(steps), leakage_only=True)
    with pytest.raises(config.CharError, match="hold_ns is too short"):
        session.run("gcs_dff_1", netlist, SETUP.corner("tt_025C_1v80"), SETUP.options, steps, [point],
                    session.Timing(5, 50), tmp_path, "case")


@pytest.mark.parametrize("leak, drift, fits", [
    (1e-12, 0.049e-12, True), (1e-12, 0.051e-12, False),     # 5% of the leakage
    (1e-14, 0.99e-14, True), (1e-14, 1.01e-14, False),       # ten times abstol, 1e-15 A
])
def test_leakage_drift_just_past_each_limit_is_refused(leak, drift, fits):
    steps, _ = program.pins_and_leakage(logic("gcs_inv_1"))
    point = session.Point(10, 0.005, len(steps), leakage_only=True)
    timing = session.Timing(3000, 20000)
    text = session.deck("gcs_inv_1", inverter(), TT, SETUP.options, steps, [point], timing, "drift")
    printed = []
    for line in text.splitlines():
        if line.startswith("print "):
            name = line.split()[1]
            k, out = name.split("_")[1][1:], name.split("_")[-1]
            if name.split("_")[1].startswith("v"):
                printed.append(f"{name} = {steps[int(k)].outputs[out.upper()] * 0.5}")
            elif name.split("_")[1].startswith("l"):
                printed.append(f"{name} = {-leak}")
            else:
                printed.append(f"{name} = {-(leak + drift)}")
    output = "\n".join(printed)
    if fits:
        measured = session.read(output, 0, steps, [point], timing, 0.5, "drift", 1e-15)[0]
        assert [m.leakage_nw for m in measured] == pytest.approx([leak * 0.5 * 1e9] * 2)
    else:
        with pytest.raises(config.CharError, match="hold_ns is too short"):
            session.read(output, 0, steps, [point], timing, 0.5, "drift", 1e-15)


def fake_ngspice(tmp_path, output: str, code: int) -> str:
    path = tmp_path / "fake-ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    path.chmod(0o755)
    return str(path)


def test_a_run_that_fails_to_converge_is_refused_with_the_message(tmp_path):
    binary = fake_ngspice(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n"
                                    "tran simulation(s) aborted", 0)
    with pytest.raises(config.CharError, match="Timestep too small"):
        run_inverter(tmp_path, binary=binary)


def test_a_failed_exit_is_refused(tmp_path):
    with pytest.raises(config.CharError, match="exited 1"):
        run_inverter(tmp_path, binary=fake_ngspice(tmp_path, "Error: no such model", 1))


def test_a_garbled_figure_is_refused(tmp_path):
    with pytest.raises(config.CharError, match="not a number"):
        run_inverter(tmp_path, binary=fake_ngspice(tmp_path, "p0_v1_y = 0.5x", 0))


def test_gcs_char_refuses_a_cell_with_no_extraction(tmp_path, capsys):
    assert main(["char", "gcs_inv_1", "--extracted", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


# second simulations

def test_delay_and_transition_agree_with_the_waveform(tmp_path):
    steps = program.arcs(logic("gcs_inv_1"))
    point = session.Point(10, 0.005, len(steps))
    timing = session.Timing(3000, 20000)
    text = session.deck("gcs_inv_1", inverter(), TT, SETUP.options, steps, [point], timing, "waveform")
    text = text.replace("echo gcs-point 0", "wrdata wave.txt v(A) v(Y)\necho gcs-point 0")
    code, output = kit.ngspice(shutil.which("ngspice"), tmp_path, "wave", text)
    measured = session.read(output, code, steps, [point], timing, 0.5, "waveform")[0]
    rows = [[float(x) for x in line.split()] for line in (tmp_path / "wave.txt").read_text().splitlines()]

    def crossing(column, level, after):
        for (t0, *a), (t1, *b) in zip(rows, rows[1:]):
            v0, v1 = a[column], b[column]
            if t0 >= after and (v0 - level) * (v1 - level) <= 0 and v0 != v1:
                return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        raise AssertionError("no crossing")

    # wrdata repeats the time before each vector: v(A) is column 0, v(Y) column 2 of the rest
    slot = timing.slot(point) * 1e-9
    for figures, start in zip(measured, (slot, 2 * slot)):
        delay = crossing(2, 0.25, start) - crossing(0, 0.25, start)
        edge = crossing(2, 0.4, start), crossing(2, 0.1, start)
        if figures.step == 2:
            edge = crossing(2, 0.1, start), crossing(2, 0.4, start)
        assert figures.delay_ns["Y"] == pytest.approx(delay * 1e9, rel=0.01)
        assert figures.transition_ns["Y"] == pytest.approx((edge[1] - edge[0]) * 1e9, rel=0.01)
    # step 1 raises A and pulls Y down through the N device: the edges differ
    assert measured[0].delay_ns["Y"] != pytest.approx(measured[1].delay_ns["Y"], rel=0.05)


PROGRESS = []


@pytest.fixture(scope="module")
def inverter_tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("char")
    characterise.characterise(["gcs_inv_1"], ENTRIES, SETUP, ["tt_025C_0v50"], inverter().parent, out, 2,
                              say=PROGRESS.append)
    return json.loads((out / "tt_025C_0v50" / "gcs_inv_1.json").read_text())


def test_a_line_is_printed_for_each_arc(inverter_tables):
    arcs = [line for line in PROGRESS if " A to Y " in line]
    assert len(arcs) == 2 and all("25 points" in line for line in arcs)
    assert PROGRESS[-1].startswith("gcs char: 1 files")


SMALL_SIGNAL = """* capacitances of gcs_inv_1 by small-signal AC, and its leakage at A high
.option scale=1e-6
.option {options}
.lib "{library}" tt
.include {netlist}
.temp 25
Vdd vdd 0 0.5
Xdut A 0 0 vdd vdd Y gcs_inv_1
VA A 0 dc 0
VY Y 0 dc 0
.control
set num_threads=1
alter va dc = 0.5
alter vy dc = 0
op
echo "leak $&i(vdd)"
alter vy ac = 1
foreach a 0 0.5
  foreach y 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
    alter va dc = $a
    alter vy dc = $y
    ac lin 1 1k 1k
    let yy = -imag(i(vy)) / (2 * pi * 1e3)
    let ay = imag(i(va)) / (2 * pi * 1e3)
    echo "output $&yy $&ay"
  end
end
destroy all
.endc
.end
"""

INPUT = """* capacitance of the input of gcs_inv_1 by small-signal AC, with its output free
.option scale=1e-6
.option {options}
.lib "{library}" tt
.include {netlist}
.temp 25
Vdd vdd 0 0.5
Xdut A 0 0 vdd vdd Y gcs_inv_1
VA A 0 dc 0 ac 1
Cload Y 0 {load}f
.control
set num_threads=1
let k = 0
while k <= 100
  let v = k * 0.005
  alter va dc = v
  ac lin 1 1k 1k
  let aa = -imag(i(va)) / (2 * pi * 1e3)
  echo "input $&v $&aa"
  let k = k + 1
end
.endc
.end
"""


def small_signal(folder, template, name, **values):
    text = template.format(options=SETUP.options, library=kit.library(), netlist=inverter(), **values)
    code, output = kit.ngspice(shutil.which("ngspice"), folder, name, text)
    assert code == 0, output[-2000:]
    return output


@pytest.fixture(scope="module")
def output_run(tmp_path_factory):
    return small_signal(tmp_path_factory.mktemp("output"), SMALL_SIGNAL, "output")


def test_switching_energy_agrees_with_c_v_squared(output_run, inverter_tables):
    # A cycle charges Y's own capacitance once from the supply, and the A-Y capacitance twice
    # over, because A swings the other way: E(rise) + E(fall) = (Cyy + Cay) V^2 with the capacitances
    # averaged over the swing at both input levels.
    rows = [line.split()[1:] for line in output_run.splitlines() if line.startswith("output ")]
    assert len(rows) == 22
    yy = sum(float(row[0]) for row in rows) / len(rows)
    ay = sum(float(row[1]) for row in rows) / len(rows)
    arc = inverter_tables["arcs"][0]
    # the fastest input, where little current crosses from supply to ground
    energy = arc["rise_energy_pj"][0][0] + arc["fall_energy_pj"][0][0]
    assert energy * 1e-12 == pytest.approx((yy + ay) * 0.25, rel=0.15)


def test_leakage_agrees_with_an_operating_point(output_run, inverter_tables):
    current = float(next(line.split()[1] for line in output_run.splitlines() if line.startswith("leak ")))
    state = next(entry for entry in inverter_tables["leakage"] if entry["state"] == {"A": 1})
    assert state["leakage_nw"] == pytest.approx(-current * 0.5 * 1e9, rel=0.05)
    assert inverter_tables["cell_leakage_nw"] == max(e["leakage_nw"] for e in inverter_tables["leakage"])


def test_pin_capacitance_agrees_with_small_signal_over_the_swing(tmp_path, inverter_tables):
    load = SETUP.grids["tt_025C_0v50"].centre[1] * 1e3
    output = small_signal(tmp_path, INPUT, "input", load=f"{load:g}")
    rows = [[float(x) for x in line.split()[1:]] for line in output.splitlines() if line.startswith("input ")]
    assert len(rows) == 101
    area = sum((c0 + c1) / 2 * (v1 - v0) for (v0, c0), (v1, c1) in zip(rows, rows[1:]))
    average = area / 0.5
    pin = inverter_tables["pins"]["A"]
    assert pin["rise_capacitance_pf"] * 1e-12 == pytest.approx(average, rel=0.05)
    assert pin["fall_capacitance_pf"] * 1e-12 == pytest.approx(average, rel=0.05)


def test_the_tables_name_their_units_and_index(inverter_tables):
    assert inverter_tables["units"]["time"] == "ns" and inverter_tables["units"]["energy"] == "pJ"
    assert inverter_tables["index_1_slew_ns"] == list(SETUP.grids["tt_025C_0v50"].slews_ns)
    arc = inverter_tables["arcs"][0]
    assert arc["timing_sense"] == "negative_unate"
    assert len(arc["cell_rise_ns"]) == 5 and all(len(row) == 5 for row in arc["cell_rise_ns"])


def test_the_time_step_is_fine_enough_for_a_flop_output(tmp_path, monkeypatch):
    # the flop's output edge comes long after any breakpoint, where only the tolerances hold the
    # step; at ngspice's default reltol and trtol this point read 6% to 8% slow in its transition
    netlist = EXTRACTED / "gcs_dff_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run `make extract` first"
    steps = program.arcs(logic("gcs_dff_1"))
    grid = SETUP.grids["tt_025C_0v50"]
    point = session.Point(grid.slews_ns[0], grid.loads_pf[0], len(steps))
    timing = session.Timing(grid.settle_ns, grid.hold_ns)
    found = []
    for factor in (1, 100):
        monkeypatch.setattr(session, "STEPS_PER_SETTLE", session.STEPS_PER_SETTLE * factor)
        found.append(session.run("gcs_dff_1", netlist, TT, SETUP.options, steps, [point], timing,
                                 tmp_path / str(factor), "step")[0])
    for usual, fine in zip(*found):
        for out in usual.delay_ns:
            assert usual.delay_ns[out] == pytest.approx(fine.delay_ns[out], rel=0.01)
            assert usual.transition_ns[out] == pytest.approx(fine.transition_ns[out], rel=0.02)


def test_the_report_refuses_missing_tables(tmp_path):
    from gistcellsynth import report
    with pytest.raises(report.ReportError, match="run `make char`"):
        report.characterisation(tmp_path, "0000000")
    (tmp_path / "build" / "char").mkdir(parents=True)
    (tmp_path / "build" / "char" / "run.json").write_text("{not json")
    with pytest.raises(report.ReportError, match="not valid JSON"):
        report.characterisation(tmp_path, "0000000")
