"""The super source follower eis_ssf, placed and routed from the library's primitives."""

from dataclasses import dataclass, replace

import klayout.db as db

from .. import tech
from ..layout import Canvas, Ports, new_layout, snap
from ..netlist import Subckt
from ..primitives import mim_array, resistor_string
from ..primitives.current_mirror import plan_finger_mirror
from ..primitives.device_array import draw_array, plan_array, ring_plan
from ..primitives.guard_ring import RingPlan, draw_ring, tie_strip
from ..sizing.ssf import RESISTOR_WIDTH, load_sizes
from .common import MET1_ALONG, MET2_ACROSS, VIA1, jumper, landing, strip_labels

NAME = "eis_ssf"
PORTS = ("vdd", "vss", "in", "out", "ibias")

VIA1_PITCH = 400

# via2 and via3 stacks
VIA2 = tech.dbu(tech.VIA2_1A_SIZE)
VIA3 = tech.dbu(tech.VIA3_1_SIZE)
MET2_VIA2 = VIA2 // 2 + tech.dbu(tech.VIA2_4A_MET2_ENCLOSE_ONE_WAY)
UPPER_PAD = 250  # half side: 0.5 um squares meet met3.6 and met4.4a

CELL_GAP = 1000
RING_MARGIN = 600
CHANNEL_GAP = 300
OUT_BUS = 800
X_BUS = 400
CC_LIFT = 3000   # room under Cc for the met4 that reaches its top plate
CC_STACK_SPACE = tech.dbu(tech.CAPM_11_MET3_SPACE) + 200
PIN = 600

# The supplies are met3 stripes on the top and bottom edges. The block's 100 uA would fit in
# far less than met3's 0.3 um minimum (6.8 mA/um at 90 C in the kit's technology LEF), so the
# width is set for the router instead. At 2 um the 1.6 um met4 strap of a usual sky130 power
# grid lands an array of via3s on the stripe, which stays under the 3 um where met3's wider
# spacing begins.
SUPPLY_PIN = 2000
SUPPLY_CLEARANCE = 1000  # from a signal pin on the same edge, for the router's access to it


@dataclass(frozen=True)
class Drawing:
    """The drawn block: its flat cell, its pins, the rings the ring check asks of it, the met1
    buses of x and out in the channel, and the box of each primitive."""

    cell: db.Cell
    ports: Ports
    rings: tuple
    buses: dict
    parts: dict


@dataclass(frozen=True)
class Placed:
    """A primitive in the block: its box and its ports in block coordinates."""

    bbox: db.Box
    ports: Ports


def part_parameters(sizes=None):
    """The parameters of M1, M2, Cc and Rz from the size table, for the block and for the
    cells that sign them off alone."""
    sizes = sizes or load_sizes()

    def array(device):
        return dict(kind=device.kind, w=device.w, l=device.l, units=1, fingers=device.count, dummies=1)

    return {
        "eis_m1_follower": array(sizes.m1),
        "eis_m2_feedback": array(sizes.m2),
        "eis_ssf_cc": dict(w=sizes.cc_w, l=sizes.cc_l, rows=1, columns=1, dummy_ring=False),
        "eis_ssf_cc_vdd": dict(w=sizes.cc_vdd_w, l=sizes.cc_vdd_l, rows=1, columns=1, dummy_ring=False),
        "eis_ssf_rz": dict(w=RESISTOR_WIDTH, l=sizes.rz_l, segments=1),
    }


def block_plans(sizes=None):
    """The plans of the block's primitives, all from the size table."""
    sizes = sizes or load_sizes()
    parts = part_parameters(sizes)
    m1 = plan_array("eis_m1_follower", **parts["eis_m1_follower"])
    m2 = plan_array("eis_m2_feedback", **parts["eis_m2_feedback"])
    sinks = plan_finger_mirror("eis_ssf_sinks", sizes.unit.kind, sizes.unit.w, sizes.unit.l,
                               [sizes.reference_units, sizes.x_units, sizes.out_units], "ibias",
                               ["ibias", "x", "out"], "vss")
    cc = mim_array.plan_mim_array("eis_ssf_cc", **parts["eis_ssf_cc"])
    rz = resistor_string.plan_string("eis_ssf_rz", **parts["eis_ssf_rz"])
    return m1, m2, sinks, cc, rz


# port nets in the block
M1_NETS = {"d": "x", "g": "in", "s": "out", "vss": "vss"}
M2_NETS = {"d": "out", "g": "x", "s": "vdd", "vss": "vss"}
RZ_NETS = {"a": "comp", "b": "x", "vss": "vss"}
CC_NETS = {"top": "comp", "bottom": "out"}
CC_VDD_NETS = {"top": "comp", "bottom": "vdd"}
OUT_PIN_HALF = 500
CC_PLATE_OVER_PIN = 400
CC_GAP = 1300  # capm.2b and capm.11 between the two capacitors


def cc_vdd_plan(sizes=None):
    return mim_array.plan_mim_array("eis_ssf_cc_vdd", **part_parameters(sizes)["eis_ssf_cc_vdd"])


def block_subckt(sizes=None):
    """The block's subcircuit from the size table: every finger and dummy the layout draws."""
    m1, m2, sinks, cc, rz = block_plans(sizes)
    subckt = Subckt(NAME, PORTS)
    for plan, nets in ((m1, M1_NETS), (m2, M2_NETS)):
        _row_devices(subckt, plan.row, nets, nets[plan.body])
    _row_devices(subckt, sinks.row, {}, "vss", source="vss")
    for line in resistor_string.string_subckt(rz).lines:
        words = line.split()
        subckt.lines.append(" ".join([words[0]] + [RZ_NETS[net] for net in words[1:4]] + words[4:]))
    for plan, prefix, nets in ((cc, "XCC", CC_NETS), (cc_vdd_plan(sizes), "XCV", CC_VDD_NETS)):
        for line in mim_array.mim_array_subckt(plan).lines:
            words = line.split()
            subckt.lines.append(" ".join([words[0].replace("XC", prefix)] + [nets[net] for net in words[1:3]]
                                         + words[3:]))
    return subckt


def _row_devices(subckt, row, nets, body, source=None):
    """One device per finger. A finger with the source net on its right is written with its
    drain on the left, as it is drawn."""
    def net(name):
        return nets.get(name, name)

    for index, gate in enumerate(row.gates):
        left, right = row.diffusions[index], row.diffusions[index + 1]
        flipped = source is not None and right == source and left != source
        drain, finger_source = (left, right) if flipped else (right, left)
        subckt.device(row.model, net(drain), net(gate or row.dummy_gate), net(finger_source), body, w=row.w, l=row.l)


# Drawing

def _place(canvas, cell, ports, trans, nets):
    canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))
    placed = Ports()
    for port in ports.items:
        if port.name == "dummy":
            continue
        box = trans * db.Box(*port.box)
        placed.add(nets.get(port.name, port.name), port.layer, (box.left, box.bottom, box.right, box.top))
    return Placed(trans * cell.bbox(), placed)


def stack(canvas, x, ys, top_layer):
    """A column of via stacks from met1 up to met3 or met4 at x, one at each height of ys,
    with every metal a single pad. Pads are at least 0.5 um square for met3.6 and met4.4a."""
    low, high = min(ys), max(ys)
    canvas.box(tech.MET1, x - MET1_ALONG, low - MET1_ALONG, x + MET1_ALONG, high + MET1_ALONG)
    canvas.box(tech.MET2, x - MET2_VIA2, low - MET2_VIA2, x + MET2_VIA2, high + MET2_VIA2)
    canvas.box(tech.MET3, x - UPPER_PAD, low - UPPER_PAD, x + UPPER_PAD, high + UPPER_PAD)
    for y in ys:
        canvas.cut(tech.VIA, x, y, VIA1)
        canvas.cut(tech.VIA2, x, y, VIA2)
    if top_layer == tech.MET4:
        canvas.box(tech.MET4, x - UPPER_PAD, low - UPPER_PAD, x + UPPER_PAD, high + UPPER_PAD)
        for y in ys:
            canvas.cut(tech.VIA3, x, y, VIA3)


def _middle(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def _span_xs(box, count, pitch=VIA1_PITCH, margin=MET1_ALONG):
    """Up to `count` via positions along a horizontal track, centred on it."""
    room = box[2] - box[0] - 2 * margin
    count = max(1, min(count, room // pitch + 1))
    start = (box[0] + box[2]) // 2 - (count - 1) * pitch // 2
    return [snap(start + index * pitch) for index in range(count)]


def draw_block(layout, sizes=None):
    m1_plan, m2_plan, sinks_plan, cc_plan, rz_plan = block_plans(sizes)
    canvas = Canvas(layout, NAME)

    m1_cell, m1_ports = draw_array(layout, m1_plan)
    m2_cell, m2_ports = draw_array(layout, m2_plan)
    sinks_cell, sinks_ports = draw_array(layout, sinks_plan)
    cc_cell, cc_ports = mim_array.draw_mim_array(layout, cc_plan)
    rz_cell, rz_ports = resistor_string.draw_string(layout, rz_plan)
    cc_vdd_cell, cc_vdd_ports = mim_array.draw_mim_array(layout, cc_vdd_plan(sizes))
    for cell in (m1_cell, m2_cell, sinks_cell, cc_cell, rz_cell, cc_vdd_cell):
        strip_labels(layout, cell)

    # bottom row, sinks and Rz
    sinks_box, rz_box = sinks_cell.bbox(), rz_cell.bbox()
    sinks = _place(canvas, sinks_cell, sinks_ports,
                   db.Trans(db.Vector(RING_MARGIN - sinks_box.left, RING_MARGIN - sinks_box.bottom)), {})
    rz = _place(canvas, rz_cell, rz_ports,
                db.Trans(db.Vector(sinks.bbox.right + CELL_GAP - rz_box.left, RING_MARGIN - rz_box.bottom)),
                RZ_NETS)

    # routing channel
    channel = max(sinks.bbox.top, rz.bbox.top) + CHANNEL_GAP
    out_bus_y = (channel, channel + OUT_BUS)
    x_bus_y = (out_bus_y[1] + CHANNEL_GAP, out_bus_y[1] + CHANNEL_GAP + X_BUS)
    top_row = x_bus_y[1] + CHANNEL_GAP

    # top row, M1 and M2 flipped
    m1_box, m2_box = m1_cell.bbox(), m2_cell.bbox()
    m1 = _place(canvas, m1_cell, m1_ports,
                db.Trans(db.Trans.M0, db.Vector(RING_MARGIN - m1_box.left, top_row + m1_box.top)), M1_NETS)
    m2 = _place(canvas, m2_cell, m2_ports,
                db.Trans(db.Trans.M0, db.Vector(m1.bbox.right + CELL_GAP - m2_box.left, top_row + m2_box.top)),
                M2_NETS)

    # Cc at the right
    cc_box = cc_cell.bbox()
    cc_left = max(m2.bbox.right, rz.bbox.right) + CELL_GAP
    # Cc's bottom plate must still hold the out tab and pin at the height of the out bus.
    out_reach = (out_bus_y[0] + out_bus_y[1]) // 2 + OUT_PIN_HALF + CC_PLATE_OVER_PIN
    cc_bottom = max(RING_MARGIN + CC_LIFT, out_reach - cc_box.height())
    cc = _place(canvas, cc_cell, cc_ports,
                db.Trans(db.Vector(cc_left - cc_box.left, cc_bottom - cc_box.bottom)), CC_NETS)

    # Cc_vdd above Cc
    cc_vdd_box = cc_vdd_cell.bbox()
    cc_vdd = _place(canvas, cc_vdd_cell, cc_vdd_ports,
                    db.Trans(db.Vector(cc_left - cc_vdd_box.left, cc.bbox.top + CC_GAP - cc_vdd_box.bottom)),
                    CC_VDD_NETS)

    inner = (0, 0, max(m2.bbox.right, cc.bbox.right, cc_vdd.bbox.right) + RING_MARGIN,
             max(m1.bbox.top, m2.bbox.top, cc.bbox.top, cc_vdd.bbox.top) + RING_MARGIN)
    ports, buses = _route(canvas, inner, m1, m2, sinks, rz, cc, cc_vdd, out_bus_y, x_bus_y)
    layout.flatten(canvas.cell.cell_index(), -1, True)

    # ring plan
    rings = []
    for owner, plan, placed, nets in (("M1", m1_plan, m1, M1_NETS), ("M2", m2_plan, m2, M2_NETS),
                                      ("the sinks", sinks_plan, sinks, {})):
        rings += [replace(ring, net=nets.get(ring.net, ring.net), within=_box(placed.bbox), owner=owner)
                  for ring in ring_plan(plan)]
    rings += [replace(ring, within=_box(rz.bbox), owner="Rz") for ring in resistor_string.string_rings(rz_plan)]
    rings.append(RingPlan("p", "vss", ("diffusion", "n-tap ring"), owner="the block"))
    parts = {"M1": m1, "M2": m2, "sinks": sinks, "Rz": rz, "Cc": cc, "Cc_vdd": cc_vdd}
    return Drawing(canvas.cell, ports, tuple(rings), buses, {name: _box(placed.bbox) for name, placed in parts.items()})


def _box(box):
    return (box.left, box.bottom, box.right, box.top)


def _route(canvas, inner, m1, m2, sinks, rz, cc, cc_vdd, out_bus_y, x_bus_y):
    ports = Ports()
    out_y, x_y = (out_bus_y[0] + out_bus_y[1]) // 2, (x_bus_y[0] + x_bus_y[1]) // 2
    track = {}
    for name, placed in (("m1", m1), ("m2", m2), ("sinks", sinks), ("rz", rz), ("cc", cc), ("cc_vdd", cc_vdd)):
        for port in placed.ports.items:
            track.setdefault((name, port.name), []).append(port.box)

    def y_of(box):
        return (box[1] + box[3]) // 2

    # sinks
    sinks_out = track["sinks", "out"][0]
    sinks_x = track["sinks", "x"][0]
    sinks_ibias_gate = min(track["sinks", "ibias"], key=lambda box: box[1])
    sinks_source = max((box for box in track["sinks", "vss"]), key=lambda box: box[1])
    sinks_strip = min((box for box in track["sinks", "vss"]), key=lambda box: box[1])
    out_xs = _spread(sinks_out, 4, avoid=[_middle(sinks_x)[0]])
    for x in out_xs:
        jumper(canvas, [x], y_of(sinks_out), out_y)
    jumper(canvas, [_middle(sinks_x)[0]], y_of(sinks_x), x_y)
    source_xs = _spread(sinks_source, 4, avoid=out_xs + [_middle(sinks_x)[0], _middle(sinks_ibias_gate)[0]])
    for x in source_xs:
        jumper(canvas, [x], y_of(sinks_strip), y_of(sinks_source))

    # Rz b to the x bus
    rz_b, rz_a = track["rz", "x"][0], track["rz", "comp"][0]
    jumper(canvas, [_middle(rz_b)[0]], _middle(rz_b)[1], x_y)

    # M1 drain to the x bus
    m1_drain, m1_source, m1_gate = track["m1", "x"][0], track["m1", "out"][0], track["m1", "in"][0]
    jumper(canvas, [_middle(sinks_x)[0] + 2 * VIA1_PITCH], x_y, y_of(m1_drain))

    # Take M1's source to the out tab on Cc's bottom plate on a met3 sense line of its own, and
    # keep it off the out bus. The wire from M2 to the tab then lies inside the loop, out of the
    # output resistance. The line drops to the tab beside the capacitors, since Cc_vdd stands above Cc.
    sense_x = m1_source[2] - 2 * MET1_ALONG
    sense_y = y_of(m1_source)
    sense_drop = cc.bbox.left - CC_STACK_SPACE
    landing(canvas, [sense_x], sense_y)
    canvas.box(tech.MET2, sense_x - MET2_VIA2, sense_y - MET2_VIA2, sense_x + MET2_VIA2, sense_y + MET2_VIA2)
    canvas.cut(tech.VIA2, sense_x, sense_y, VIA2)
    canvas.box(tech.MET3, sense_x - UPPER_PAD, sense_y - UPPER_PAD, sense_drop + UPPER_PAD, sense_y + UPPER_PAD)
    canvas.box(tech.MET3, sense_drop - UPPER_PAD, out_y, sense_drop + UPPER_PAD, sense_y + UPPER_PAD)

    # M1 gate to the in pin
    in_x = m1_gate[0] + 2 * MET1_ALONG
    pin_top = inner[3] + RING_MARGIN
    jumper(canvas, [in_x], y_of(m1_gate), pin_top, land_high=False)
    ports.add("in", tech.MET2, _pin(canvas, tech.MET2, tech.MET2_PIN, tech.MET2_LABEL, "in",
                                    (in_x - MET2_ACROSS, pin_top - PIN, in_x + MET2_ACROSS, pin_top)))

    # M2
    m2_drain, m2_source, m2_gate = track["m2", "out"][0], track["m2", "vdd"][0], track["m2", "x"][0]
    jumper(canvas, _span_xs(m2_drain, 4), out_y, y_of(m2_drain))
    gate_x = m2_gate[2] - MET1_ALONG
    jumper(canvas, [gate_x], x_y, y_of(m2_gate))

    # vdd stripe on the top edge, from past the in pin to short of Cc
    vdd_pin = (in_x + MET2_ACROSS + SUPPLY_CLEARANCE, pin_top - SUPPLY_PIN, cc.bbox.left - CC_STACK_SPACE, pin_top)
    ports.add("vdd", tech.MET3, _pin(canvas, tech.MET3, tech.MET3_PIN, tech.MET3_LABEL, "vdd", vdd_pin))
    vdd_xs = [m2_source[0] + MET1_ALONG, m2_source[0] + MET1_ALONG + VIA1_PITCH]
    vdd_ys = [pin_top - SUPPLY_PIN // 2 - VIA1_PITCH // 2, pin_top - SUPPLY_PIN // 2 + VIA1_PITCH // 2]
    jumper(canvas, vdd_xs, y_of(m2_source), vdd_ys[-1], land_high=False)
    canvas.box(tech.MET2, vdd_xs[0] - MET2_VIA2, vdd_ys[0] - MET2_VIA2, vdd_xs[-1] + MET2_VIA2, vdd_ys[-1] + MET2_VIA2)
    for x in vdd_xs:
        for y in vdd_ys:
            canvas.cut(tech.VIA2, x, y, VIA2)

    # buses
    out_left = min(out_xs) - MET1_ALONG
    cc_left = cc.bbox.left
    buses = {"out": canvas.box(tech.MET1, out_left, out_bus_y[0], cc_left - CC_STACK_SPACE + MET1_ALONG, out_bus_y[1])}
    x_bus_xs = [_middle(sinks_x)[0], _middle(sinks_x)[0] + 2 * VIA1_PITCH, _middle(rz_b)[0], gate_x]
    buses["x"] = canvas.box(tech.MET1, min(x_bus_xs) - MET1_ALONG, x_bus_y[0], max(x_bus_xs) + MET1_ALONG, x_bus_y[1])

    # out onto Cc's bottom plate
    tab_x = cc_left - CC_STACK_SPACE
    stack(canvas, tab_x, [out_y - VIA1_PITCH // 2, out_y + VIA1_PITCH // 2], tech.MET3)
    canvas.box(tech.MET3, tab_x - UPPER_PAD, out_y - VIA1_PITCH // 2 - UPPER_PAD, cc_left + 200,
               out_y + VIA1_PITCH // 2 + UPPER_PAD)
    pin_right = inner[2] + RING_MARGIN
    out_pin = (cc.bbox.right - 200, out_y - OUT_PIN_HALF, pin_right, out_y + OUT_PIN_HALF)
    ports.add("out", tech.MET3, _pin(canvas, tech.MET3, tech.MET3_PIN, tech.MET3_LABEL, "out", out_pin))

    # comp on met4, Rz to Cc's top plate
    comp_x, comp_y = _middle(rz_a)
    stack(canvas, comp_x, [comp_y], tech.MET4)
    arm = track["cc", "comp"][0]
    arm_x = _middle(arm)[0]
    canvas.box(tech.MET4, comp_x - UPPER_PAD, comp_y - UPPER_PAD, arm_x + UPPER_PAD, comp_y + UPPER_PAD)
    canvas.box(tech.MET4, arm[0], comp_y - UPPER_PAD, arm[2], arm[1] + UPPER_PAD)
    cc_vdd_arm = track["cc_vdd", "comp"][0]
    canvas.box(tech.MET4, cc_vdd_arm[0], arm[3] - UPPER_PAD, cc_vdd_arm[2], cc_vdd_arm[1] + UPPER_PAD)

    # vdd stripe onto Cc_vdd's bottom plate
    canvas.box(tech.MET3, vdd_pin[2] - UPPER_PAD, min(vdd_pin[1], cc_vdd.bbox.top - 2 * UPPER_PAD),
               cc_vdd.bbox.left + 2 * UPPER_PAD, vdd_pin[3])

    # ibias pin
    pin_bottom = -RING_MARGIN
    ibias_x = sinks_ibias_gate[2] - 2 * MET1_ALONG
    jumper(canvas, [ibias_x], pin_bottom, y_of(sinks_ibias_gate), land_low=False)
    ports.add("ibias", tech.MET2, _pin(canvas, tech.MET2, tech.MET2_PIN, tech.MET2_LABEL, "ibias",
                                       (ibias_x - MET2_ACROSS, pin_bottom, ibias_x + MET2_ACROSS, pin_bottom + PIN)))

    # block ring and its ties
    outer, bars = draw_ring(canvas, "p", inner)
    bottom_strip = tie_strip(canvas, bars["bottom"], "vss", label=False).first("vss").box
    top_strip = tie_strip(canvas, bars["top"], "vss", label=False).first("vss").box

    # vss stripe on the bottom edge, short of the ibias pin, on stacks from the bottom tie strip
    vss_pin = (outer[0], pin_bottom, ibias_x - MET2_ACROSS - SUPPLY_CLEARANCE, pin_bottom + SUPPLY_PIN)
    ports.add("vss", tech.MET3, _pin(canvas, tech.MET3, tech.MET3_PIN, tech.MET3_LABEL, "vss", vss_pin))
    strip_y = y_of(bottom_strip)
    reach = (vss_pin[0] + UPPER_PAD, strip_y, vss_pin[2] - UPPER_PAD, strip_y)
    for x in _spread(reach, 4, avoid=[sinks_strip[0] + MET1_ALONG]):
        stack(canvas, x, [strip_y], tech.MET3)
    for strip in (sinks_strip, track["rz", "vss"][0]):
        x = strip[0] + MET1_ALONG
        canvas.box(tech.MET1, x - MET1_ALONG, bottom_strip[1], x + MET1_ALONG, strip[3])
    for name in ("m1", "m2"):
        strip = track[name, "vss"][0]
        x = strip[0] + MET1_ALONG
        canvas.box(tech.MET1, x - MET1_ALONG, strip[1], x + MET1_ALONG, top_strip[3])
    return ports, buses


def _spread(box, count, avoid=(), clearance=2 * VIA1_PITCH):
    """`count` via positions spread evenly along a track, each kept clear of the x values in avoid."""
    left, right = box[0] + MET1_ALONG, box[2] - MET1_ALONG
    step = (right - left) // (count + 1)
    chosen = []
    for index in range(1, count + 1):
        x = snap(left + index * step)
        while any(abs(x - other) < clearance for other in list(avoid) + chosen):
            x += VIA1_PITCH
        chosen.append(min(x, right))
    return chosen


def _pin(canvas, metal, pin, label, name, box):
    canvas.pin(metal, pin, label, name, box)
    return box


def block_rings(sizes=None):
    """The rings the ring check asks of the block, from a drawing of it."""
    return draw_block(new_layout(), sizes).rings
