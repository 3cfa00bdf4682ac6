"""Shapes on the kit's layers, every number taken from the rule table."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from .rules import Rules


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0


@dataclass
class Pin:
    net: str
    layer: str
    rects: list[Rect] = field(default_factory=list)
    direction: str = "INPUT"
    use: str = "SIGNAL"


class Drawing:
    """One cell under construction: plain rectangles, labels and pins."""

    def __init__(self, name: str, rules: Rules, width: float):
        self.name = name
        self.rules = rules
        self.width = rules.snap(width)
        self.height = rules.height
        self.rects: list[Rect] = []
        self.labels: list[tuple[str, str, float, float]] = []
        self.pins: dict[str, Pin] = {}
        # the .subckt port order, which the LEF pins follow; None for cells drawn from the table
        self.ports: list[str] | None = None
        self.antenna_gate: dict[str, float] = {}
        self.antenna_diff: dict[str, float] = {}

    # primitives

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
        self.rules.layer(layer)
        snap = self.rules.snap
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        shape = Rect(layer, x0, y0, x1, y1)
        self.rects.append(shape)
        return shape

    def centred(self, layer: str, x: float, y: float, width: float, height: float) -> Rect:
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.rules.layer(layer)
        self.labels.append((layer, text, self.rules.snap(x), self.rules.snap(y)))

    def pin(self, net: str, layer: str, shape: Rect, direction: str = "INPUT", use: str = "SIGNAL") -> None:
        entry = self.pins.setdefault(net, Pin(net, layer, direction=direction, use=use))
        entry.rects.append(shape)
        self.rect(f"{layer}.pin", shape.x0, shape.y0, shape.x1, shape.y1)
        if len(entry.rects) == 1:
            self.label(f"{layer}.label", net, (shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2)

    # template layers

    def frame(self, *, tap: bool = False) -> None:
        """Boundary, marker, rails, well and implant edges shared by every cell."""
        r = self.rules
        w, h = self.width, self.height
        self.rect("prBoundary", 0, 0, w, h)
        self.rect("areaid.standardc", 0, 0, w, h)

        # rails
        for y, net in ((0.0, "VGND"), (h, "VPWR")):
            self.rect("li1", 0, y - r.li1_rail_width / 2, w, y + r.li1_rail_width / 2)
            rail = self.rect("met1", 0, y - r.rail_width / 2, w, y + r.rail_width / 2)
            for x in r.li1_tracks(w):
                self.centred("mcon", x, y, r.mcon_size, r.mcon_size)
            use = "GROUND" if net == "VGND" else "POWER"
            self.pin(net, "met1", rail, direction="INOUT", use=use)

        # well, implants and lvtn
        self.rect("nwell", -r.nwell_side_extension, r.nwell_y, w + r.nwell_side_extension,
                  h + r.nwell_top_extension)
        # implants run half of nsdm.1 past the rails, where the mirrored rows share them
        band = r.implant_space / 2
        if not tap:
            self.rect("nsdm", 0, -band, w, r.implant_y)
            self.rect("psdm", 0, r.implant_y, w, h + band)
        self.rect("lvtn", 0, 0, w, r.lvtn_y)

        # body pins; the tap cell ties the well and substrate itself and has none
        if not tap:
            x = r.li1_tracks(w)[0]
            half = r.li_width / 2
            for net, layer, y, use in (("VNB", "pwell", 0.0, "GROUND"), ("VPB", "nwell", h, "POWER")):
                mark = Rect(layer, *(r.snap(v) for v in (x - half, y - half, x + half, y + half)))
                self.pin(net, layer, mark, direction="INOUT", use=use)

    # devices and contacts

    def gate(self, x: float, y0: float, y1: float, length: float) -> Rect:
        return self.rect("poly", x - length / 2, y0, x + length / 2, y1)

    def diffusion(self, x0: float, x1: float, y0: float, y1: float) -> Rect:
        return self.rect("diff", x0, y0, x1, y1)

    def contact_ys(self, y0: float, y1: float, enclosure: float) -> list[float]:
        """Centres of a column of licons in a span, spread evenly."""
        r = self.rules
        room = (y1 - y0) - 2 * enclosure
        if room < r.licon_size - 1e-9:
            raise ValueError(f"{self.name}: no room for a contact between {y0} and {y1}")
        pitch = r.licon_size + r.licon_space
        count = 1 + math.floor((room - r.licon_size) / pitch + 1e-9)
        first = (y0 + y1) / 2 - (count - 1) * pitch / 2
        return [r.snap(first + k * pitch) for k in range(count)]

    def diff_contacts(self, x: float, y0: float, y1: float) -> Rect:
        """A column of licons over diffusion with li1 over them; returns the li1."""
        r = self.rules
        ys = self.contact_ys(y0, y1, r.diff_enclose_licon_end)
        for y in ys:
            self.centred("licon1", x, y, r.licon_size, r.licon_size)
        half = r.licon_size / 2
        top = ys[-1] + half + r.li_enclose_licon_end
        bottom = ys[0] - half - r.li_enclose_licon_end
        return self.rect("li1", x - r.li_width / 2, bottom, x + r.li_width / 2, top)

    def tap_contact(self, x: float, y0: float, y1: float) -> Rect:
        """One licon in a tap, enclosed along x by licon.7; returns its li1."""
        r = self.rules
        y = r.snap((y0 + y1) / 2)
        self.centred("licon1", x, y, r.licon_size, r.licon_size)
        half = r.licon_size / 2
        return self.rect("li1", x - half, y - half - r.li_enclose_licon_end, x + half, y + half + r.li_enclose_licon_end)

    def poly_contact(self, x: float, offset: float = 0.0) -> Rect:
        """A gate contact in the channel, its pad shifted by offset; returns the li1 pad."""
        r = self.rules
        y0, y1 = r.pcon_y
        cx = x + offset
        self.rect("licon1", cx - r.licon_size / 2, y0, cx + r.licon_size / 2, y1)
        self.rect("poly", cx - r.licon_size / 2 - r.poly_enclose_licon, r.pad_poly_y[0],
                  cx + r.licon_size / 2 + r.poly_enclose_licon, r.pad_poly_y[1])
        return self.rect("li1", cx - r.li_width / 2, y0 - r.li_enclose_licon_end,
                         cx + r.li_width / 2, y1 + r.li_enclose_licon_end)

    def npc_band(self) -> Rect:
        r = self.rules
        y0, y1 = r.pcon_y
        return self.rect("npc", 0, y0 - r.npc_enclose_pcon, self.width, y1 + r.npc_enclose_pcon)

    def mcon(self, x: float, y: float) -> Rect:
        """An mcon with its met1 pad, the longer enclosure along the horizontal met1 track."""
        r = self.rules
        self.centred("mcon", x, y, r.mcon_size, r.mcon_size)
        return self.centred("met1", x, y, r.mcon_size + 2 * r.met1_enclose_mcon_end,
                            r.mcon_size + 2 * r.met1_enclose_mcon)

    def stretch(self, shape: Rect, y: float) -> Rect:
        """Replace a li1 rectangle by one reaching y, as a strap to a rail."""
        self.rects.remove(shape)
        return self.rect("li1", shape.x0, min(shape.y0, y), shape.x1, max(shape.y1, y))

    # output

    def to_gds_cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for shape in self.rects:
            layer, datatype = self.rules.layer(shape.layer)
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                     layer=layer, datatype=datatype))
        for layer_name, text, x, y in self.labels:
            layer, texttype = self.rules.layer(layer_name)
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
        return cell

    def bbox(self, layer: str) -> tuple[float, float, float, float] | None:
        shapes = [s for s in self.rects if s.layer == layer]
        if not shapes:
            return None
        return (min(s.x0 for s in shapes), min(s.y0 for s in shapes),
                max(s.x1 for s in shapes), max(s.y1 for s in shapes))


def graded_offsets(count: int, rules: Rules) -> list[float]:
    """Pad offsets for a run of neighbouring contacted gates, spread about the run's middle."""
    if count < 1:
        raise ValueError("a run holds at least one gate")
    if count > rules.max_graded_run:
        raise ValueError(f"a run of {count} contacted gates is longer than {rules.max_graded_run}; "
                         "break it with an uncontacted gate or a wider pitch")
    return [rules.snap(rules.pad_grade * (k - (count - 1) / 2)) for k in range(count)]
