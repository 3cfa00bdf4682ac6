"""Corners, simulator options and index grids for characterisation."""

from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit

SIGNOFF_CONFIG = Path("signoff/gcs.toml")
GRIDS = Path("cells/characterisation.toml")
TABLE_SIZE = 5


class CharError(RuntimeError):
    """A characterisation that cannot give its figures, with the reason."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Grid:
    """Index values of one corner's tables, and the time each input step is given to settle."""

    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    settle_ns: float
    hold_ns: float

    @property
    def centre(self) -> tuple[float, float]:
        return self.slews_ns[len(self.slews_ns) // 2], self.loads_pf[len(self.loads_pf) // 2]


@dataclass(frozen=True)
class Setup:
    corners: tuple[Corner, ...]
    options: str
    grids: dict[str, Grid]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise CharError(f"no corner {name!r}; the corners are {', '.join(c.name for c in self.corners)}")


def _toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise CharError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: not valid TOML: {error}") from None


def _merged(path: Path, root: Path, seen: tuple[Path, ...] = ()) -> list[dict]:
    """The file and every file it includes, includes first."""
    if path in seen:
        raise CharError(f"{path}: includes itself")
    data = _toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    found = []
    for include in includes:
        found += _merged(root / include, root, seen + (path,))
    return found + [data]


def read_tables(path: Path, hint: str) -> dict:
    """A characterisation file of build/char; hint says what makes it."""
    try:
        return json.loads(path.read_text())
    except OSError:
        raise CharError(f"{path} is missing: {hint}") from None
    except json.JSONDecodeError as error:
        raise CharError(f"{path}: not valid JSON: {error}") from None


def corners_and_options(config: Path, root: Path) -> tuple[tuple[Corner, ...], str]:
    """The [[corner]] entries and `[spice] options` of a signoff configuration."""
    entries, options = {}, None
    for data in _merged(config, root):
        # entries of one name add up, as in signoff: the specification's corner and our lib
        for entry in data.get("corner", []):
            if "name" not in entry:
                raise CharError(f"{config}: a [[corner]] has no name")
            entries.setdefault(str(entry["name"]), {}).update(entry)
        if "options" in data.get("spice", {}):
            options = data["spice"]["options"]
    corners = []
    for name, entry in entries.items():
        try:
            corners.append(Corner(name, kit.check_section(entry.get("process", "tt")), float(entry["vdd"]),
                                  float(entry.get("temp", kit.TEMPERATURE))))
        except KeyError as error:
            raise CharError(f"{config}: corner {name} has no {error.args[0]}") from None
        except kit.KitError as error:
            raise CharError(f"{config}: corner {name}: {error}") from None
    if not corners:
        raise CharError(f"{config}: no [[corner]]")
    if not isinstance(options, str) or not options.strip():
        raise CharError(f"{config}: no `[spice] options`; the characteriser and signoff must simulate with one setting")
    return tuple(corners), " ".join(options.split())


def option_value(options: str, name: str) -> float | None:
    for word in options.replace(",", " ").split():
        key, equals, value = word.partition("=")
        if equals and key.strip().lower() == name:
            try:
                return float(value)
            except ValueError:
                raise CharError(f"[spice] options: {word!r} is not a number") from None
    return None


def with_gmin(options: str, gmin: float) -> str:
    if not (math.isfinite(gmin) and gmin > 0):
        raise CharError(f"gmin {gmin!r} is not a positive conductance")
    words = [word for word in options.split() if word.partition("=")[0].lower() != "gmin"]
    return " ".join([f"gmin={gmin:g}"] + words)


def _axis(values, label: str, where: str) -> tuple[float, ...]:
    if not isinstance(values, list) or len(values) != TABLE_SIZE:
        raise CharError(f"{where}: {label} must list {TABLE_SIZE} values")
    try:
        axis = tuple(float(v) for v in values)
    except (TypeError, ValueError):
        raise CharError(f"{where}: {label} holds a value that is not a number") from None
    if not all(math.isfinite(v) and v > 0 for v in axis):
        raise CharError(f"{where}: {label} must be positive")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise CharError(f"{where}: {label} must rise from first to last")
    return axis


def grids(path: Path, corners: tuple[Corner, ...]) -> dict[str, Grid]:
    data = _toml(path)
    found = {}
    for corner in corners:
        entry = data.get(corner.name)
        where = f"{path} [{corner.name}]"
        if not isinstance(entry, dict):
            raise CharError(f"{path}: no grid for corner {corner.name}")
        unknown = set(entry) - {"slews_ns", "loads_pf", "settle_ns", "hold_ns"}
        if unknown:
            raise CharError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        slews = _axis(entry.get("slews_ns"), "slews_ns", where)
        loads = _axis(entry.get("loads_pf"), "loads_pf", where)
        times = []
        for key in ("settle_ns", "hold_ns"):
            value = entry.get(key)
            if not isinstance(value, (int, float)) or not value > 0:
                raise CharError(f"{where}: {key} must be a positive number of ns")
            times.append(float(value))
        found[corner.name] = Grid(slews, loads, *times)
    return found


def load(root: Path = Path("."), config: Path = SIGNOFF_CONFIG, grid_file: Path = GRIDS,
         only: list[str] | None = None) -> Setup:
    """The corners, options and grids; with only, just those corners, and grids for them alone."""
    corners, options = corners_and_options(root / config, root)
    setup = Setup(corners, options, {})
    if only:
        corners = tuple(setup.corner(name) for name in only)
    return Setup(corners, options, grids(root / grid_file, corners))
