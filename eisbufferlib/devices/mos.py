"""MOS finger rows: gates vertical, shared diffusion between fingers, nets strapped on met1."""

from dataclasses import dataclass

from .. import tech
from ..errors import DesignRuleError
from ..layout import LI_END, LICON, LICON_SPACE, MCON, MET1_END, MET1_SIDE, Canvas, Ports, cut_positions, snap, snap_up

TRACK_PITCH = 400
TRACK_HALF = MCON // 2 + MET1_SIDE
GATE_TRACK_START = -800
DIFF_TRACK_START = 400
PAD_CUT_TOP = -300
MIN_TRACK_LENGTH = 400  # met1.6 area on a 0.23 um track

# diode joint: via pads on met1, a met2 strap across the row
VIA = tech.dbu(tech.VIA_1A_SIZE)
PAD_ALONG = VIA // 2 + tech.dbu(tech.VIA_5A_MET1_ENCLOSE_ONE_WAY)
PAD_ACROSS = VIA // 2 + tech.dbu(tech.VIA_4A_MET1_ENCLOSE)
STRAP_HALF = VIA // 2 + tech.dbu(tech.MET2_4_ENCLOSE)
STRAP_END = VIA // 2 + tech.dbu(tech.MET2_5_ENCLOSE_ONE_WAY)


@dataclass(frozen=True)
class RowPlan:
    """Nets and sizes of a finger row: gate nets (None for a dummy) and diffusion nets between them."""

    kind: str
    w: float
    l: float
    gates: tuple
    diffusions: tuple
    dummy_gate: str = ""

    @property
    def model(self):
        return tech.DEVICES[self.kind]["model"]

    @property
    def polarity(self):
        return tech.DEVICES[self.kind]["polarity"]

    def gate_nets(self):
        return _ordered(net for net in self.gates if net is not None)

    def diffusion_nets(self):
        return _ordered(self.diffusions)


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def check_fingers(fingers, rule="fingers"):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignRuleError(rule, fingers, "the finger count must be a whole number of at least 1")


def check_size(kind, w, l, kit):
    tech.check_kit(kit)
    spec = tech.device(kind)
    tech.check_min("difftap.2", w, spec["min_w"], f"{kind} finger width")
    tech.check_min("poly.1a", l, spec["min_l"], f"{kind} gate length")


def plan_row(kind, w, l, gates, diffusions, dummy_gate="", kit=tech.KIT):
    check_size(kind, w, l, kit)
    gates = tuple(gates)
    diffusions = tuple(diffusions)
    if not gates:
        raise DesignRuleError("fingers", 0, "a row needs at least one finger")
    if len(diffusions) != len(gates) + 1:
        raise DesignRuleError("diffusions", len(diffusions), f"a row of {len(gates)} fingers needs {len(gates) + 1} diffusion nets")
    if any(net is None for net in gates) and not dummy_gate:
        raise DesignRuleError("dummy", dummy_gate, "dummy fingers need a net to tie their gates to")
    return RowPlan(kind, w, l, gates, diffusions, dummy_gate)


def plan_device(kind, w, l, fingers, dummies=0, kit=tech.KIT, dummy_gate="s"):
    """One device of `fingers` fingers of width w, sources and drains alternating."""
    check_fingers(fingers)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise DesignRuleError("dummies", dummies, "the dummy count must be a whole number, zero or more")
    inner = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    gates = [None] * dummies + ["g"] * fingers + [None] * dummies
    diffusions = [inner[0]] * dummies + inner + [inner[-1]] * dummies
    return plan_row(kind, w, l, gates, diffusions, dummy_gate if dummies else "", kit)


@dataclass(frozen=True)
class RowGeometry:
    diff_width: int
    w: int
    l: int
    pitch: int
    outer: int
    gate_x: tuple
    contact_x: tuple
    bottom: int
    top: int


def row_geometry(plan):
    w = tech.nm(plan.w)
    l = tech.nm(plan.l)
    outer = tech.dbu(tech.LICON_11_GATE_SPACE) + LICON + tech.dbu(tech.LICON_5C_DIFF_ENCLOSE_ONE_WAY)
    pad = max(l, LICON + 2 * tech.dbu(tech.LICON_8_POLY_ENCLOSE))
    gap = max(2 * tech.dbu(tech.LICON_11_GATE_SPACE) + LICON,
              pad + tech.dbu(tech.POLY_2_SPACE) - l)
    gap = 2 * snap_up((gap + 1) // 2)  # even, so the contacts between gates stay on the grid
    pitch = l + gap
    count = len(plan.gates)
    gate_x = tuple(outer + index * pitch for index in range(count))
    contact_x = [outer - tech.dbu(tech.LICON_11_GATE_SPACE) - LICON // 2]
    contact_x += [x + l + gap // 2 for x in gate_x[:-1]]
    contact_x.append(gate_x[-1] + l + tech.dbu(tech.LICON_11_GATE_SPACE) + LICON // 2)
    diff_width = 2 * outer + count * l + (count - 1) * gap
    bottom = GATE_TRACK_START - (len(plan.gate_nets()) - 1) * TRACK_PITCH - TRACK_HALF
    top = w + DIFF_TRACK_START + (len(plan.diffusion_nets()) - 1) * TRACK_PITCH + TRACK_HALF
    return RowGeometry(diff_width, w, l, pitch, outer, gate_x, tuple(contact_x), bottom, top)


def draw_row(layout, name, plan):
    """Draw the row. The diffusion's lower left corner is at the origin.

    Ports hold one met1 track per net and, under the name 'dummy', the li pad of each
    dummy gate, which the caller ties down to its guard ring. A gate net that is also a
    diffusion net (a diode) has a track on each side, joined by a met2 strap across the row."""
    geometry = row_geometry(plan)
    canvas = Canvas(layout, name)
    ports = Ports()
    w, l = geometry.w, geometry.l

    # diffusion, implant, threshold adjust
    canvas.box(tech.DIFF, 0, 0, geometry.diff_width, w)
    implant = tech.NSDM if plan.polarity == "n" else tech.PSDM
    grow = tech.dbu(tech.NSD_PSD_5A_ENCLOSE)
    canvas.box(implant, -grow, -grow, geometry.diff_width + grow, w + grow)
    vt = tech.DEVICES[plan.kind]["vt"]
    if vt:
        grow = tech.dbu(tech.LVTN_4B_ENCLOSE_GATE)
        canvas.box(vt, -grow, -grow, geometry.diff_width + grow, w + grow)

    # diffusion contacts, li straps up to the diffusion tracks
    cuts_y = cut_positions(0, w, LICON, LICON_SPACE, tech.dbu(tech.LICON_5C_DIFF_ENCLOSE_ONE_WAY))
    diff_nets = plan.diffusion_nets()
    track_y = {net: w + DIFF_TRACK_START + index * TRACK_PITCH for index, net in enumerate(diff_nets)}
    spans = {("diffusion", net): [] for net in diff_nets}
    for x, net in zip(geometry.contact_x, plan.diffusions):
        for y in cuts_y:
            canvas.cut(tech.LICON1, x, y, LICON)
        half = LICON // 2
        canvas.box(tech.LI1, x - half, cuts_y[0] - half - LI_END, x + half, track_y[net] + half)
        canvas.cut(tech.MCON, x, track_y[net], MCON)
        spans[("diffusion", net)].append(x)

    # gates, poly pads, li straps down to the gate tracks
    gate_nets = plan.gate_nets()
    gate_track_y = {net: GATE_TRACK_START - index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    pad_cut = (PAD_CUT_TOP - LICON, PAD_CUT_TOP)
    poly_side = tech.dbu(tech.LICON_8_POLY_ENCLOSE)
    poly_end = tech.dbu(tech.LICON_8A_POLY_ENCLOSE_ONE_WAY)
    pad_bottom = pad_cut[0] - poly_end
    npc_left = npc_right = None
    for x, net in zip(geometry.gate_x, plan.gates):
        cut_left = x + snap((l - LICON) // 2)
        canvas.box(tech.POLY, x, pad_bottom, x + l, w + tech.dbu(tech.POLY_8_ENDCAP))
        if l < LICON + 2 * poly_side:
            canvas.box(tech.POLY, cut_left - poly_side, pad_bottom, cut_left + LICON + poly_side, pad_cut[1] + poly_end)
        canvas.box(tech.LICON1, cut_left, pad_cut[0], cut_left + LICON, pad_cut[1])
        npc_left = cut_left if npc_left is None else npc_left
        npc_right = cut_left + LICON
        if net is None:
            pad = canvas.box(tech.LI1, cut_left, pad_cut[0] - LI_END, cut_left + LICON, pad_cut[1] + LI_END)
            ports.add("dummy", tech.LI1, pad)
            continue
        y = gate_track_y[net]
        canvas.box(tech.LI1, cut_left, y - MCON // 2, cut_left + LICON, pad_cut[1] + LI_END)
        canvas.box(tech.MCON, cut_left, y - MCON // 2, cut_left + MCON, y + MCON // 2)
        spans.setdefault(("gate", net), []).append(cut_left + LICON // 2)
    npc = tech.dbu(tech.LICON_15_NPC_ENCLOSE)
    canvas.box(tech.NPC, npc_left - npc, pad_cut[0] - npc, npc_right + npc, pad_cut[1] + npc)

    # diode joints, at the net's diffusion contact nearest the middle of its gates
    joints = {}
    for net in gate_nets:
        if net in track_y:
            gates_x = spans[("gate", net)]
            middle = (min(gates_x) + max(gates_x)) // 2
            contacts = [x for x, diffusion in zip(geometry.contact_x, plan.diffusions) if diffusion == net]
            joints[net] = min(contacts, key=lambda x: (abs(x - middle), x))

    # met1 tracks, one for each net on each side of the row
    reach = MCON // 2 + MET1_END
    for (side, net), xs in spans.items():
        y = track_y[net] if side == "diffusion" else gate_track_y[net]
        left, right = min(xs) - reach, max(xs) + reach
        short = MIN_TRACK_LENGTH - (right - left)
        if short > 0:
            extension = snap_up((short + 1) // 2)
            left, right = left - extension, right + extension
        if net in joints:
            left, right = min(left, joints[net] - PAD_ALONG), max(right, joints[net] + PAD_ALONG)
        box = (left, y - TRACK_HALF, right, y + TRACK_HALF)
        canvas.box(tech.MET1, *box)
        ports.add(net, tech.MET1, box)

    # The via pads stand 15 nm proud of the track on each side and still keep met1.2 to the next track.
    for net, x in joints.items():
        low, high = gate_track_y[net], track_y[net]
        for y in (low, high):
            canvas.box(tech.MET1, x - PAD_ALONG, y - PAD_ACROSS, x + PAD_ALONG, y + PAD_ACROSS)
            canvas.cut(tech.VIA, x, y, VIA)
        canvas.box(tech.MET2, x - STRAP_HALF, low - STRAP_END, x + STRAP_HALF, high + STRAP_END)
    return canvas.cell, ports, geometry


def _generator(kind):
    def generate(layout, name, w, l, fingers=1, dummies=0, kit=tech.KIT):
        plan = plan_device(kind, w, l, fingers, dummies, kit)
        cell, ports, _ = draw_row(layout, name, plan)
        return cell, ports

    generate.__name__ = kind
    generate.__doc__ = (f"A {kind} of `fingers` fingers, each w x l um, with `dummies` dummy fingers at "
                        "each end. Returns the cell and its ports (met1 tracks d, g, s and the dummy gate pads).")
    return generate


nfet_01v8 = _generator("nfet_01v8")
pfet_01v8 = _generator("pfet_01v8")
pfet_01v8_lvt = _generator("pfet_01v8_lvt")


def row_subckt(name, plan, body="b"):
    """The subcircuit of a bare row, body as a port of its own."""
    from ..netlist import Subckt

    ports = plan.diffusion_nets() + [net for net in plan.gate_nets() if net not in plan.diffusion_nets()]
    if plan.dummy_gate and plan.dummy_gate not in ports + [body]:
        ports.append(plan.dummy_gate)
    subckt = Subckt(name, ports + [body])
    for index, gate in enumerate(plan.gates):
        subckt.device(plan.model, plan.diffusions[index + 1], gate or plan.dummy_gate,
                      plan.diffusions[index], body, w=plan.w, l=plan.l)
    return subckt
