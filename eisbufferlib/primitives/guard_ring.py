"""Substrate and well tap rings."""

from .. import tech
from ..errors import DesignRuleError
from ..layout import Canvas, Ports, cut_positions

RING_WIDTH = 340
MIN_INNER = 1000


def draw_ring(canvas, kind, inner, width=RING_WIDTH):
    """A tap ring around `inner` (nm box). kind 'p' is a p-tap ring on the substrate, 'n' an
    n-tap ring, and then the n-well is filled under and inside it."""
    left, bottom, right, top = inner
    outer = (left - width, bottom - width, right + width, top + width)
    bars = {
        "bottom": (outer[0], outer[1], outer[2], bottom),
        "top": (outer[0], top, outer[2], outer[3]),
        "left": (outer[0], bottom, left, top),
        "right": (right, bottom, outer[2], top),
    }
    for box in bars.values():
        canvas.box(tech.TAP, *box)
        canvas.box(tech.LI1, *box)

    # licons, kept clear of the corners so the two directions never crowd each other
    enclose = round(tech.LICON_7_TAP_ENCLOSE_ONE_WAY * 1000)
    for name in ("bottom", "top"):
        box = bars[name]
        y = (box[1] + box[3]) // 2
        for x in cut_positions(box[0], box[2], 170, 170, enclose):
            canvas.box(tech.LICON1, x - 85, y - 85, x + 85, y + 85)
    for name in ("left", "right"):
        box = bars[name]
        x = (box[0] + box[2]) // 2
        for y in cut_positions(box[1], box[3], 170, 170, enclose):
            canvas.box(tech.LICON1, x - 85, y - 85, x + 85, y + 85)

    grow = round(tech.NSD_PSD_5A_ENCLOSE * 1000)
    implant = tech.NSDM if kind == "n" else tech.PSDM
    for box in _ring_boxes(outer, inner, grow):
        canvas.box(implant, *box)
    if kind == "n":
        grow = round(tech.DIFFTAP_10_NWELL_ENCLOSE_NTAP * 1000)
        canvas.box(tech.NWELL, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer, bars


def _ring_boxes(outer, inner, grow):
    left, bottom, right, top = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
    in_left, in_bottom, in_right, in_top = inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow
    return [
        (left, bottom, right, in_bottom),
        (left, in_top, right, top),
        (left, in_bottom, in_left, in_top),
        (in_right, in_bottom, right, in_top),
    ]


def tie_strip(canvas, bar, net, along="x", label=True):
    """met1 over part of a ring bar, with mcons, as the ring's pin."""
    left, bottom, right, top = bar
    ports = Ports()
    if along == "x":
        y = (bottom + top) // 2
        xs = cut_positions(left, right, 170, 190, 400)
        for x in xs:
            canvas.box(tech.MCON, x - 85, y - 85, x + 85, y + 85)
        box = (xs[0] - 145, y - 115, xs[-1] + 145, y + 115)
    else:
        x = (left + right) // 2
        ys = cut_positions(bottom, top, 170, 190, 400)
        for y in ys:
            canvas.box(tech.MCON, x - 85, y - 85, x + 85, y + 85)
        box = (x - 115, ys[0] - 145, x + 115, ys[-1] + 145)
    if label:
        canvas.pin(tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, net, box)
    else:
        canvas.box(tech.MET1, *box)
    ports.add(net, tech.MET1, box)
    return ports


def _check_ring(width, height, kit):
    tech.check_kit(kit)
    tech.check_min("guard_ring.inner", width, MIN_INNER / 1000, "inner width")
    tech.check_min("guard_ring.inner", height, MIN_INNER / 1000, "inner height")


def ptap_ring(layout, name, width, height, kit=tech.KIT, net="vss"):
    """A p-tap ring on the substrate with an inner opening of width x height um."""
    _check_ring(width, height, kit)
    canvas = Canvas(layout, name)
    _, bars = draw_ring(canvas, "p", (0, 0, tech.nm(width), tech.nm(height)))
    return canvas.cell, tie_strip(canvas, bars["bottom"], net)


def ntap_ring(layout, name, width, height, kit=tech.KIT, net="vdd"):
    """An n-tap ring in an n-well, with an inner opening of width x height um."""
    _check_ring(width, height, kit)
    canvas = Canvas(layout, name)
    _, bars = draw_ring(canvas, "n", (0, 0, tech.nm(width), tech.nm(height)))
    return canvas.cell, tie_strip(canvas, bars["bottom"], net)


def nested_rings(layout, name, width, height, kit=tech.KIT, gap=450):
    """An n-tap ring in its n-well (vdd) inside a p-tap ring (vss), the pair that keeps a
    p-type device apart from its neighbours."""
    _check_ring(width, height, kit)
    canvas = Canvas(layout, name)
    outer, bars = draw_ring(canvas, "n", (0, 0, tech.nm(width), tech.nm(height)))
    ports = tie_strip(canvas, bars["bottom"], "vdd")
    _, substrate = draw_ring(canvas, "p", (outer[0] - gap, outer[1] - gap, outer[2] + gap, outer[3] + gap))
    ports.items += tie_strip(canvas, substrate["bottom"], "vss").items
    return canvas.cell, ports
