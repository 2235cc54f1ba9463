"""Contacted substrate and well taps."""

from .. import tech
from ..errors import DesignRuleError
from ..layout import Canvas, Ports, cut_positions

MIN_SIDE = 0.41  # licon with licon.7 on both sides


def tap(layout, name, kind, width, height, kit=tech.KIT, net=None):
    """A tap of width x height um: kind 'p' on the substrate, 'n' in its own n-well.
    It is contacted up to met1, where its pin is."""
    tech.check_kit(kit)
    if kind not in ("p", "n"):
        raise DesignRuleError("tap", kind, "a tap is of kind 'p' (substrate) or 'n' (well)")
    tech.check_min("licon.7", width, MIN_SIDE, "tap width")
    tech.check_min("licon.7", height, MIN_SIDE, "tap height")
    net = net or ("vss" if kind == "p" else "vdd")
    w, h = tech.nm(width), tech.nm(height)
    canvas = Canvas(layout, name)
    canvas.box(tech.TAP, 0, 0, w, h)
    canvas.box(tech.LI1, 0, 0, w, h)
    grow = round(tech.NSD_PSD_5A_ENCLOSE * 1000)
    canvas.box(tech.NSDM if kind == "n" else tech.PSDM, -grow, -grow, w + grow, h + grow)
    if kind == "n":
        grow = round(tech.DIFFTAP_10_NWELL_ENCLOSE_NTAP * 1000)
        well = max(grow, (round(tech.NWELL_1_WIDTH * 1000) - min(w, h) + 1) // 2)
        well += well % 5
        canvas.box(tech.NWELL, -well, -well, w + well, h + well)

    enclose = round(tech.LICON_7_TAP_ENCLOSE_ONE_WAY * 1000)
    xs = cut_positions(0, w, 170, 170, enclose)
    ys = cut_positions(0, h, 170, 170, enclose)
    for x in xs:
        for y in ys:
            canvas.box(tech.LICON1, x - 85, y - 85, x + 85, y + 85)
    mcon_xs = cut_positions(0, w, 170, 190, 30) or xs
    mcon_ys = cut_positions(0, h, 170, 190, 30) or ys
    for x in mcon_xs:
        for y in mcon_ys:
            canvas.box(tech.MCON, x - 85, y - 85, x + 85, y + 85)
    box = (min(mcon_xs) - 145, min(mcon_ys) - 145, max(mcon_xs) + 145, max(mcon_ys) + 145)
    canvas.pin(tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, net, box)
    ports = Ports()
    ports.add(net, tech.MET1, box)
    return canvas.cell, ports
