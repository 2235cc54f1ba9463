"""Contacted substrate and well taps."""

from .. import tech
from ..errors import DesignRuleError
from ..layout import LICON, LICON_SPACE, MCON, MCON_SPACE, MET1_END, MET1_SIDE, Canvas, Ports, cut_positions, snap_up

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
    grow = tech.dbu(tech.NSD_PSD_5A_ENCLOSE)
    canvas.box(tech.NSDM if kind == "n" else tech.PSDM, -grow, -grow, w + grow, h + grow)
    if kind == "n":
        grow = tech.dbu(tech.DIFFTAP_10_NWELL_ENCLOSE_NTAP)
        well = max(grow, (tech.dbu(tech.NWELL_1_WIDTH) - min(w, h) + 1) // 2)
        well = snap_up(well)
        canvas.box(tech.NWELL, -well, -well, w + well, h + well)

    enclose = tech.dbu(tech.LICON_7_TAP_ENCLOSE_ONE_WAY)
    xs = cut_positions(0, w, LICON, LICON_SPACE, enclose)
    ys = cut_positions(0, h, LICON, LICON_SPACE, enclose)
    for x in xs:
        for y in ys:
            canvas.cut(tech.LICON1, x, y, LICON)
    mcon_xs = cut_positions(0, w, MCON, MCON_SPACE, MET1_SIDE) or xs
    mcon_ys = cut_positions(0, h, MCON, MCON_SPACE, MET1_SIDE) or ys
    for x in mcon_xs:
        for y in mcon_ys:
            canvas.cut(tech.MCON, x, y, MCON)
    reach = MCON // 2 + MET1_END
    box = (min(mcon_xs) - reach, min(mcon_ys) - reach, max(mcon_xs) + reach, max(mcon_ys) + reach)
    canvas.pin(tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, net, box)
    ports = Ports()
    ports.add(net, tech.MET1, box)
    return canvas.cell, ports
