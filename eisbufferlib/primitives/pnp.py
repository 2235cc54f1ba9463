"""The pnp cell: one pnp_05v5 with its base ring and its collector ring."""

from .. import tech
from ..devices.pnp import PORTS, draw_emitter, pnp_model
from ..layout import Canvas, Ports
from ..netlist import Subckt
from .guard_ring import RingPlan, draw_ring, tie_strip

# The base ring guards the emitter, and the collector ring guards the base ring.
PNP_RINGS = (RingPlan("n", "b", ("diffusion",)), RingPlan("p", "c", ("diffusion", "n-tap ring")))


def pnp_05v5(layout, name, emitter=0.68, kit=tech.KIT):
    """A pnp_05v5 of a square emitter `emitter` um a side, with the emitter's lower left
    corner at the origin. Returns the cell and its ports (e, b and c on met1)."""
    pnp_model(emitter, kit)
    side = tech.nm(emitter)
    canvas = Canvas(layout, name)
    ports = Ports()

    # emitter
    pad = draw_emitter(canvas, side)
    canvas.pin(tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, "e", pad)
    ports.add("e", tech.MET1, pad)

    # base: n-tap ring in the n-well
    space = tech.dbu(tech.PNP_EMITTER_BASE_SPACE)
    base, base_bars = draw_ring(canvas, "n", (-space, -space, side + space, side + space))
    ports.items += tie_strip(canvas, base_bars["bottom"], "b").items

    # collector: p-tap ring on the substrate
    gap = tech.dbu(tech.PNP_BASE_COLLECTOR_SPACE)
    collector, collector_bars = draw_ring(canvas, "p", (base[0] - gap, base[1] - gap, base[2] + gap, base[3] + gap))
    ports.items += tie_strip(canvas, collector_bars["bottom"], "c").items

    # Magic reads n-well under this marker as a pnp base. It is drawn out to the collector ring.
    canvas.box(tech.PNPID, *collector)
    return canvas.cell, ports


def pnp_subckt(name, emitter=0.68, kit=tech.KIT):
    """The cell's subcircuit: one kit device, ports in the kit's order (collector, base, emitter)."""
    model = pnp_model(emitter, kit)
    subckt = Subckt(name, PORTS)
    subckt.instance("Q0", PORTS, model)
    return subckt
