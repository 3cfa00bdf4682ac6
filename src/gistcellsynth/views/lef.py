"""LEF abstract of a row cell, and the site LEF."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..draw import Drawing, Rect
from ..rules import Rules

CLASSES = {"gcs_tap_1": "CORE WELLTAP", "gcs_fill_1": "CORE SPACER", "gcs_fill_2": "CORE SPACER"}
SIGNAL_LAYERS = ("li1", "met1")


def _rect(shape: Rect) -> str:
    return f"        RECT {shape.x0:.3f} {shape.y0:.3f} {shape.x1:.3f} {shape.y1:.3f} ;"


def _inside(inner: Rect, outer: Rect) -> bool:
    return (outer.x0 <= inner.x0 + 1e-9 and outer.y0 <= inner.y0 + 1e-9
            and inner.x1 <= outer.x1 + 1e-9 and inner.y1 <= outer.y1 + 1e-9)


def pin_order(drawing: Drawing) -> list[str]:
    """The pins in the order of the .subckt line; by name for a cell drawn from the table."""
    if drawing.ports is None:
        return sorted(drawing.pins)
    missing = sorted(set(drawing.pins) - set(drawing.ports))
    if missing:
        raise ValueError(f"{drawing.name}: pins {', '.join(missing)} are no ports of the subcircuit")
    return [port for port in drawing.ports if port in drawing.pins]


def text(drawing: Drawing, header: str = "") -> str:
    r = drawing.rules
    lines = []
    if header:
        lines += [f"# {line}" for line in header.splitlines()]
    lines += [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {drawing.name}",
        f"  CLASS {CLASSES.get(drawing.name, 'CORE')} ;",
        f"  FOREIGN {drawing.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {drawing.width:.3f} BY {drawing.height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {r.template['site']} ;",
    ]
    pin_shapes: list[Rect] = []
    for net in pin_order(drawing):
        pin = drawing.pins[net]
        lines += [f"  PIN {net}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if net in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        if net in drawing.antenna_gate:
            lines.append(f"    ANTENNAGATEAREA {drawing.antenna_gate[net]:.6f} ;")
        if net in drawing.antenna_diff:
            lines.append(f"    ANTENNADIFFAREA {drawing.antenna_diff[net]:.6f} ;")
        shapes = list(pin.rects)
        lines.append("    PORT")
        for layer in dict.fromkeys(s.layer for s in shapes):
            lines.append(f"      LAYER {layer} ;")
            lines += [_rect(s) for s in shapes if s.layer == layer]
        lines += ["    END", f"  END {net}"]
        pin_shapes += [s for s in shapes if s.layer in SIGNAL_LAYERS]

    obstructions = {}
    for layer in SIGNAL_LAYERS:
        rest = [s for s in drawing.rects if s.layer == layer
                and not any(_inside(s, p) for p in pin_shapes if p.layer == layer)]
        if rest:
            obstructions[layer] = rest
    if obstructions:
        lines.append("  OBS")
        for layer, shapes in obstructions.items():
            lines.append(f"      LAYER {layer} ;")
            lines += [_rect(s) for s in sorted(shapes, key=lambda s: (s.y0, s.x0, s.x1, s.y1))]
        lines.append("  END")
    lines += [f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text(rules: Rules, header: str = "") -> str:
    lines = [f"# {line}" for line in header.splitlines()] if header else []
    pitch_x = rules.site_width
    lines += [
        f"# li1 tracks run vertically at x = {rules.li1_track_offset:.2f} + {pitch_x:.2f} k;",
        f"# met1 tracks run horizontally at y = {rules.met1_track_offset:.2f} + {rules.track_pitch:.2f} k.",
        "VERSION 5.7 ;",
        f"SITE {rules.template['site']}",
        "  SYMMETRY Y ;",
        "  CLASS CORE ;",
        f"  SIZE {rules.site_width:.2f} BY {rules.height:.2f} ;",
        f"END {rules.template['site']}",
        "",
        "END LIBRARY",
        "",
    ]
    return "\n".join(lines)


def write(drawing: Drawing, path: str | Path, header: str = "") -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(drawing, header))
    return path


# reading our own LEF back

@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict[str, dict[str, list[tuple[float, float, float, float]]]] = field(default_factory=dict)
    directions: dict[str, str] = field(default_factory=dict)
    order: list[str] = field(default_factory=list)
    obstructions: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)


class LefError(ValueError):
    """A LEF file this reader cannot take, with the line."""


def read(text: str, where: str = "<lef>") -> Macro:
    """The one macro of a LEF that the writer above made."""
    macro = None
    pin = None
    layer = None
    in_obs = False
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        head = words[0]
        try:
            if head == "MACRO":
                macro = Macro(words[1], 0.0, 0.0)
            elif head == "SIZE":
                macro.width, macro.height = float(words[1]), float(words[3])
            elif head == "PIN":
                pin, in_obs, layer = words[1], False, None
                macro.pins[pin] = {}
                macro.order.append(pin)
            elif head == "DIRECTION" and pin:
                macro.directions[pin] = words[1]
            elif head == "OBS":
                pin, in_obs, layer = None, True, None
            elif head == "LAYER":
                layer = words[1]
            elif head == "RECT":
                box = tuple(float(value) for value in words[1:5])
                if len(box) != 4 or layer is None:
                    raise ValueError
                target = macro.obstructions if in_obs else macro.pins[pin]
                target.setdefault(layer, []).append(box)
            elif head == "END" and len(words) == 2 and words[1] == pin:
                pin = None
        except (AttributeError, IndexError, KeyError, ValueError):
            raise LefError(f"{where}:{number}: cannot read {raw.strip()!r}") from None
    if macro is None or not macro.width:
        raise LefError(f"{where}: no MACRO with a SIZE")
    return macro


def access_points(macro: Macro, pin: str, rules: Rules) -> list[tuple[float, float]]:
    """Where a block router can land an mcon on a pin.

    A point lies on a li1 track or halfway between two, and on a met1 track or, as OpenROAD's
    pin access takes them too, at the middle of a pin rectangle or where the mcon meets its
    top or bottom. The mcon must lie inside one li1 rectangle of the pin, its met1 landing must
    keep met1 spacing from all met1 that is not the pin's own, and a met1 wire must be able to
    leave the landing sideways by half a site to one side, clear of that met1 too.
    """
    if pin not in macro.pins:
        raise LefError(f"{macro.name} has no pin {pin}")
    half = rules.mcon_size / 2
    land_x = half + rules.met1_enclose_mcon_end
    land_y = half + rules.met1_enclose_mcon
    wire = rules.met1_width / 2
    step = rules.site_width / 2
    boxes = macro.pins[pin].get("li1", [])
    others = list(macro.obstructions.get("met1", []))
    for name, layers in macro.pins.items():
        if name != pin:
            others += layers.get("met1", [])

    def free(x0, y0, x1, y1):
        space = rules.met1_space - 1e-9
        return all(x0 - b1 >= space or b0 - x1 >= space or y0 - c1 >= space or c0 - y1 >= space
                   for b0, c0, b1, c1 in others)

    rows = set(rules.met1_tracks)
    for _, y0, _, y1 in boxes:
        rows |= {round((y0 + y1) / 2, 6), round(y0 + half, 6), round(y1 - half, 6)}
    columns = [round(rules.li1_track_offset + (k - 1) * step, 6) for k in range(round(macro.width / step) + 1)]
    points = []
    for y in sorted(rows):
        for x in columns:
            inside = any(x0 <= x - half + 1e-9 and x + half <= x1 + 1e-9 and y0 <= y - half + 1e-9
                         and y + half <= y1 + 1e-9 for x0, y0, x1, y1 in boxes)
            if not inside or not free(x - land_x, y - land_y, x + land_x, y + land_y):
                continue
            if free(x - step - wire, y - wire, x, y + wire) or free(x, y - wire, x + step + wire, y + wire):
                points.append((x, y))
    return points
