"""The coefficient chain on the cells' generated Verilog models, clock stopped high and low."""

import shutil
import subprocess
from pathlib import Path

from gistcellsynth import library
from gistcellsynth.views import verilog

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "coefficient_chain" / "chain_tb.v"
MODELS = ("gcs_dff_1", "gcs_dedff_1", "gcs_dff2_1")


def run_chain(tmp_path: Path) -> dict[str, tuple[int, ...]]:
    entries = library.entries(ROOT / "cells" / "library.toml")
    files = [verilog.write(name, entries[name], tmp_path / f"{name}.v") for name in MODELS]
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "chain.vvp"), *map(str, files), str(BENCH)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "chain.vvp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["RESULT"]:
            found[words[1]] = tuple(int(word) for word in words[2:] if word.isdigit())
    assert set(found) == {"staged", "mixed", "unknown"}, done.stdout
    return found


def test_the_staged_chain_holds_every_word_and_the_mixed_one_half(tmp_path):
    found = run_chain(tmp_path)
    assert found["unknown"] == (0,)
    # gcs_dedff_1 ahead of the eight bits: all 256 words held, clock stopped high and low
    assert found["staged"] == (256, 256)
    # gcs_dedff_1 as bit 3 copies a neighbour at every edge, so 128 of 256 at each stop
    assert found["mixed"] == (128, 128)
