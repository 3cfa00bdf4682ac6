"""Builds of the template cells: geometry, views and repeatability."""

import functools
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gistcellsynth import cli, draw, library, netlist, rules, structures, synth
from gistcellsynth.views import gds, lef

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load()
CELLS = ["gcs_inv_1", "gcs_buf_2", "gcs_tap_1", "gcs_fill_1", "gcs_fill_2"]
LOGIC = ["gcs_inv_1", "gcs_buf_2", "gcs_dff_1"]


def inverter(text=None):
    path = ROOT / "cells" / "gcs_inv_1.cdl"
    return netlist.parse(text or path.read_text(), TABLE, str(path))


CHAINS = sorted(path.stem for path in (ROOT / "tests" / "cases" / "chains").glob("*.cdl"))
# the gate-length cases fold an output stage whose pins ask for room
SMALL_CHAINS = [name for name in CHAINS if not name.startswith("case_len")]


def source(cell):
    return ROOT / "tests" / "cases" / "chains" if cell.startswith("case_") else ROOT / "cells"


@functools.cache
def built(cell):
    """The drawn logic cell and its synthesis, built once for all tests."""
    return synth.build_with(netlist.read(source(cell) / f"{cell}.cdl", TABLE, cell), TABLE)


def drawn(cell):
    if cell in synth.PHYSICAL or cell in structures.STRUCTURES:
        return library.drawing_for(cell, TABLE, source(cell))
    return built(cell)[0]


def ports(cell):
    return netlist.read(source(cell) / f"{cell}.cdl", TABLE).signal_ports


# repeatability

def test_two_builds_give_the_same_bytes(tmp_path):
    for run in ("first", "second"):
        assert cli.main(["build", "--out", str(tmp_path / run), *CELLS]) == 0
    for cell in CELLS:
        first = (tmp_path / "first" / "gds" / f"{cell}.gds").read_bytes()
        second = (tmp_path / "second" / "gds" / f"{cell}.gds").read_bytes()
        assert first == second, cell
        assert (tmp_path / "first" / "lef" / f"{cell}.lef").read_text() == \
            (tmp_path / "second" / "lef" / f"{cell}.lef").read_text()


def test_build_prints_one_line_per_cell(tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path), *CELLS]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert len(lines) == len(CELLS)
    for index, (line, cell) in enumerate(zip(lines, CELLS), start=1):
        assert line.startswith(f"[{index}/{len(CELLS)}] {cell}: ")
        assert re.search(r"\d+ sites, [\d.]+ x 2\.38 um, [\d.]+ s$", line)


def test_build_of_an_unknown_cell_fails(tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path), "gcs_inv_1", "gcs_nothing_1"]) == 1
    out = capsys.readouterr().out
    assert "gcs_nothing_1: FAILED" in out and "cannot read" in out
    assert (tmp_path / "gds" / "gcs_inv_1.gds").is_file()


def test_gcs_command_runs():
    done = subprocess.run([sys.executable, "-m", "gistcellsynth.cli", "build", "--help"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and "CELL" in done.stdout


# template geometry

@pytest.mark.parametrize("cell", CELLS)
def test_cells_are_whole_sites_and_one_height(cell):
    drawing = drawn(cell)
    assert drawing.height == 2.38
    sites = drawing.width / TABLE.site_width
    assert abs(sites - round(sites)) < 1e-9
    assert drawing.bbox("areaid.standardc") == (0, 0, drawing.width, 2.38)


@pytest.mark.parametrize("cell", ["gcs_inv_1", "gcs_fill_1", "gcs_fill_2"])
def test_well_implant_and_lvtn_edges_are_shared(cell):
    drawing = drawn(cell)
    assert drawing.bbox("nwell")[1] == TABLE.nwell_y
    assert drawing.bbox("nsdm")[3] == TABLE.implant_y
    assert drawing.bbox("psdm")[1] == TABLE.implant_y
    assert drawing.bbox("lvtn")[3] == TABLE.lvtn_y


def test_every_shape_lies_on_the_grid():
    for cell in CELLS:
        for shape in drawn(cell).rects:
            for value in (shape.x0, shape.y0, shape.x1, shape.y1):
                assert TABLE.on_grid(value), (cell, shape)


# The two larger flops take a minute or more to build, so their pins are read from the
# committed LEF, which signoff's rebuilt check keeps equal to the build.
COMMITTED = ["gcs_dedff_1", "gcs_dff2_1"]


def abstract(cell):
    if cell in COMMITTED:
        return lef.read((ROOT / "lef" / f"{cell}.lef").read_text(), cell)
    return lef.read(lef.text(drawn(cell)), cell)


def points(cell, net):
    return lef.access_points(abstract(cell), net, TABLE)


@pytest.mark.parametrize("cell", LOGIC + CHAINS)
def test_every_pin_has_a_free_access_point(cell):
    drawing = drawn(cell)
    for net in ports(cell):
        assert drawing.pins[net].layer == "li1"
        assert points(cell, net), net


@pytest.mark.parametrize("cell", COMMITTED)
def test_every_pin_of_the_larger_flops_has_a_free_access_point(cell):
    assert sorted(abstract(cell).pins) == sorted([*ports(cell), "VGND", "VNB", "VPB", "VPWR"])
    for net in ports(cell):
        assert points(cell, net), net


@pytest.mark.parametrize("cell, net", [(cell, net) for cell in LOGIC + COMMITTED + CHAINS for net in ports(cell)])
def test_every_pin_offers_two_access_points(cell, net):
    assert len(points(cell, net)) >= 2


def test_inverter_device_sizes_come_from_the_netlist():
    drawing = drawn("gcs_inv_1")
    diffs = sorted((s for s in drawing.rects if s.layer == "diff"), key=lambda s: s.y0)
    (gate,) = [s for s in drawing.rects if s.layer == "poly" and s.height > 1.0]
    assert [round(d.height, 3) for d in diffs] == [0.42, 0.895]
    assert round(gate.width, 3) == 0.18


# antenna figures against a hand calculation

def test_lef_antenna_areas_match_the_drawn_devices():
    text = lef.text(drawn("gcs_inv_1"))
    gate = re.search(r"PIN A\b.*?ANTENNAGATEAREA ([\d.]+)", text, re.S)
    diff = re.search(r"PIN Y\b.*?ANTENNADIFFAREA ([\d.]+)", text, re.S)
    # (0.42 + 0.895) x 0.18 of gate; drain from the diffusion end at 0.335 to the gate edge at
    # 0.69 - 0.09 = 0.60
    assert float(gate.group(1)) == pytest.approx((0.42 + 0.895) * 0.18, abs=1e-6)
    assert float(diff.group(1)) == pytest.approx((0.60 - 0.335) * (0.42 + 0.895), abs=1e-6)
    assert "ANTENNAGATEAREA" not in text.split("PIN Y")[1].split("END Y")[0]


def test_a_port_keeps_its_own_met1_in_its_pin():
    text = lef.text(drawn("case_aoi222"))
    pin = text.split("  PIN Y")[1].split("  END Y")[0]
    obstructions = text.split("  OBS")[1]
    met1 = re.findall(r"RECT ([\d. ]+) ;", pin.split("LAYER met1 ;")[1])
    assert met1
    for rect in met1:
        assert rect not in obstructions


def test_lef_names_site_and_size():
    text = lef.text(drawn("gcs_inv_1"))
    assert "SIZE 1.380 BY 2.380 ;" in text and "SITE gcs7t ;" in text
    assert "CLASS CORE WELLTAP ;" in lef.text(drawn("gcs_tap_1"))
    assert "CLASS CORE SPACER ;" in lef.text(drawn("gcs_fill_1"))
    site = lef.site_text(TABLE)
    assert "SITE gcs7t" in site and "SIZE 0.46 BY 2.38 ;" in site


# channel resolution

def test_graded_offsets_for_a_pair_and_the_longest_run():
    assert draw.graded_offsets(2, TABLE) == [-0.01, 0.01]
    assert draw.graded_offsets(1, TABLE) == [0.0]
    run = draw.graded_offsets(5, TABLE)
    assert run[0] == -0.04 and run[-1] == 0.04
    with pytest.raises(ValueError, match="longer than 5"):
        draw.graded_offsets(6, TABLE)
    with pytest.raises(ValueError):
        draw.graded_offsets(0, TABLE)


def test_neighbouring_gate_pads_keep_poly_space():
    drawing = structures.gates2(TABLE)
    pads = sorted((s for s in drawing.rects if s.layer == "poly" and s.height < 0.5), key=lambda s: s.x0)
    assert len(pads) == 2
    assert pads[1].x0 - pads[0].x1 == pytest.approx(TABLE.poly_space, abs=1e-9)


def test_buffer_antenna_areas_by_hand():
    text = lef.text(drawn("gcs_buf_2"))
    gate = re.search(r"PIN A\b.*?ANTENNAGATEAREA ([\d.]+)", text, re.S)
    diff = re.search(r"PIN X\b.*?ANTENNADIFFAREA ([\d.]+)", text, re.S)
    # X lies between the two output gates, 0.46 - 0.18 apart, over both strips
    assert float(gate.group(1)) == pytest.approx((0.42 + 0.895) * 0.18, abs=1e-6)
    assert float(diff.group(1)) == pytest.approx((0.46 - 0.18) * (0.42 + 0.895), abs=1e-6)


# the buffer

def test_buffer_folds_its_output_stage_into_two_gates():
    drawing = drawn("gcs_buf_2")
    gates = sorted((s for s in drawing.rects if s.layer == "poly" and s.height > 1.0), key=lambda s: s.x0)
    assert len(gates) == 3
    # a site of room after the input stage gives its pin A a second landing
    assert [round((g.x0 + g.x1) / 2, 3) for g in gates] == [0.69, 1.61, 2.07]
    assert round(drawing.width, 3) == 2.76


@pytest.mark.parametrize("cell", ["gcs_inv_1"] + SMALL_CHAINS)
def test_small_cells_route_without_room(cell):
    done = built(cell)[1]
    assert done.tries <= synth.ORDERS_TRIED and done.rounds <= 40 and not done.placement.spread


def test_the_buffer_takes_one_site_of_room_for_its_input_pin():
    done = built("gcs_buf_2")[1]
    assert done.sites == 6 and sum(done.placement.spread.values()) == 1


def test_the_flop_asks_for_room_within_its_count():
    done = built("gcs_dff_1")[1]
    # the orders with the fewest breaks all fail at their own width, so the routed one came later
    assert synth.ORDERS_TRIED < done.tries <= synth.TRIES + 1
    assert done.sites == done.placement.sites
    assert done.placement.breaks >= done.ordering.breaks == 3


@pytest.mark.parametrize("flip", [False, True])
def test_the_router_orders_keep_the_cheapest_of_each_kind(flip):
    fewest = {"f5": 5, "f1": 1, "f3": 3}
    annealed = {"a2": 2, "a9": 9, "f1": 1, "a0": 0, "a4": 4, "a7": 7, "a8": 8}
    order = (lambda keys: list(reversed(keys))) if flip else list
    cost = {**fewest, **annealed}.get
    kept = synth._kept(order(list(fewest)), order(list(annealed)), cost)
    # two of the fewest breaks, the cheapest first; then annealed ones not already kept
    assert kept == ["f1", "f3", "a0", "a2", "a4", "a7"]
    assert len(kept) == synth.ROUTER_ORDERS and synth.FEWEST_KEPT == 2


def test_the_synthesiser_stops_at_its_count_of_tries(monkeypatch):
    # gcs_dff_1 routes after more than ORDERS_TRIED + 1 tries, so one try past the first
    # phase is too few, and the refusal counts them
    monkeypatch.setattr(synth, "TRIES", synth.ORDERS_TRIED + 1)
    cell = netlist.read(ROOT / "cells" / "gcs_dff_1.cdl", TABLE)
    with pytest.raises(synth.SynthError, match=rf"no placement routed in {synth.ORDERS_TRIED + 1} tries"):
        synth.synthesise(cell, TABLE)


def test_the_flop_builds_the_same_bytes_twice(tmp_path):
    assert cli.main(["build", "--out", str(tmp_path), "gcs_dff_1"]) == 0
    gds.write(drawn("gcs_dff_1"), tmp_path / "again.gds")
    assert (tmp_path / "gds" / "gcs_dff_1.gds").read_bytes() == (tmp_path / "again.gds").read_bytes()


def test_the_chain_cases_are_all_here():
    assert CHAINS == ["case_aoi21", "case_aoi222", "case_inv4", "case_invp", "case_len015", "case_len018",
                      "case_len020", "case_len025", "case_lenmix", "case_nand2", "case_nor2", "case_split"]


# the chain synthesiser on netlists other than the library's

def inverter_variant(old, new):
    return inverter((ROOT / "cells" / "gcs_inv_1.cdl").read_text().replace(old, new))


def test_a_device_wider_than_its_strip_is_folded():
    drawing = synth.build(inverter_variant("W=0.895", "W=0.9"), TABLE)
    gates = [s for s in drawing.rects if s.layer == "poly" and s.height > 1.0]
    assert len(gates) == 2


def test_the_widest_strip_device_still_fits_one_gate():
    source = (ROOT / "cells" / "gcs_inv_1.cdl").read_text()
    assert "W=0.895" in source and "W=0.42" in source
    drawing = synth.build(inverter(source), TABLE)
    assert len([s for s in drawing.rects if s.layer == "poly" and s.height > 1.0]) == 1


def test_an_n_width_that_cannot_fold_names_the_device():
    with pytest.raises(synth.SynthError, match="gcs_inv_1: MN0: W=0.63 cannot be cut"):
        synth.build(inverter_variant("W=0.42", "W=0.63"), TABLE)


def test_a_gate_on_a_supply_is_refused():
    text = (ROOT / "cells" / "gcs_inv_1.cdl").read_text().replace(
        ".ENDS", "MN1 Y VGND VGND VNB nfet_01v8_lvt W=0.42 L=0.15\n.ENDS")
    with pytest.raises(synth.SynthError, match="gate on VGND"):
        synth.build(inverter(text), TABLE)


def test_split_gates_and_a_parallel_device_build():
    split = (ROOT / "cells" / "gcs_inv_1.cdl").read_text().replace("MP0 Y A VPWR", "MP0 Y B VPWR")
    split = split.replace("gcs_inv_1 A VGND", "gcs_inv_1 A B VGND")
    assert set(synth.build(inverter(split), TABLE).pins) >= {"A", "B", "Y"}
    extra = (ROOT / "cells" / "gcs_inv_1.cdl").read_text().replace(
        ".ENDS", "MN1 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15\n.ENDS")
    assert set(synth.build(inverter(extra), TABLE).pins) >= {"A", "Y"}


def test_unknown_physical_cell_is_refused():
    with pytest.raises(synth.SynthError):
        synth.physical("gcs_fill_3", TABLE)


def test_gds_holds_the_cell_by_its_netlist_name(tmp_path):
    import gdstk
    path = gds.write(drawn("gcs_inv_1"), tmp_path / "inv.gds")
    library = gdstk.read_gds(str(path))
    assert [cell.name for cell in library.cells] == ["gcs_inv_1"]
    texts = {label.text for label in library.cells[0].labels}
    assert texts == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}


def test_magic_writes_the_layout(tmp_path):
    from gistcellsynth.views import mag
    gds.write(drawn("gcs_inv_1"), tmp_path / "gds" / "gcs_inv_1.gds")
    (written,) = mag.write(["gcs_inv_1"], tmp_path / "gds", tmp_path / "mag")
    text = written.read_text()
    assert text.startswith("magic")
    assert "<< nmoslvt >>" in text and "<< locali >>" in text


def test_magic_refuses_a_missing_gds(tmp_path):
    from gistcellsynth.views import mag
    with pytest.raises(mag.MagicError, match="no GDS"):
        mag.write(["gcs_inv_1"], tmp_path / "gds", tmp_path / "mag")


def test_room_goes_where_most_overlaps_lie():
    placed = type("Placed", (), {"gates": [3, 5, 7, 9]})()
    # boundaries lie at 4, 6 and 8; the most overlaps win in either order, the left one on a tie
    assert synth._crowded(placed, [8, 8, 4]) == 3
    assert synth._crowded(placed, [4, 4, 8]) == 1
    assert synth._crowded(placed, [4, 8]) == 1
    assert synth._crowded(placed, []) == 2
    assert synth._crowded(type("Placed", (), {"gates": [3]})(), [3]) == 1
