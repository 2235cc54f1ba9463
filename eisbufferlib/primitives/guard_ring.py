"""Substrate and well tap rings."""

from dataclasses import dataclass

from .. import tech
from ..devices.mos import draw_row, plan_device
from ..errors import DesignRuleError
from ..layout import (LICON, LICON_SPACE, MCON, MCON_SPACE, MET1_END, MET1_SIDE, RING_GAP, TRACK_GAP, Canvas, Ports,
                      cut_positions, new_layout, snap)
from ..netlist import Subckt

RING_WIDTH = 340
MIN_INNER = 1000
STRIP_END_GAP = 400  # tie strip to the ring's corners

# The n-well's edge runs between the two taps of nested rings. The implants (0.125 um each
# side), difftap.3, li.3 and the met1 tie strips all need less room than the well does.
MIN_GAP = round(tech.DIFFTAP_10_NWELL_ENCLOSE_NTAP + tech.DIFFTAP_11_PTAP_NWELL_SPACE, 3)
GAP_RULE = "difftap.10/11"
DEVICE_KEYS = ("kind", "w", "l", "fingers")


@dataclass(frozen=True)
class RingPlan:
    """A ring a cell must have: its tap kind ('p' or 'n'), the net that ties it, and what its
    hole must hold ('diffusion' for every device diffusion of the cell, 'n-tap ring' for the n-tap rings).

    In a block, `within` (a box in nm) names the primitive the ring belongs to: only a ring
    inside that box counts, and it guards what lies inside the box. `owner` names it in the
    check's report."""

    kind: str
    net: str
    guards: tuple = ()
    within: tuple = None
    owner: str = ""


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

    # licons, clear of the corners
    enclose = tech.dbu(tech.LICON_7_TAP_ENCLOSE_ONE_WAY)
    for name in ("bottom", "top"):
        box = bars[name]
        y = (box[1] + box[3]) // 2
        for x in cut_positions(box[0], box[2], LICON, LICON_SPACE, enclose):
            canvas.cut(tech.LICON1, x, y, LICON)
    for name in ("left", "right"):
        box = bars[name]
        x = (box[0] + box[2]) // 2
        for y in cut_positions(box[1], box[3], LICON, LICON_SPACE, enclose):
            canvas.cut(tech.LICON1, x, y, LICON)

    grow = tech.dbu(tech.NSD_PSD_5A_ENCLOSE)
    implant = tech.NSDM if kind == "n" else tech.PSDM
    for box in _ring_boxes(outer, inner, grow):
        canvas.box(implant, *box)
    if kind == "n":
        grow = tech.dbu(tech.DIFFTAP_10_NWELL_ENCLOSE_NTAP)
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
    side, end = MCON // 2 + MET1_SIDE, MCON // 2 + MET1_END
    if along == "x":
        y = (bottom + top) // 2
        xs = cut_positions(left, right, MCON, MCON_SPACE, STRIP_END_GAP)
        for x in xs:
            canvas.cut(tech.MCON, x, y, MCON)
        box = (xs[0] - end, y - side, xs[-1] + end, y + side)
    else:
        x = (left + right) // 2
        ys = cut_positions(bottom, top, MCON, MCON_SPACE, STRIP_END_GAP)
        for y in ys:
            canvas.cut(tech.MCON, x, y, MCON)
        box = (x - side, ys[0] - end, x + side, ys[-1] + end)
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


NESTED_RINGS = (RingPlan("n", "vdd"), RingPlan("p", "vss", ("n-tap ring",)))


def nested_ring_plan(device=None):
    """The rings of nested_rings for the ring check, the n-tap ring guarding the device if there is one."""
    guards = ("diffusion",) if device is not None else ()
    return (RingPlan("n", "vdd", guards), RingPlan("p", "vss", ("n-tap ring",)))


def nested_rings(layout, name, width, height, kit=tech.KIT, gap=0.45, device=None):
    """An n-tap ring in its n-well (vdd) inside a p-tap ring (vss), the pair that keeps a
    p-type device apart from its neighbours. `gap` is the space in um from the n-tap to the
    p-tap. `device` is None or dict(kind=..., w=..., l=..., fingers=...) of a p-type kind,
    drawn as one row in the middle of the opening with its body on the n-well and its met1
    tracks d, g and s as pins."""
    _check_ring(width, height, kit)
    tech.check_min(GAP_RULE, gap, MIN_GAP, "gap")
    gap = tech.nm(gap)
    plan = _device_plan(device, kit)
    opening = (tech.nm(width), tech.nm(height))
    if plan is not None:
        extent = _row_extent(plan)
        _check_opening(width, height, extent)

    canvas = Canvas(layout, name)
    outer, bars = draw_ring(canvas, "n", (0, 0, *opening))
    ports = tie_strip(canvas, bars["bottom"], "vdd")
    _, substrate = draw_ring(canvas, "p", (outer[0] - gap, outer[1] - gap, outer[2] + gap, outer[3] + gap))
    ports.items += tie_strip(canvas, substrate["bottom"], "vss").items
    if plan is None:
        return canvas.cell, ports

    # row centred in the opening
    row_cell, row_ports, _ = draw_row(layout, name + "_device", plan)
    left, bottom, right, top = extent
    dx = snap((opening[0] - (right - left)) // 2) - left
    dy = snap((opening[1] - (top - bottom)) // 2) - bottom
    canvas.place(row_cell, dx, dy)
    for port in row_ports.items:
        box = (port.box[0] + dx, port.box[1] + dy, port.box[2] + dx, port.box[3] + dy)
        canvas.pin(tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, port.name, box)
        ports.add(port.name, port.layer, box)
    return canvas.cell, ports


def nested_rings_subckt(name, device=None, kit=tech.KIT):
    """The subcircuit of nested_rings: ports vdd and vss, then d, g and s with a device,
    and one kit device for each finger with its body on vdd."""
    plan = _device_plan(device, kit)
    if plan is None:
        return Subckt(name, ["vdd", "vss"])
    subckt = Subckt(name, ["vdd", "vss", "d", "g", "s"])
    for index, gate in enumerate(plan.gates):
        subckt.device(plan.model, plan.diffusions[index + 1], gate, plan.diffusions[index], "vdd", w=plan.w, l=plan.l)
    return subckt


def _device_plan(device, kit):
    if device is None:
        return None
    if not isinstance(device, dict):
        raise DesignRuleError("device", device, "the device must be None or a dict of kind, w, l and fingers")
    unknown = sorted(set(device) - set(DEVICE_KEYS))
    missing = [key for key in ("kind", "w", "l") if key not in device]
    if unknown or missing or not isinstance(device["kind"], str):
        raise DesignRuleError("device", device, "the device needs a kind name, w and l, and may give fingers")
    kind = device["kind"]
    if tech.device(kind)["polarity"] != "p":
        raise DesignRuleError("device", kind, "the opening is n-well, so the device must be p-type")
    return plan_device(kind, device["w"], device["l"], device.get("fingers", 1), 0, kit)


def _row_extent(plan):
    """Box of the row's diffusion and met1 tracks, drawn on a scratch layout so the caller's stays clean."""
    _, ports, geometry = draw_row(new_layout(), "row", plan)
    left = min([0] + [port.box[0] for port in ports.items])
    right = max([geometry.diff_width] + [port.box[2] for port in ports.items])
    return left, geometry.bottom, right, geometry.top


def _check_opening(width, height, extent):
    left, bottom, right, top = extent
    least = (max(MIN_INNER, right - left + 2 * RING_GAP), max(MIN_INNER, top - bottom + 2 * TRACK_GAP))
    if tech.nm(width) < least[0] or tech.nm(height) < least[1]:
        raise DesignRuleError("guard_ring.opening", (width, height),
                              f"the device needs an opening of at least {least[0] / 1000:g} x {least[1] / 1000:g} um")
