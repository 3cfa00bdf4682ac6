"""Netlist to row-cell layout: the one-column path and the physical cells."""

from __future__ import annotations

from .draw import Drawing
from .netlist import SUPPLIES, Cell, Device
from .rules import Rules


class SynthError(ValueError):
    """A cell the synthesiser cannot lay out, with the reason."""


PHYSICAL = {"gcs_tap_1": 2, "gcs_fill_1": 1, "gcs_fill_2": 2}


def physical(name: str, rules: Rules) -> Drawing:
    if name not in PHYSICAL:
        raise SynthError(f"{name} is not a physical cell ({', '.join(sorted(PHYSICAL))})")
    width = rules.tap_cell_width if name == "gcs_tap_1" else PHYSICAL[name] * rules.site_width
    drawing = Drawing(name, rules, width)
    if name == "gcs_tap_1":
        _tap(drawing)
    else:
        drawing.frame()
    return drawing


def _tap(drawing: Drawing) -> None:
    """A ptap under VGND and an ntap under VPWR, each strapped to its rail."""
    r = drawing.rules
    w, h = drawing.width, r.height
    drawing.frame(tap=True)

    # Implants: the neighbours' nsdm and psdm run on along each rail in a band that
    # straddles the row edge, and each tap implant keeps nsdm.1 from the neighbours'
    # same implant, so no two implants of one kind meet corner to corner.
    band = r.implant_space / 2
    drawing.rect("nsdm", 0, -band, w, band)
    drawing.rect("psdm", 0, h - band, w, h + band)
    psdm = drawing.rect("psdm", 0, band, w, r.implant_y - r.implant_space)
    nsdm = drawing.rect("nsdm", 0, r.implant_y + r.implant_space, w, h - band)

    x0, x1 = r.diff_edge_margin, w - r.diff_edge_margin
    ptap = (psdm.y0 + r.implant_enclose_diff, psdm.y1 - r.implant_enclose_diff)
    ntap = (nsdm.y0 + r.implant_enclose_diff, nsdm.y1 - r.implant_enclose_diff)
    for (y0, y1), rail in ((ptap, 0.0), (ntap, h)):
        drawing.rect("tap", x0, y0, x1, y1)
        strap = drawing.tap_contact(w / 2, y0, y1)
        drawing.stretch(strap, rail)


def fit_gates(rules: Rules, count: int, length: float) -> tuple[float, list[float], list[float]]:
    """The narrowest cell holding count gates on neighbouring li1 tracks, contacted at both
    ends and between them; returns the width, the gate centres and the contact centres."""
    if count < 1:
        raise SynthError("a column needs at least one gate")
    r = rules
    end = r.snap(r.diff_edge_margin + r.diff_enclose_licon + r.licon_size / 2)
    reach = length / 2 + r.licon_gate_space + r.licon_size / 2
    sites = 1
    while True:
        width = sites * r.site_width
        tracks = r.li1_tracks(width)
        for first in range(len(tracks) - count + 1):
            gates = tracks[first:first + count]
            if gates[0] - reach >= end - 1e-9 and gates[-1] + reach <= width - end + 1e-9:
                middles = [r.snap((a + b) / 2) for a, b in zip(gates, gates[1:])]
                return width, gates, [end, *middles, r.snap(width - end)]
        sites += 1


def _column_pair(cell: Cell) -> tuple[Device, Device]:
    if len(cell.devices) != 2:
        raise SynthError(f"{cell.name}: the one-column path takes one P and one N device, "
                         f"found {len(cell.devices)} devices")
    n = [d for d in cell.devices if d.kind == "n"]
    p = [d for d in cell.devices if d.kind == "p"]
    if len(n) != 1 or len(p) != 1:
        raise SynthError(f"{cell.name}: the one-column path takes one P and one N device")
    if n[0].gate != p[0].gate:
        raise SynthError(f"{cell.name}: {n[0].name} and {p[0].name} have different gates")
    for device in (n[0], p[0]):
        if device.m != 1 or device.nf != 1:
            raise SynthError(f"{cell.name}: {device.name} has m or nf above 1, which needs folding")
    return n[0], p[0]


def one_column(cell: Cell, rules: Rules) -> Drawing:
    """One P/N column under one gate, contacts at both ends, routed on li1."""
    n, p = _column_pair(cell)
    r = rules
    for device, limit in ((n, r.wn_max), (p, r.wp_max)):
        if device.w > limit + 1e-9:
            raise SynthError(f"{cell.name}: {device.name} W={device.w:g} is wider than its strip "
                             f"({limit:g}) and needs folding")
    if abs(n.l - p.l) > 1e-9:
        raise SynthError(f"{cell.name}: one column needs one gate length, got {n.l:g} and {p.l:g}")

    # width: contact, the gate on a track, contact
    width, (gate_x,), (left_x, right_x) = fit_gates(r, 1, n.l)
    drawing = Drawing(cell.name, r, width)
    drawing.frame()
    tracks = r.li1_tracks(drawing.width)

    # strips, aligned to the channel
    n_top = r.n_strip[1]
    p_bottom = r.p_strip[0]
    n_span = (n_top - n.w, n_top)
    p_span = (p_bottom, p_bottom + p.w)
    x0, x1 = r.diff_edge_margin, drawing.width - r.diff_edge_margin
    drawing.diffusion(x0, x1, *n_span)
    drawing.diffusion(x0, x1, *p_span)
    drawing.gate(gate_x, n_span[0] - r.poly_endcap, p_span[1] + r.poly_endcap, n.l)

    # source and drain: supplies to the left where the device allows it
    terminals = {}
    for device, span, rail_net in ((n, n_span, "VGND"), (p, p_span, "VPWR")):
        left, right = device.source, device.drain
        if right == rail_net and left != rail_net:
            left, right = right, left
        terminals[device.kind] = (left, right, span)

    li_by_net: dict[str, list] = {}
    # li1 per net, for the routes below
    for kind, (left, right, span) in terminals.items():
        for x, net in ((left_x, left), (right_x, right)):
            shape = drawing.diff_contacts(x, *span)
            li_by_net.setdefault(net, []).append((x, shape))
            length = (gate_x - x0 if x == left_x else x1 - gate_x) - n.l / 2
            if net not in SUPPLIES:
                drawing.antenna_diff[net] = drawing.antenna_diff.get(net, 0.0) + length * (span[1] - span[0])

    # gate contact and pad
    drawing.npc_band()
    pad = drawing.poly_contact(gate_x)
    gate_net = n.gate
    drawing.antenna_gate[gate_net] = n.w * n.l + p.w * p.l

    # supplies strap to their rails
    for net, pieces in li_by_net.items():
        if net in SUPPLIES:
            rail_y = 0.0 if net == "VGND" else r.height
            for _, shape in pieces:
                drawing.stretch(shape, rail_y)

    # signal nets: join N and P contacts of one net with one li1 bar
    ports = set(cell.signal_ports)
    for net, pieces in li_by_net.items():
        if net in SUPPLIES:
            continue
        if net == gate_net:
            raise SynthError(f"{cell.name}: net {net} is both a gate and a diffusion node, "
                             "which the one-column path cannot route")
        xs = {x for x, _ in pieces}
        if len(xs) != 1:
            raise SynthError(f"{cell.name}: net {net} sits on both sides of the gate, "
                             "which the one-column path cannot route")
        x = xs.pop()
        y0 = min(s.y0 for _, s in pieces)
        y1 = max(s.y1 for _, s in pieces)
        bar_x0 = min(s.x0 for _, s in pieces)
        bar_x1 = max(s.x1 for _, s in pieces)
        if net in ports:
            track = min(tracks, key=lambda t: abs(t - x))
            bar_x0 = min(bar_x0, track - r.li_width / 2)
            bar_x1 = max(bar_x1, track + r.li_width / 2)
            _check_track_crossing(cell.name, net, r, (bar_x0, bar_x1), (y0, y1), track)
        bar = drawing.rect("li1", bar_x0, y0, bar_x1, y1)
        if net in ports:
            drawing.pin(net, "li1", bar, direction="OUTPUT")

    if gate_net in ports:
        _check_track_crossing(cell.name, gate_net, r, (pad.x0, pad.x1), (pad.y0, pad.y1), gate_x)
        area = pad.width * pad.height
        if area < r.li_area + 1e-9:
            extra = r.snap((r.li_area - area) / pad.width + r.grid)
            pad = drawing.rect("li1", pad.x0, pad.y0, pad.x1, pad.y1 + extra)
        drawing.pin(gate_net, "li1", pad, direction="INPUT")
    else:
        raise SynthError(f"{cell.name}: gate net {gate_net} is internal; the one-column path has no route for it")

    for port in cell.signal_ports:
        if port not in drawing.pins:
            raise SynthError(f"{cell.name}: port {port} was not routed to a pin")
    return drawing


def _check_track_crossing(name, net, r: Rules, xs, ys, track) -> None:
    """A pin must hold an mcon on its li1 track at some free met1 track."""
    half = r.mcon_size / 2
    if not (xs[0] <= track - half + 1e-9 and track + half <= xs[1] + 1e-9):
        raise SynthError(f"{name}: pin {net} does not cover li1 track x={track}")
    for y in r.free_met1_tracks:
        if ys[0] <= y - half + 1e-9 and y + half <= ys[1] + 1e-9:
            return
    raise SynthError(f"{name}: pin {net} covers no met1 track where an mcon fits")


def build(cell: Cell, rules: Rules) -> Drawing:
    return one_column(cell, rules)
