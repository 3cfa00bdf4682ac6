"""Test structures that prove a template decision in the kit's DRC and LVS."""

from __future__ import annotations

from .draw import Drawing, graded_offsets
from .rules import Rules
from .synth import SynthError

STRUCTURES = ("gcs_gates2_test",)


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


def gates2(rules: Rules) -> Drawing:
    """Two inverters whose gates sit one contacted pitch apart, both contacted in one channel row.

    The outer contacts hold Y1 and Y2 and the shared middle contacts hold the supplies.
    """
    r = rules
    width, gates, contacts = fit_gates(r, 2, r.gate_l_min)
    drawing = Drawing("gcs_gates2_test", r, width)
    drawing.frame()
    x0, x1 = r.diff_edge_margin, drawing.width - r.diff_edge_margin

    n_span = (r.n_strip[1] - r.nfet_w_min, r.n_strip[1])
    p_span = (r.p_strip[0], r.p_strip[0] + r.wp_max)
    drawing.diffusion(x0, x1, *n_span)
    drawing.diffusion(x0, x1, *p_span)
    for x in gates:
        drawing.gate(x, n_span[0] - r.poly_endcap, p_span[1] + r.poly_endcap, r.gate_l_min)

    outputs = {}
    for span, rail in ((n_span, 0.0), (p_span, r.height)):
        for x, net in zip(contacts, ("Y1", None, "Y2")):
            shape = drawing.diff_contacts(x, *span)
            if net is None:
                drawing.stretch(shape, rail)
            else:
                outputs.setdefault(net, []).append(shape)
    for net, shapes in outputs.items():
        bar = drawing.rect("li1", shapes[0].x0, min(s.y0 for s in shapes), shapes[0].x1, max(s.y1 for s in shapes))
        drawing.pin(net, "li1", bar, direction="OUTPUT")

    drawing.npc_band()
    for x, offset, net in zip(gates, graded_offsets(2, r), ("A1", "A2")):
        pad = drawing.poly_contact(x, offset)
        drawing.pin(net, "li1", pad)
    return drawing


def build(name: str, rules: Rules) -> Drawing:
    if name == "gcs_gates2_test":
        return gates2(rules)
    raise ValueError(f"no test structure {name}")
