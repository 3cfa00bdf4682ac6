"""The channel-length bench: its stimulus, deck, refusals and picks, and its energy against a hand sum."""

from pathlib import Path

import pytest

from gistcellsynth import kit, library
from gistcellsynth.char import config, energy

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "energy"
ENTRIES = library.entries(ROOT / "cells" / "library.toml")
OPTIONS = config.corners_and_options(ROOT / "signoff" / "gcs.toml", ROOT)[1]


def extracted(cell: str) -> Path:
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run `make extract` first"
    return path


@pytest.fixture(scope="module")
def inverter():
    return energy.measure("gcs_inv_1", extracted("gcs_inv_1"), extracted("gcs_inv_1"), "gcs_inv_1", OPTIONS,
                          ENTRIES["gcs_inv_1"])


# stimulus

def test_a_flop_toggles_q_at_each_rising_edge_with_d_steady_there():
    plan = energy.plan("gcs_dff_1", ENTRIES["gcs_dff_1"], 1e-3)
    clock = [(time, level) for time, pin, level in plan.events if pin == "CK"]
    data = [(time, level) for time, pin, level in plan.events if pin == "D"]
    assert plan.initial == {"CK": 1, "D": 0}
    assert [time for time, level in clock if level] == pytest.approx([1e-3, 2e-3, 3e-3])
    assert [time for time, _ in data] == pytest.approx([0.75e-3, 1.75e-3, 2.75e-3, 3.75e-3])
    assert [(check.at, check.level) for check in plan.checks] == [(2e-3, 1), (3e-3, 0), (4e-3, 1)]
    assert [(move.pin, move.pin_edge, move.edge) for move in plan.moves] == [("CK", "rise", "fall"),
                                                                            ("CK", "rise", "rise")]
    holds = {hold.state: (hold.start, hold.end) for hold in plan.holds}
    assert set(holds) == {"CK=0 Q=0", "CK=0 Q=1", "CK=1 Q=0", "CK=1 Q=1"}
    assert holds["CK=1 Q=1"] == pytest.approx((3e-3 + energy.RAMP_S, 3.5e-3))
    # CK low with D held lasts until D moves at three quarters of the period
    assert holds["CK=0 Q=0"] == pytest.approx((2.5e-3 + energy.RAMP_S, 2.75e-3))


def test_a_dual_edge_flop_takes_the_same_waves():
    single = energy.plan("gcs_dff_1", ENTRIES["gcs_dff_1"], 1e-4)
    dual = energy.plan("gcs_dedff_1", ENTRIES["gcs_dedff_1"], 1e-4)
    assert dual.events == single.events and dual.moves == single.moves
    # its falling edge stores D, so Q is known from the first cycle on
    assert dual.checks[0] == energy.Check("gcs_c0_q", 1e-4, "Q", 0) and dual.checks[1:] == single.checks


def test_a_gate_moves_its_input_once_a_cycle():
    plan = energy.plan("gcs_inv_1", ENTRIES["gcs_inv_1"], 1e-5)
    assert [(pin, level) for _, pin, level in plan.events] == [("A", 1), ("A", 0), ("A", 1)]
    assert [time for time, _, _ in plan.events] == pytest.approx([1e-5, 2e-5, 3e-5])
    assert [check.level for check in plan.checks] == [1, 0, 1, 0]
    assert {hold.state for hold in plan.holds} == {"A=0", "A=1"}
    assert energy.pwl("A", plan) == "PWL(0 0 1e-05 0 1.01e-05 0.5 2e-05 0.5 2.01e-05 0 3e-05 0 3.01e-05 0.5)"
    with pytest.raises(energy.EnergyError, match="flops and one-input gates"):
        energy.plan("nand2", {"function": "Y = !(A & B)", "inputs": ["A", "B"], "outputs": ["Y"]}, 1e-5)


# deck

def test_the_deck_holds_the_options_and_the_section_files(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(energy.schematic(ROOT / "cells" / "gcs_inv_1.cdl", "gcs_inv_1", 0.15))
    entry = ENTRIES["gcs_inv_1"]
    models = kit.section_lines("tt")
    text = energy.deck("gcs_inv_1", netlist, netlist, "gcs_inv_1", OPTIONS, energy.plan("gcs_inv_1", entry, 1e-4),
                       energy.logic_of("gcs_inv_1", entry), "case", models=models)
    lines = text.splitlines()
    assert f".option {OPTIONS}" in lines and ".temp 25" in lines
    assert lines[2:2 + len(models)] == models
    assert not any(line.startswith(".lib") or "scale" in line for line in lines)
    assert "Xdut A 0 0 vcell vcell Y gcs_inv_1" in lines
    assert sum(line.startswith("Xload_Y_") and line.endswith(" gcs_inv_1") for line in lines) == 4
    assert "Xload_Y_0 Y 0 0 vload vload load_Y_0 gcs_inv_1" in lines
    assert "set num_threads=1" in lines
    assert "meas tran gcs_charge integ i(vcell) from=0.0002 to=0.0004" in lines


def test_the_schematic_sets_every_length(tmp_path):
    text = energy.schematic(ROOT / "cells" / "gcs_dff_1.cdl", "gcs_dff_1", 0.2)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 22
    assert {words[5] for words in devices} == {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}
    assert {words[-1] for words in devices} == {"l=0.2"}
    assert {words[-2] for words in devices} == {"w=0.42", "w=0.895"}
    assert text.splitlines()[1] == ".subckt gcs_dff_1 CK D VGND VNB VPB VPWR Q"
    with pytest.raises(energy.EnergyError, match="no complete .subckt gcs_buf_2"):
        energy.schematic(ROOT / "cells" / "gcs_dff_1.cdl", "gcs_buf_2", 0.2)
    with pytest.raises(energy.EnergyError, match="not a positive length"):
        energy.schematic(ROOT / "cells" / "gcs_dff_1.cdl", "gcs_dff_1", 0)


# refusals

def test_a_missing_netlist(tmp_path):
    with pytest.raises(energy.EnergyError, match="no such netlist"):
        energy.measure("gcs_inv_1", tmp_path / "absent.spice", extracted("gcs_inv_1"), "gcs_inv_1", OPTIONS,
                       ENTRIES["gcs_inv_1"])
    with pytest.raises(energy.EnergyError, match="absent.spice: no such netlist"):
        energy.measure("gcs_inv_1", extracted("gcs_inv_1"), tmp_path / "absent.spice", "gcs_inv_1", OPTIONS,
                       ENTRIES["gcs_inv_1"])


def output(plan, values: dict) -> str:
    lines = ["Note: run", energy.MARKER] + [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def good(plan) -> dict:
    found = {check.name: 0.5 if check.level else 0.0 for check in plan.checks}
    found["gcs_charge"] = -4e-15
    found |= {move.name: 2e-7 for move in plan.moves}
    for hold in plan.holds:
        found[f"{hold.name}_early"] = found[f"{hold.name}_late"] = -2e-12
    return found


def test_a_readable_output_gives_its_figures():
    plan = energy.plan("gcs_dff_1", ENTRIES["gcs_dff_1"], 1e-4)
    run = energy.read(output(plan, good(plan)), 0, plan, "gcs_dff_1", 1e-15)
    assert run.failure is None
    # 4 fC over two cycles at 0.5 V
    assert run.energy_fj == pytest.approx(1.0)
    assert run.delays_ns == {"Q": {"rise": pytest.approx(200), "fall": pytest.approx(200)}}
    assert run.leakage_pw == {state: pytest.approx(1.0) for state in ("CK=0 Q=0", "CK=0 Q=1", "CK=1 Q=0", "CK=1 Q=1")}


@pytest.mark.parametrize("change, reason", [
    (lambda text, plan: "", "stopped before its measurements"),
    (lambda text, plan: text.split(energy.MARKER)[0], "stopped before its measurements"),
    (lambda text, plan: text.replace("gcs_charge = -4e-15", "gcs_charge = garbage"), "'gcs_charge = garbage'"),
    (lambda text, plan: text.replace("gcs_charge = -4e-15\n", ""), "no gcs_charge from ngspice"),
    (lambda text, plan: text.replace("gcs_charge = -4e-15", "gcs_charge = 4e-15"), "took -4e-15 C"),
    (lambda text, plan: text.replace(f"{plan.moves[0].name} = 2e-07", f"{plan.moves[0].name} = nan"), "is nan"),
    (lambda text, plan: text.replace("gcs_l0_late = -2e-12", "gcs_l0_late = -2.2e-12"), "has not settled"),
])
def test_a_garbled_output_fails_clearly(change, reason):
    plan = energy.plan("gcs_dff_1", ENTRIES["gcs_dff_1"], 1e-4)
    with pytest.raises(energy.EnergyError, match=reason):
        energy.read(change(output(plan, good(plan)), plan), 0, plan, "gcs_dff_1", 1e-15)


def test_a_failed_ngspice_run_fails_with_its_message():
    plan = energy.plan("gcs_inv_1", ENTRIES["gcs_inv_1"], 1e-4)
    with pytest.raises(energy.EnergyError, match="exited 1: Error: no such subcircuit"):
        energy.read("Error: no such subcircuit\n", 1, plan, "gcs_inv_1", 1e-15)


def test_a_settled_leakage_below_ten_abstol_passes():
    plan = energy.plan("gcs_inv_1", ENTRIES["gcs_inv_1"], 1e-3)
    found = good(plan) | {"gcs_l0_early": -3e-15, "gcs_l0_late": -1e-15}
    assert energy.read(output(plan, found), 0, plan, "gcs_inv_1", 1e-15).leakage_pw["A=0"] == pytest.approx(1e-3)
    with pytest.raises(energy.EnergyError, match="has not settled"):
        energy.read(output(plan, found), 0, plan, "gcs_inv_1", 1e-16)


# picks

@pytest.mark.parametrize("delays, slowest", [
    ({"Q": {"rise": 310.0, "fall": 290.0}}, ("Q", "rise", 310.0)),
    ({"Q": {"rise": 290.0, "fall": 310.0}}, ("Q", "fall", 310.0)),
    ({"Q0": {"rise": 290.0, "fall": 300.0}, "Q1": {"rise": 320.0, "fall": 280.0}}, ("Q1", "rise", 320.0)),
    ({"Q0": {"rise": 320.0, "fall": 300.0}, "Q1": {"rise": 290.0, "fall": 280.0}}, ("Q0", "rise", 320.0)),
])
def test_the_slowest_delay_is_picked_in_either_order(delays, slowest):
    assert energy.slowest(delays) == slowest


@pytest.mark.parametrize("states, largest", [
    ({"CK=0 Q=0": 10.0, "CK=1 Q=1": 12.0}, ("CK=1 Q=1", 12.0)),
    ({"CK=0 Q=0": 12.0, "CK=1 Q=1": 10.0}, ("CK=0 Q=0", 12.0)),
])
def test_the_largest_leakage_is_picked_in_either_order(states, largest):
    assert energy.largest(states) == largest


def test_a_run_that_keeps_two_delays_keeps_the_slower():
    plan = energy.plan("gcs_inv_1", ENTRIES["gcs_inv_1"], 1e-4)
    doubled = energy.Plan(plan.period, plan.initial, plan.events, plan.checks,
                          plan.moves + (energy.Move("gcs_d9_y", 3e-4, "A", "rise", "Y", "fall"),), plan.holds)
    found = good(doubled) | {plan.moves[1].name: 3e-7}
    assert energy.read(output(doubled, found), 0, doubled, "gcs_inv_1", 1e-15).delays_ns["Y"]["fall"] \
        == pytest.approx(300)
    found |= {plan.moves[1].name: 1e-7}
    assert energy.read(output(doubled, found), 0, doubled, "gcs_inv_1", 1e-15).delays_ns["Y"]["fall"] \
        == pytest.approx(200)


# simulated

def test_a_flop_that_does_not_follow_the_clock_fails(tmp_path):
    run = energy.simulate("stuck_dff", CASES / "stuck_dff.spice", extracted("gcs_inv_1"), "gcs_inv_1", OPTIONS,
                          ENTRIES["gcs_dff_1"], 1e5, False, tmp_path)
    assert run.energy_fj is None and run.delays_ns == {}
    assert run.failure.startswith("does not follow at 100000 Hz: Q reads 0.5 V at 30 us, not below 0.05 V")
    figures = energy.Figures("stuck_dff", {1e5: run}, 1e5, 1e5)
    assert figures.energy_fj == {1e5: None} and figures.slowest_ns is None and figures.leakage_pw is None


def test_a_read_value_that_misses_its_rail_is_a_failure():
    plan = energy.plan("gcs_inv_1", ENTRIES["gcs_inv_1"], 1e-5)
    found = good(plan) | {plan.checks[2].name: 0.44}
    run = energy.read(output(plan, found), 0, plan, "gcs_inv_1", 1e-15)
    assert run.energy_fj is None
    assert run.failure == "does not follow at 100000 Hz: Y reads 0.44 V at 30 us, not above 0.45 V"


def test_the_inverter_at_1_khz_is_its_100_khz_energy_and_its_leakage(inverter):
    assert not inverter.failures
    energies = inverter.energy_fj
    assert set(inverter.leakage_pw) == {"A=0", "A=1"}
    leakage_fj = inverter.leakage_mean_pw * (1e-3 - 1e-5) * 1e3
    assert energies[1e3] == pytest.approx(energies[1e5] + leakage_fj, rel=0.2)
    # the leakage is most of the slow cycle, so the sum also holds without the 100 kHz part
    assert energies[1e3] - energies[1e5] == pytest.approx(leakage_fj, rel=0.2)
    assert 0 < energies[1e5] < energies[1e4] < energies[1e3]
    output_pin, _, slowest = inverter.slowest_ns
    assert output_pin == "Y" and slowest == max(inverter.delays_ns["Y"].values()) > 0
    assert inverter.leakage_largest == ("A=1", inverter.leakage_pw["A=1"])
    assert inverter.cpu_s > 0


def test_the_ratio_bench_on_the_schematic_flop_meets_the_reference(tmp_path):
    # the plain schematic at L 0.15 um gave 205 ns CK to Q and 20.6 pA of leakage
    flop, load = tmp_path / "gcs_dff_1.spice", tmp_path / "gcs_inv_1.spice"
    flop.write_text(energy.schematic(ROOT / "cells" / "gcs_dff_1.cdl", "gcs_dff_1", 0.15))
    load.write_text(energy.schematic(ROOT / "cells" / "gcs_inv_1.cdl", "gcs_inv_1", 0.15))
    ratio = energy.flop_ratio_bench(flop, "gcs_dff_1", load, "gcs_inv_1", OPTIONS, ENTRIES["gcs_dff_1"])
    assert ratio.ck_to_q_mean_ns == pytest.approx(205, rel=0.05)
    assert ratio.ck_to_q_slowest_ns == max(ratio.ck_to_q_ns["rise"], ratio.ck_to_q_ns["fall"])
    assert ratio.leakage_mean_pa == pytest.approx(20.6, rel=0.05)
    assert len(ratio.leakage_pw) == 4 and ratio.energy_fj > 0
