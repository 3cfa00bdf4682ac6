"""LEF abstract of a row cell, and the site LEF."""

from __future__ import annotations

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
    for net in sorted(drawing.pins):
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
