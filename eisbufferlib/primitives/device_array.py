"""Device arrays: unit devices in one row with dummies at the ends, inside their guard rings."""

from dataclasses import dataclass

from .. import tech
from ..devices.mos import check_fingers, draw_row, plan_row
from ..errors import DesignRuleError
from ..layout import MCON, MET1_END, RING_GAP, TRACK_GAP, Canvas, Ports
from ..netlist import Subckt
from .guard_ring import RingPlan, draw_ring, tie_strip

WELL_GAP = 450      # n-tap ring to the p-tap ring around it


@dataclass(frozen=True)
class ArrayPlan:
    name: str
    row: object
    units: int
    body: str
    well: bool

    def ports(self):
        nets = self.row.diffusion_nets() + self.row.gate_nets()
        ordered = sorted((net for net in nets if net != "s"), key=_port_order) + ["s"]
        if self.body not in ordered:
            ordered.append(self.body)
        if "vss" not in ordered:
            ordered.append("vss")
        return ordered


def ring_plan(plan):
    """The rings draw_array puts around the array."""
    if plan.well:
        return (RingPlan("n", plan.body, ("diffusion",)), RingPlan("p", "vss", ("diffusion", "n-tap ring")))
    return (RingPlan("p", "vss", ("diffusion",)),)


def _port_order(net):
    return (net.rstrip("0123456789"), int(net[len(net.rstrip("0123456789")):] or 0))


def plan_array(name, kind, w, l, units=1, fingers=2, dummies=1, body=None, kit=tech.KIT):
    """`units` devices of `fingers` fingers each (w per finger), sharing the source net s.

    One unit has nets d and g, more have d1, g1, d2, g2 and so on. An n-type array sits on
    the substrate inside a p-tap ring (vss), and its body is vss. A p-type array sits in
    its own n-well with an n-tap ring tied to `body` (the source by default) and a p-tap
    ring outside."""
    tech.check_kit(kit)
    spec = tech.device(kind)
    check_fingers(units, "units")
    check_fingers(fingers)
    if units > 1 and fingers % 2:
        raise DesignRuleError("fingers", fingers, "units that share a source need an even finger count")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise DesignRuleError("dummies", dummies, "the dummy count must be a whole number, zero or more")
    well = spec["polarity"] == "p"
    if body is None:
        body = "s" if well else "vss"
    if not well and body != "vss":
        raise DesignRuleError("body", body, "an n-type array on the substrate has vss as its body")

    gates, diffusions = [None] * dummies, ["s"] * dummies + ["s"]
    for unit in range(1, units + 1):
        suffix = str(unit) if units > 1 else ""
        for finger in range(fingers):
            gates.append("g" + suffix)
            diffusions.append("d" + suffix if finger % 2 == 0 else "s")
    gates += [None] * dummies
    diffusions += [diffusions[-1]] * dummies
    row = plan_row(kind, w, l, gates, diffusions, body if dummies else "", kit)
    return ArrayPlan(name, row, units, body, well)


def draw_array(layout, plan, tie_body=False):
    """Draw the array in its rings. A p-type array's n-tap ring is tied to its body: through
    the body's track where the row has that net, or else through a met1 tie strip on the
    ring's top bar, named after the body. With `tie_body`, an n-type array whose row has a
    vss diffusion also ties that track to its p-tap ring."""
    row_cell, row_ports, geometry = draw_row(layout, plan.name + "_row", plan.row)
    canvas = Canvas(layout, plan.name)
    canvas.place(row_cell, 0, 0)

    left = min([0] + [port.box[0] for port in row_ports.items])
    right = max([geometry.diff_width] + [port.box[2] for port in row_ports.items])
    inner = (left - RING_GAP, geometry.bottom - TRACK_GAP, right + RING_GAP, geometry.top + TRACK_GAP)
    outer, bars = draw_ring(canvas, "n" if plan.well else "p", inner)

    # dummy gates down to the inner ring
    for port in row_ports.named("dummy"):
        pad_left, _, pad_right, pad_top = port.box
        canvas.box(tech.LI1, pad_left, inner[1] - 10, pad_right, pad_top)

    ports = Ports()
    if plan.well:
        ring = (outer[0] - WELL_GAP, outer[1] - WELL_GAP, outer[2] + WELL_GAP, outer[3] + WELL_GAP)
        _, substrate = draw_ring(canvas, "p", ring)
        ports.items += tie_strip(canvas, substrate["bottom"], "vss").items
        body = row_ports.named(plan.body)
        if body:
            _tie_track_to_ring(canvas, body[0], bars)
        else:
            ports.items += tie_strip(canvas, bars["top"], plan.body).items
    else:
        ports.items += tie_strip(canvas, bars["bottom"], "vss").items
        body = row_ports.named(plan.body)
        if tie_body and body:
            _tie_track_to_ring(canvas, body[0], bars)

    for port in row_ports.items:
        if port.name == "dummy":
            continue
        canvas.pin(tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, port.name, port.box)
        ports.add(port.name, port.layer, port.box)
    return canvas.cell, ports


def _tie_track_to_ring(canvas, track, bars):
    """Run a met1 track out over the ring's side bars and drop an mcon onto each."""
    _, bottom, _, top = track.box
    y = (bottom + top) // 2
    left_x = (bars["left"][0] + bars["left"][2]) // 2
    right_x = (bars["right"][0] + bars["right"][2]) // 2
    for x in (left_x, right_x):
        canvas.cut(tech.MCON, x, y, MCON)
    reach = MCON // 2 + MET1_END
    canvas.box(tech.MET1, left_x - reach, bottom, right_x + reach, top)


def array_subckt(plan):
    subckt = Subckt(plan.name, plan.ports())
    row = plan.row
    for index, gate in enumerate(row.gates):
        drain, source = row.diffusions[index + 1], row.diffusions[index]
        if gate is None:
            gate = row.dummy_gate
        subckt.device(row.model, drain, gate, source, plan.body, w=row.w, l=row.l)
    return subckt
