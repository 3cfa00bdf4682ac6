"""The gcs7t design-rule table, loaded once into a frozen object."""

from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

# the package's copy of rules/gcs7t.toml (a link in the source tree, a file in the wheel)
TABLE_RESOURCE = "gcs7t.toml"

# tolerance for comparing table values on the 5 nm grid
EPS = 1e-9


class RuleError(ValueError):
    """A rule table that is missing, unreadable or breaks the template."""


@dataclass(frozen=True)
class KitValue:
    value: float
    rule: str
    deck: str


@dataclass(frozen=True)
class Rules:
    path: Path
    layers: Mapping[str, tuple[int, int]]
    devices: Mapping[str, str]
    kit: Mapping[str, KitValue]
    template: Mapping[str, object]

    def __getattr__(self, name: str):
        if name.startswith("_"):
            raise AttributeError(name)
        template = self.__dict__.get("template", {})
        kit = self.__dict__.get("kit", {})
        if name in template:
            return template[name]
        if name in kit:
            return kit[name].value
        raise AttributeError(f"rule table has no key {name!r}")

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"rule table has no layer {name!r}") from None

    def snap(self, value: float) -> float:
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value: float) -> bool:
        return abs(value / self.grid - round(value / self.grid)) < 1e-6

    # derived

    @property
    def n_strip(self) -> tuple[float, float]:
        return (self.strip_margin, self.strip_margin + self.wn_max)

    @property
    def p_strip(self) -> tuple[float, float]:
        top = self.height - self.strip_margin
        return (top - self.wp_max, top)

    @property
    def met1_tracks(self) -> list[float]:
        count = round(self.height / self.track_pitch)
        return [round(self.met1_track_offset + k * self.track_pitch, 6) for k in range(count)]

    @property
    def free_met1_tracks(self) -> list[float]:
        half = self.rail_width / 2
        return [y for y in self.met1_tracks if half + EPS < y < self.height - half - EPS]

    def li1_tracks(self, width: float) -> list[float]:
        count = round(width / self.site_width)
        return [round(self.li1_track_offset + k * self.site_width, 6) for k in range(count)]

    @property
    def pcon_y(self) -> tuple[float, float]:
        bottom = self.n_strip[1] + self.pcon_diff_space
        return (bottom, bottom + self.licon_size)

    @property
    def pad_poly_y(self) -> tuple[float, float]:
        """Poly of a gate-contact pad (and of straps in the channel): the contact row with licon.8a."""
        y0, y1 = self.pcon_y
        return (self.snap(y0 - self.poly_enclose_licon_end), self.snap(y1 + self.poly_enclose_licon_end))

    @property
    def break_width(self) -> float:
        """Gate-centre distance across a diffusion break with both ends contacted."""
        return self.break_width_for(self.gate_l_min, self.gate_l_min)

    def break_width_for(self, left: float, right: float) -> float:
        """The break width between gates of these lengths."""
        end = self.licon_gate_space + self.licon_size + self.diff_enclose_licon
        end = max(end, self.diff_past_gate)
        return round((left + right) / 2 + 2 * end + self.difftap_space, 6)

    def contact_reach(self, length: float) -> int:
        """Half sites from the centre of a gate this long to a diffusion contact beside it.

        The contact keeps licon.11 from the gate, and an end contact leaves poly.7 of diffusion past it.
        """
        half = self.site_width / 2
        end = self.snap(self.licon_size / 2 + self.diff_enclose_licon)
        need = max(length / 2 + self.licon_gate_space + self.licon_size / 2, length / 2 + self.diff_past_gate - end)
        return max(1, math.ceil(need / half - EPS))

    def pad_clearance(self, shift: float, length: float) -> float:
        """Centre distance a poly pad shifted this far towards a foreign gate this long must keep (poly.2)."""
        pad = self.licon_size + 2 * self.poly_enclose_licon
        return pad / 2 + abs(shift) + self.poly_space + length / 2


_LAYER_NAMES = (
    "diff", "tap", "poly", "licon1", "npc", "li1", "li1.pin", "li1.label", "mcon", "met1",
    "met1.pin", "met1.label", "nwell", "nwell.pin", "nwell.label", "pwell.pin", "pwell.label",
    "nsdm", "psdm", "lvtn", "areaid.standardc", "prBoundary",
)

_KIT_LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "areaid.standardc": (81, 4),
}

_TEMPLATE_NUMBERS = (
    "site_width", "height", "track_pitch", "met1_track_offset", "li1_track_offset", "rail_width",
    "li1_rail_width", "rail_mcon_pitch", "strip_margin", "wn_max", "wp_max", "channel",
    "diff_edge_margin", "nwell_y", "nwell_top_extension", "nwell_side_extension", "implant_y",
    "lvtn_y", "contacted_gate_pitch", "stack_gate_pitch", "pad_grade", "max_graded_run",
    "tap_cell_width", "tap_spacing", "gate_l_max",
)


def default_table() -> Path:
    return Path(str(resources.files(__package__).joinpath(TABLE_RESOURCE)))


def load(path: str | Path | None = None) -> Rules:
    """The table at path, or the one that ships with the package."""
    path = Path(path) if path is not None else default_table()
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        line = getattr(error, "lineno", None) or _decode_line(str(error))
        where = f"{path}:{line}" if line else str(path)
        raise RuleError(f"{where}: not valid TOML: {str(error).split(' (at line')[0]}") from None
    try:
        return _build(path, data)
    except RuleError as error:
        line = _line_of(text, str(error).split(":", 1)[0])
        raise RuleError(f"{path}:{line}: {error}" if line else f"{path}: {error}") from None


def _decode_line(message: str) -> int | None:
    match = re.search(r"at line (\d+)", message)
    return int(match.group(1)) if match else None


def _line_of(text: str, dotted: str) -> int | None:
    """The line that sets a dotted key such as kit.grid, or the line of its section."""
    section, _, key = dotted.partition(".")
    key = key.split(".")[0]
    current = None
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        match = re.match(r"^\[([^\]]+)\]$", stripped)
        if match:
            current = match.group(1).strip()
            if current == section and header is None:
                header = number
            continue
        if current == section and key and re.match(rf"^(\"?){re.escape(key)}\1\s*=", stripped):
            return number
    return header


def _build(path: Path, data: dict) -> Rules:
    for section in ("layers", "devices", "kit", "template"):
        if not isinstance(data.get(section), dict):
            raise RuleError(f"{section}: the table has no [{section}] section")

    layers = {}
    for name in _LAYER_NAMES:
        pair = data["layers"].get(name)
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(n, int) and 0 <= n < 256 for n in pair)):
            raise RuleError(f"layers.{name}: needs [layer, datatype], got {pair!r}")
        layers[name] = (pair[0], pair[1])
    for name, pair in _KIT_LAYERS.items():
        if layers[name] != pair:
            raise RuleError(f"layers.{name}: the kit's GDS number is {pair}, not {layers[name]}")

    kit = {}
    for key, entry in data["kit"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("value"), (int, float)):
            raise RuleError(f"kit.{key}: needs a numeric value")
        cite = entry.get("rule") or entry.get("source")
        if not isinstance(cite, str) or not cite.strip():
            raise RuleError(f"kit.{key}: a kit value must cite its rule or source")
        if "rule" in entry and entry.get("deck") not in ("klayout", "magic"):
            raise RuleError(f"kit.{key}: deck must be 'klayout' or 'magic'")
        kit[key] = KitValue(float(entry["value"]), cite, entry.get("deck", ""))

    template = dict(data["template"])
    for key in _TEMPLATE_NUMBERS:
        if not isinstance(template.get(key), (int, float)) or isinstance(template.get(key), bool):
            raise RuleError(f"template.{key}: missing or not a number")
        template[key] = float(template[key]) if key != "max_graded_run" else int(template[key])

    rules = Rules(
        path=path,
        layers=MappingProxyType(layers),
        devices=MappingProxyType(dict(data["devices"])),
        kit=MappingProxyType(kit),
        template=MappingProxyType(template),
    )
    _check(rules)
    return rules


def _need(condition: bool, key: str, message: str) -> None:
    if not condition:
        raise RuleError(f"{key}: {message}")


def _check(r: Rules) -> None:
    required = (
        "grid", "nfet_w_min", "pfet_w_min", "gate_l_min", "latchup_distance", "difftap_space",
        "nwell_enclose_pdiff", "ndiff_nwell_space", "nwell_width", "poly_space", "poly_endcap",
        "licon_size", "diff_enclose_licon", "licon_gate_space", "pcon_diff_space",
        "pcon_pdiff_space", "pcon_psdm_space", "implant_enclose_diff", "lvtn_enclose_gate",
        "lvtn_fet_space", "diff_past_gate", "li_width", "mcon_size", "poly_width", "implant_space",
        "tap_enclose_licon_end", "nwell_enclose_ntap",
    )
    for key in required:
        _need(key in r.kit, f"kit.{key}", "missing")

    _need(r.devices.get("nmos") == "nfet_01v8_lvt", "devices.nmos", "the template uses nfet_01v8_lvt")
    _need(r.devices.get("pmos") == "pfet_01v8", "devices.pmos", "the template uses pfet_01v8")
    _need(r.devices.get("prefix") == "sky130_fd_pr__", "devices.prefix", "the kit's prefix is sky130_fd_pr__")

    # fixed template
    _need(r.template.get("site") == "gcs7t", "template.site", "the site is gcs7t")
    _need(abs(r.site_width - 0.46) < EPS, "template.site_width", f"must be 0.46, got {r.site_width}")
    _need(abs(r.track_pitch - 0.34) < EPS, "template.track_pitch", f"must be 0.34, got {r.track_pitch}")
    _need(abs(r.height - 2.38) < EPS, "template.height", f"must be 2.38 (7 x 0.34), got {r.height}")
    _need(abs(r.height - 7 * r.track_pitch) < EPS, "template.height", "must be seven track pitches")
    _need(abs(r.rail_width - 0.48) < EPS, "template.rail_width", f"must be 0.48, got {r.rail_width}")
    _need(abs(r.met1_track_offset - r.track_pitch / 2) < EPS, "template.met1_track_offset",
          "met1 tracks sit half a pitch off the rails")
    _need(abs(r.li1_track_offset - r.site_width / 2) < EPS, "template.li1_track_offset",
          "li1 tracks sit in the middle of each site")
    _need(r.nfet_w_min >= 0.42 - EPS, "kit.nfet_w_min", f"below the model floor 0.42: {r.nfet_w_min}")
    _need(r.pfet_w_min >= 0.42 - EPS, "kit.pfet_w_min", f"below the template floor 0.42: {r.pfet_w_min}")
    _need(r.gate_l_min >= 0.15 - EPS, "kit.gate_l_min", f"below 0.15: {r.gate_l_min}")
    _need(r.gate_l_max >= r.gate_l_min - EPS, "template.gate_l_max", f"under kit.gate_l_min {r.gate_l_min}")
    _need(r.li1_rail_width >= r.li_width - EPS, "template.li1_rail_width", "narrower than li.1")

    for key in _TEMPLATE_NUMBERS:
        if key != "max_graded_run":
            _need(r.on_grid(r.template[key]), f"template.{key}", "off the 5 nm grid")

    # strips and channel
    _need(r.strip_margin >= r.poly_endcap + r.poly_space / 2 - EPS, "template.strip_margin",
          "poly end caps of mirrored neighbours would break poly.2")
    _need(r.wn_max >= r.nfet_w_min - EPS, "template.wn_max", "narrower than the nfet floor")
    _need(r.wp_max >= r.pfet_w_min - EPS, "template.wp_max", "narrower than the pfet floor")
    _need(r.channel >= r.pcon_diff_space + r.licon_size + r.pcon_pdiff_space - EPS,
          "template.channel", "no room for a row of gate contacts")
    _need(r.wn_max + r.channel + r.wp_max + 2 * r.strip_margin <= r.height + EPS,
          "template.wn_max + template.wp_max", "strips and channel do not fit the cell height")
    _need(r.diff_edge_margin >= r.difftap_space / 2 - EPS, "template.diff_edge_margin",
          "diffusion of abutting cells would break difftap.3")

    # one well, implant and lvtn edge for every cell
    n_top = r.n_strip[1]
    p_bottom = r.p_strip[0]
    _need(r.nwell_y >= n_top + r.ndiff_nwell_space - EPS, "template.nwell_y", "too close to the N strip")
    _need(r.nwell_y <= p_bottom - r.nwell_enclose_pdiff + EPS, "template.nwell_y",
          "does not enclose the P strip")
    _need(r.implant_y >= n_top + r.implant_enclose_diff - EPS, "template.implant_y",
          "nsdm does not enclose the N strip")
    _need(r.implant_y <= p_bottom - r.implant_enclose_diff + EPS, "template.implant_y",
          "psdm does not enclose the P strip")
    _need(r.implant_y >= r.pcon_y[1] + r.pcon_psdm_space - EPS, "template.implant_y",
          "psdm too close to the gate contacts")
    _need(r.lvtn_y >= n_top + r.lvtn_enclose_gate - EPS, "template.lvtn_y", "lvtn does not enclose the nfet gates")
    _need(r.lvtn_y <= p_bottom - r.lvtn_fet_space + EPS, "template.lvtn_y", "lvtn too close to the pfet gates")
    _need(r.nwell_top_extension + r.height - r.nwell_y >= r.nwell_width - EPS, "template.nwell_y",
          "nwell narrower than nwell.1")
    _need(r.site_width + 2 * r.nwell_side_extension >= r.nwell_width - EPS, "template.nwell_side_extension",
          "a one-site cell's nwell is narrower than nwell.1")

    # pitches
    contacted = r.poly_width + 2 * r.licon_gate_space + r.licon_size
    _need(r.contacted_gate_pitch >= contacted - EPS, "template.contacted_gate_pitch",
          f"needs at least {contacted:.3f}")
    _need(r.stack_gate_pitch >= r.poly_width + r.poly_space - EPS, "template.stack_gate_pitch",
          "poly.2 between stacked gates")
    pad = r.licon_size + 2 * r.poly_enclose_licon
    _need(r.contacted_gate_pitch - pad + r.pad_grade >= r.poly_space - EPS, "template.pad_grade",
          "graded pads still break poly.2")
    shift = r.pad_grade * (r.max_graded_run - 1) / 2
    _need(shift <= (pad - r.poly_width) / 2 + EPS, "template.max_graded_run", "the outermost pad would leave its gate")
    _need(r.contacted_gate_pitch - r.poly_width / 2 - pad / 2 - shift >= r.poly_space - EPS,
          "template.max_graded_run", "the outermost pad would come within poly.2 of the next gate line")
    # the router keeps a foreign pad out of a long gate's reach, and three positions must do
    _need(1.5 * r.site_width >= r.pad_clearance(0.0, r.gate_l_max) - EPS, "template.gate_l_max",
          "a foreign pad three positions from the longest gate would break poly.2")
    _need(r.contact_reach(r.gate_l_max) <= 2, "template.gate_l_max",
          "a diffusion contact would sit more than two positions from the longest gate")

    # taps: the tap implants sit between a rail band and nsdm.1 from the neighbours' implant
    band = r.implant_space / 2
    ptap = (r.implant_y - r.implant_space - band) - 2 * r.implant_enclose_diff
    ntap = (r.height - band - r.implant_y - r.implant_space) - 2 * r.implant_enclose_diff
    _need(min(ptap, ntap) >= r.licon_size - EPS, "template.implant_y", "no room for a tap contact")
    _need(r.tap_cell_width - 2 * r.diff_edge_margin >= r.licon_size + 2 * r.tap_enclose_licon_end - EPS,
          "template.tap_cell_width", "the tap is too narrow for licon.7")
    _need(r.implant_y + r.implant_space + r.implant_enclose_diff >= r.nwell_y + r.nwell_enclose_ntap - EPS,
          "template.nwell_y", "the nwell does not enclose the ntap")
    _need(min(ptap, ntap) * (r.tap_cell_width - 2 * r.diff_edge_margin) >= r.tap_area - EPS,
          "template.tap_cell_width", "the tap is under nsd.10b")
    _need(r.tap_spacing / 2 + r.tap_cell_width <= r.latchup_distance + EPS, "template.tap_spacing",
          f"a cell would lie beyond the latch-up distance {r.latchup_distance}")
    _need(math.isclose(r.tap_cell_width / r.site_width, round(r.tap_cell_width / r.site_width)),
          "template.tap_cell_width", "not whole sites")
    _need(math.isclose(r.tap_spacing / r.site_width, round(r.tap_spacing / r.site_width)),
          "template.tap_spacing", "not whole sites")


def kit_decks() -> dict[str, Path]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    tech = Path(root) / pdk / "libs.tech"
    return {"klayout": tech / "klayout" / "drc" / f"{pdk}_mr.drc", "magic": tech / "magic" / f"{pdk}.tech"}


def _cites(deck: str, text: str, rule: str, value: float) -> bool:
    """Does the deck hold the rule under this name with this value?"""
    if deck == "klayout":
        # output("poly.2", "poly.2 : min. poly spacing : 0.21um")
        pattern = rf'"{re.escape(rule)}\s*:[^"]*?:\s*([\d.]+)\s*um'
        return any(abs(float(v) - value) < 1e-9 for v in re.findall(pattern, text))
    # A Magic rule gives its value in nm (areas in nm2) just before the message that
    # names it; the latch-up rules give theirs in the message, in um.
    numbers = {str(round(value * 1000)), str(round(value * 1e6))}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if f"({rule})" in line:
            before = " ".join(lines[max(0, index - 2):index + 1])
            if re.search(rf"< {re.escape(f'{value:.1f}')}um \({re.escape(rule)}\)", line):
                return True
            if any(re.search(rf"(?<![\d.]){n}(?![\d.])", before) for n in numbers):
                return True
    return False


def check_citations(rules: Rules, decks: Mapping[str, Path] | None = None) -> list[str]:
    """Kit values whose rule is not in the named deck with the same value."""
    decks = decks or kit_decks()
    texts = {}
    for name, path in decks.items():
        try:
            texts[name] = Path(path).read_text(errors="replace")
        except OSError as error:
            raise RuleError(f"cannot read the {name} deck {path}: {error.strerror}") from None
    problems = []
    for key, entry in rules.kit.items():
        if not entry.deck:
            continue
        if entry.deck not in texts:
            raise RuleError(f"kit.{key}: no {entry.deck} deck to compare with")
        if not _cites(entry.deck, texts[entry.deck], entry.rule, entry.value):
            problems.append(f"kit.{key}: {entry.deck} has no rule {entry.rule} of {entry.value:g}")
    return problems
