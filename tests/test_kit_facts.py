"""Kit facts the cell library rests on, measured with ngspice."""

import os
import subprocess
import stat

import pytest

from gistcellsynth import kit
from gistcellsynth.kit import KitError, NoBinError, Probe

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8"

# Ion in amps at W/L 0.42/0.15, |Vgs| = |Vds| = 0.5 V, 25 C
EXPECTED = {
    (NFET, "tt"): 50e-9,
    (PFET, "tt"): 21e-9,
    (NFET, "sf"): 520e-9,
    (PFET, "sf"): 2.2e-9,
    (NFET, "fs"): 3.5e-9,
    (PFET, "fs"): 180e-9,
}
MARGIN = 1.5


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    run = tmp_path_factory.mktemp("ion")
    return kit.ion_table([NFET, PFET], ["tt", "sf", "fs"], w=0.42, workdir=run)


# Measured figures

@pytest.mark.parametrize("key", sorted(EXPECTED))
def test_ion_matches_table(table, key):
    measured, expected = table[key], EXPECTED[key]
    assert expected / MARGIN <= measured <= expected * MARGIN, (key, measured)


def test_sf_favours_nfet(table):
    assert table[NFET, "sf"] > 50 * table[PFET, "sf"]


def test_fs_favours_pfet(table):
    assert table[PFET, "fs"] > 20 * table[NFET, "fs"]


def test_tt_nfet_leads(table):
    assert 1.5 < table[NFET, "tt"] / table[PFET, "tt"] < 4


# Width floor

def test_nfet_lvt_width_floor(table, tmp_path):
    assert table[NFET, "tt"] > 0

    with pytest.raises(NoBinError) as caught:
        kit.ion(NFET, "tt", w=0.415, workdir=tmp_path)
    assert caught.value.device == NFET
    assert caught.value.w == 0.415
    assert NFET in str(caught.value) and "0.415" in str(caught.value)


# Bad requests

def test_unknown_section():
    with pytest.raises(KitError, match="xx"):
        kit.ion(NFET, "xx")


def test_unknown_device():
    with pytest.raises(KitError, match="nfet_9v9"):
        kit.ion("nfet_9v9", "tt")


def test_unknown_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.ion(NFET, "tt")


def test_bad_size():
    with pytest.raises(KitError):
        kit.ion(NFET, "tt", w=-0.42)


def test_ngspice_missing():
    with pytest.raises(KitError, match="not found"):
        kit.run_section("tt", [Probe(NFET)], ngspice="ngspice-not-installed")


def test_ngspice_failed_exit(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho 'i(vd0) = 4.7e-08'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    with pytest.raises(KitError, match="exited 3"):
        kit.run_section("tt", [Probe(NFET)], workdir=tmp_path, ngspice=os.fspath(fake))


# Output parser

PROBES = [Probe(NFET), Probe(PFET)]
GOOD = """\
Circuit: * ion probe, section tt
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1
i(vd0) = 4.729003e-08
i(vd1) = 1.980026e-08
Note: Simulation executed from .control section
"""


def test_parser_reads_figures():
    assert kit.parse_output(GOOD, PROBES) == [4.729003e-08, 1.980026e-08]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Circuit: * ion probe\nNote: Simulation executed from .control section\n",
        GOOD.replace("i(vd1) = 1.980026e-08\n", ""),
        GOOD.replace("1.980026e-08", "1.98#0026e-0"),
        GOOD.replace("4.729003e-08", "nan"),
        GOOD.replace("4.729003e-08", "0.000000e+00"),
        GOOD.replace("4.729003e-08", "-4.729003e-08"),
        GOOD + "i(vd1) = 2.0e-08\n",
        GOOD + "i(vd7) = 2.0e-08\n",
        GOOD + "Error: no such vector i(vd1)\n",
        "\x00\x7f garbled \ufffd i(vd0 = = \n" * 3,
    ],
)
def test_parser_refuses(text):
    with pytest.raises(KitError):
        kit.parse_output(text, PROBES)


def test_parser_names_binless_device():
    text = (
        "Error on line 12 or its substitute:\n"
        "  m.x1.msky130_fd_pr__pfet_01v8 d1 0 vdd vdd x1:pshort_model l= 1.5e-01 w= 3.0e-01\n"
        "could not find a valid modelname\n"
        "    Simulation interrupted due to error!\n"
    )
    probes = [Probe(NFET), Probe(PFET, w=0.3)]
    with pytest.raises(NoBinError) as caught:
        kit.parse_output(text, probes, "ss")
    assert caught.value.device == PFET and caught.value.w == 0.3


# the kit's ngspice start-up file, which every run folder takes

def test_every_run_starts_as_the_kit_asks():
    lines = kit.spiceinit().splitlines()
    assert "set ngbehavior=hsa" in lines and lines[-1] == "set num_threads=1"


def test_a_kit_without_its_start_up_file_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit.*cannot read the kit's ngspice start-up file"):
        kit.spiceinit()


def test_a_start_up_file_without_ngbehavior_is_refused(monkeypatch, tmp_path):
    folder = tmp_path / "nokit" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / "spinit").write_text("* garbled\nset ng_nomodcheck\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="sets no ngbehavior"):
        kit.spiceinit()


def test_the_hsa_mode_moves_an_l018_nfet_at_ss(tmp_path):
    # at ss an L 0.18 um nfet_01v8_lvt carries more current with the kit's start-up file than
    # without it, while at L 0.15 both agree; gcs_inv_1's fall at 45 fF moved from 1.52 to 1.12 us
    currents = {}
    for mode, init in (("kit", kit.spiceinit()), ("plain", "set num_threads=1\n")):
        for length in (0.15, 0.18):
            run = tmp_path / f"{mode}{length:g}"
            run.mkdir()
            deck = "\n".join(["* ion", *kit.section_lines("ss"), ".temp 25", "Vd d 0 0.5", "Vg g 0 0.5",
                              f"X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l={length:g}",
                              ".control", "op", "print -i(vd)", ".endc", ".end", ""])
            (run / ".spiceinit").write_text(init)
            (run / "ion.sp").write_text(deck)
            done = subprocess.run(["ngspice", "-b", "ion.sp"], cwd=run, capture_output=True, text=True)
            value = [line for line in done.stdout.splitlines() if "-i(vd)" in line]
            assert value, done.stdout + done.stderr
            currents[(mode, length)] = float(value[0].split("=")[1])
    assert currents[("kit", 0.15)] == pytest.approx(currents[("plain", 0.15)], rel=0.01)
    assert currents[("kit", 0.18)] > 1.1 * currents[("plain", 0.18)]
