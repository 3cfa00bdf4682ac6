"""The package installed from a wheel into a fresh virtual environment, away from this tree."""

import os
import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

from gistcellsynth import cli

ROOT = Path(__file__).resolve().parents[1]


def run(*command, cwd=None):
    # the tree's sources must not leak into the installed package's runs
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    done = subprocess.run([str(part) for part in command], cwd=cwd, env=env, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


def test_installed_package_builds_gcs_inv_1_from_another_folder(tmp_path):
    # a copy of the sources keeps setuptools' own build/ out of the project's build/
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copytree(ROOT / "rules", source / "rules")
    shutil.copytree(ROOT / "src", source / "src", symlinks=True,
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))

    wheels = tmp_path / "wheels"
    run(sys.executable, "-m", "pip", "wheel", "--quiet", "--no-deps", "--wheel-dir", wheels, source)
    (wheel,) = wheels.glob("gistcellsynth-*.whl")
    with zipfile.ZipFile(wheel) as archive:
        assert archive.read("gistcellsynth/gcs7t.toml") == (ROOT / "rules" / "gcs7t.toml").read_bytes()

    venv = tmp_path / "venv"
    run(sys.executable, "-m", "venv", venv)
    run(venv / "bin" / "python", "-m", "pip", "install", "--quiet", "--disable-pip-version-check", wheel)

    work = tmp_path / "work"
    work.mkdir()
    done = run(venv / "bin" / "gcs", "build", "--out", "out", ROOT / "cells" / "gcs_inv_1.cdl", cwd=work)
    assert done.stdout.startswith("[1/1] gcs_inv_1: 3 sites")

    tree = tmp_path / "tree"
    assert cli.main(["build", "--out", str(tree), "--cells-dir", str(ROOT / "cells"), "gcs_inv_1"]) == 0
    assert (work / "out" / "gds" / "gcs_inv_1.gds").read_bytes() == (tree / "gds" / "gcs_inv_1.gds").read_bytes()
