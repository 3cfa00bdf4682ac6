"""Delays of extracted cells in ngspice: the deck, its refusals and a second simulation."""

import shutil
import subprocess
from pathlib import Path

import pytest

from gistcellsynth.char import delay

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
ARCS = [delay.Arc("a_rise", "A", 100, "Y"), delay.Arc("a_fall", "A", 600, "Y")]
WAVES = {"A": [(0, 0), (100, 1), (600, 0)]}

# the inverter as drawn in cells/gcs_inv_1.cdl, with no parasitics
SCHEMATIC = """* gcs_inv_1 as its schematic
.subckt gcs_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends gcs_inv_1
"""

def test_deck_ramps_and_loads(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(SCHEMATIC)
    text = delay.deck("gcs_inv_1", netlist, netlist, WAVES, ARCS, "tt", 0.5, 1000, Path("/kit.lib"))
    assert "VA A 0 PWL(0n 0 100n 0 105n 0.5 600n 0.5 605n 0)" in text
    assert text.count("gcs_inv_1\n") >= 4 + 1
    assert "Xdut A 0 0 vdd vdd Y gcs_inv_1" in text
    assert ".meas tran a_rise trig v(A) val=0.25 td=99n cross=1 targ v(Y) val=0.25 td=99n cross=1" in text
    assert text.count(f".include {netlist}") == 1


def test_deck_refuses_an_unknown_pin(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(SCHEMATIC)
    with pytest.raises(delay.DelayError, match="has no pin Z"):
        delay.deck("gcs_inv_1", netlist, netlist, WAVES, [delay.Arc("x", "A", 100, "Z")], "tt", 0.5, 1000,
                   Path("/kit.lib"))
    with pytest.raises(delay.DelayError, match="no .subckt gcs_buf_2"):
        delay.deck("gcs_buf_2", netlist, netlist, WAVES, ARCS, "tt", 0.5, 1000, Path("/kit.lib"))


def test_a_missing_netlist(tmp_path):
    with pytest.raises(delay.DelayError, match="no such netlist"):
        delay.measure("gcs_inv_1", tmp_path / "absent.spice", tmp_path / "absent.spice", WAVES, ARCS)


@pytest.mark.parametrize("output, reason", [
    ("a_rise = 1.2e-08\n", "a_fall: ngspice printed no result"),
    ("a_rise = failed\na_fall = 3e-08\n", "printed 'failed'"),
    ("a_rise = -1e-09\na_fall = 3e-08\n", "is not positive"),
])
def test_garbled_output_fails(output, reason):
    with pytest.raises(delay.DelayError, match=reason):
        delay.parse(output, ARCS)


def test_parse_reads_both_edges_in_either_order():
    assert delay.parse("a_fall = 3e-08\na_rise = 1e-08\n", ARCS) == {"a_rise": 1e-08, "a_fall": 3e-08}


def test_meas_agrees_with_the_waveform(tmp_path):
    # a second reading of one run: the crossings taken from the written waveform
    netlist = tmp_path / "inv.spice"
    netlist.write_text(SCHEMATIC)
    from gistcellsynth import kit
    text = delay.deck("gcs_inv_1", netlist, netlist, WAVES, ARCS, "tt", 0.5, 1000, kit.library())
    text = text.replace("run\n", "run\nwrdata wave.txt v(A) v(Y)\n")
    (tmp_path / "delay.sp").write_text(text)
    done = subprocess.run([shutil.which("ngspice"), "-b", "delay.sp"], cwd=tmp_path, capture_output=True, text=True)
    measured = delay.parse(done.stdout + done.stderr, ARCS)
    rows = [[float(x) for x in line.split()] for line in (tmp_path / "wave.txt").read_text().splitlines()]

    def crossing(column, after):
        for (t0, *a), (t1, *b) in zip(rows, rows[1:]):
            v0, v1 = a[column], b[column]
            if t0 >= after and (v0 - 0.25) * (v1 - 0.25) <= 0 and v0 != v1:
                return t0 + (0.25 - v0) * (t1 - t0) / (v1 - v0)
        raise AssertionError("no crossing")

    # wrdata repeats the time column before each vector: v(A) is column 0, v(Y) column 2 of the rest
    for arc in ARCS:
        start = crossing(0, arc.at_ns * 1e-9 - 1e-9)
        end = crossing(2, arc.at_ns * 1e-9 - 1e-9)
        assert measured[arc.name] == pytest.approx(end - start, rel=0.02)
    # the input rising pulls Y down through the N device, so the edges differ
    assert measured["a_rise"] != pytest.approx(measured["a_fall"], rel=0.05)


def test_stimulus_for_an_inverter_and_a_flop():
    waves, arcs, stop = delay.stimulus("gcs_inv_1", {"inputs": ["A"], "outputs": ["Y"]}, 1000)
    assert waves == {"A": [(0, 0), (1000, 1), (2000, 0)]} and stop == 3000
    assert [(a.name, a.start, a.at_ns, a.end) for a in arcs] == [("a_rise", "A", 1000, "Y"), ("a_fall", "A", 2000, "Y")]
    flop = {"inputs": ["CK", "D"], "outputs": ["Q"], "clocked_on": "CK", "next_state": "D"}
    waves, arcs, stop = delay.stimulus("gcs_dff_1", flop, 1000)
    assert [a.at_ns for a in arcs] == [3000, 5000] and stop == 6000
    with pytest.raises(delay.DelayError, match="one-input cells only"):
        delay.stimulus("nand2", {"inputs": ["A", "B"], "outputs": ["Y"]})


def level_at(wave, t):
    """The level a (time, level) wave holds just before t."""
    return [level for time, level in wave if time < t][-1]


def test_stimulus_for_a_dual_edge_flop_moves_q_at_both_edges_both_ways():
    flop = {"inputs": ["CK", "D"], "outputs": ["Q"], "clocked_on": "CK", "clocked_on_also": "!CK",
            "next_state": "D"}
    waves, arcs, stop = delay.stimulus("gcs_dedff_1", flop, 1000)
    names = {a.name: a.at_ns for a in arcs}
    assert names == {"ck_rise_q_rise": 3000, "ck_fall_q_fall": 4000, "ck_fall_q_rise": 6000, "ck_rise_q_fall": 7000}
    assert stop == 8000
    for arc in arcs:
        t = arc.at_ns
        rising = level_at(waves["CK"], t) == 0 and level_at(waves["CK"], t + 1) == 1
        assert rising == ("ck_rise" in arc.name)
        before, captured = level_at(waves["D"], t - 1000), level_at(waves["D"], t)
        # Q held what the edge before took, and this edge takes the other level
        assert captured == (1 if arc.name.endswith("q_rise") else 0) and before != captured


def test_stimulus_for_a_two_bit_flop_measures_each_output():
    flop = {"inputs": ["CK", "D0", "D1"], "outputs": ["Q0", "Q1"], "clocked_on": "CK",
            "next_state": {"IQ0": "D0", "IQ1": "D1"}}
    waves, arcs, _ = delay.stimulus("gcs_dff2_1", flop, 1000)
    assert waves["D0"] == waves["D1"]
    assert [(a.name, a.end) for a in arcs] == [("ck_q_rise_q0", "Q0"), ("ck_q_fall_q0", "Q0"),
                                               ("ck_q_rise_q1", "Q1"), ("ck_q_fall_q1", "Q1")]
    with pytest.raises(delay.DelayError, match="no outputs"):
        delay.stimulus("gcs_dff2_1", {**flop, "outputs": []})
    with pytest.raises(delay.DelayError, match="needs a data input"):
        delay.stimulus("gcs_dff2_1", {**flop, "inputs": ["CK"]})
    with pytest.raises(delay.DelayError, match="cells with one output"):
        delay.stimulus("ha", {"inputs": ["A"], "outputs": ["S", "C"]})
