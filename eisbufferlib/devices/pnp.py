"""Vertical pnp_05v5 device: a p+ emitter in an n-well base, with the substrate as collector."""

from .. import tech
from ..errors import DesignRuleError
from ..layout import LI_END, LICON, LICON_SPACE, MCON, MCON_SPACE, MET1_END, cut_positions

PORTS = ("c", "b", "e")


def pnp_model(emitter, kit=tech.KIT):
    """The kit's device for a square emitter of `emitter` um a side."""
    tech.check_kit(kit)
    side = tech.nm(emitter, "pnp emitter")
    for size, model in tech.PNP_05V5_EMITTERS.items():
        if tech.dbu(size) == side:
            return model
    sizes = " and ".join(f"{size:.2f} x {size:.2f}" for size in tech.PNP_05V5_EMITTERS)
    raise DesignRuleError("pnp.emitter", emitter, f"the kit models pnp_05v5 with emitters of {sizes} um only")


def draw_emitter(canvas, side):
    """A square emitter of `side` nm with its lower left corner at the origin, contacted up to
    a met1 pad. Returns the pad."""
    canvas.box(tech.DIFF, 0, 0, side, side)
    grow = tech.dbu(tech.NSD_PSD_5A_ENCLOSE)
    canvas.box(tech.PSDM, -grow, -grow, side + grow, side + grow)
    licons = cut_positions(0, side, LICON, LICON_SPACE, tech.dbu(tech.LICON_5C_DIFF_ENCLOSE_ONE_WAY))
    for x in licons:
        for y in licons:
            canvas.cut(tech.LICON1, x, y, LICON)
    low, high = licons[0] - LICON // 2 - LI_END, licons[-1] + LICON // 2 + LI_END
    canvas.box(tech.LI1, low, low, high, high)
    mcons = cut_positions(low, high, MCON, MCON_SPACE, MET1_END)
    for x in mcons:
        for y in mcons:
            canvas.cut(tech.MCON, x, y, MCON)
    reach = MCON // 2 + MET1_END
    return (mcons[0] - reach, mcons[0] - reach, mcons[-1] + reach, mcons[-1] + reach)
