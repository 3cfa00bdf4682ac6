"""Magic layouts, written by Magic itself in batch from the GDS."""

from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path


class MagicError(RuntimeError):
    pass


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


SCRIPT = Path(__file__).with_name("write_mag.tcl")


def write(cells: list[str], gds_dir: str | Path, mag_dir: str | Path) -> list[Path]:
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    gds_dir, mag_dir = Path(gds_dir), Path(mag_dir)
    mag_dir.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        if not (gds_dir / f"{cell}.gds").is_file():
            raise MagicError(f"no GDS for {cell} in {gds_dir}")
        # an old layout must not pass for one Magic failed to write
        (mag_dir / f"{cell}.mag").unlink(missing_ok=True)
    environment = dict(os.environ, GCS_GDS_DIR=str(gds_dir.resolve()),
                       GCS_MAG_DIR=str(mag_dir.resolve()), GCS_CELLS=" ".join(cells))
    # Magic in batch quits at the end of its script, and at the end of its empty input after
    # an error, so no clock limits it
    with tempfile.TemporaryDirectory(prefix="gcs-mag-") as work:
        done = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)],
            cwd=work, env=environment, capture_output=True, text=True,
            stdin=subprocess.DEVNULL,
        )
        if done.returncode != 0:
            raise MagicError(f"magic exited {done.returncode}: {done.stderr.strip()[-400:]}")
    written = []
    for cell in cells:
        path = mag_dir / f"{cell}.mag"
        if not path.is_file():
            raise MagicError(f"magic wrote no {path}")
        written.append(path)
    return written
