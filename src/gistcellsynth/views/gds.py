"""GDS writer with fixed bytes for a fixed layout."""

from __future__ import annotations

import datetime
from pathlib import Path

import gdstk

from ..draw import Drawing

# a fixed stamp keeps two builds byte for byte equal
STAMP = datetime.datetime(2000, 1, 1)


def write(drawing: Drawing, path: str | Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("gistcellsynth", unit=1e-6, precision=1e-9)
    library.add(drawing.to_gds_cell())
    library.write_gds(str(path), timestamp=STAMP)
    return path
