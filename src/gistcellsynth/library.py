"""Finding what a cell argument stands for: a physical cell, a test structure, a name or a file."""

from __future__ import annotations

import tomllib
from pathlib import Path

from . import netlist, pins, structures, synth
from .draw import Drawing
from .rules import Rules


class LibraryError(ValueError):
    """A cell list that cannot be read, with the file."""


def entries(path: str | Path) -> dict[str, dict]:
    """Each cell's entry in a cell list such as cells/library.toml: function, pins, hd cell."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LibraryError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: not valid TOML: {error}") from None


def netlist_path(cell: str, cells_dir: Path) -> Path | None:
    """The CDL file a cell argument names; None for cells drawn from the table alone."""
    if cell in synth.PHYSICAL or cell in structures.STRUCTURES:
        return None
    path = Path(cell)
    if path.suffix.lower() == ".cdl" or len(path.parts) > 1:
        return path
    return Path(cells_dir) / f"{cell}.cdl"


def drawing_for(cell: str, table: Rules, cells_dir: Path, subckt: str | None = None) -> Drawing:
    """Draw a cell given by name (looked up in cells_dir) or by the path of its CDL file."""
    if cell in synth.PHYSICAL:
        return synth.physical(cell, table)
    if cell in structures.STRUCTURES:
        return structures.build(cell, table)
    path = netlist_path(cell, cells_dir)
    by_name = path == Path(cells_dir) / f"{cell}.cdl"
    read = netlist.read(path, table, subckt or (cell if by_name else None))
    return synth.build(read, table, listed_directions(read.name, cells_dir) if by_name else None)


def listed_directions(cell: str, cells_dir: Path) -> dict[str, str]:
    """The pin directions that the cell list beside a cell's netlist gives, if it has an entry."""
    path = Path(cells_dir) / "library.toml"
    if not path.is_file():
        return {}
    try:
        return pins.declared(entries(path).get(cell))
    except pins.PinError as error:
        raise pins.PinError(f"{path}: [{cell}]: {error}") from None
