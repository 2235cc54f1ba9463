"""The delay line eis_delay_line and its stage eis_dl_stage, from the size table."""

from dataclasses import dataclass, replace

import klayout.db as db

from .. import tech
from ..devices.mos import plan_row
from ..errors import DesignRuleError
from ..layout import Canvas, Ports
from ..netlist import Subckt
from ..primitives.device_array import ArrayPlan, draw_array, ring_plan
from ..primitives.guard_ring import RingPlan, draw_ring, tie_strip
from ..sizing.delay_line import STAGES, load_sizes
from ..sizing.ssf import SizingError
from .common import MET1_ACROSS, MET1_ALONG, MET2_ACROSS, jumper, landing, strip_labels
from .ssf import MET2_VIA2, UPPER_PAD, VIA2

NAME = "eis_delay_line"
STAGE = "eis_dl_stage"
TAPS = tuple(f"t{index}" for index in range(1, STAGES + 1))
PORTS = ("vdd", "vss", "in", "vctrl", *TAPS)
STAGE_PORTS = ("a", "y", "vctrl", "vbp", "vdd", "vss")

# stage inputs and outputs
INPUTS = ("in", *TAPS)
OUTPUTS = (*TAPS, "dummy")

# drain, gate, source, body
STAGE_DEVICES = (
    ("starve_p", ("sp", "vbp", "vdd", "vdd")),
    ("inverter_p", ("y", "a", "sp", "vdd")),
    ("inverter_n", ("y", "a", "sn", "vss")),
    ("starve_n", ("sn", "vctrl", "vss", "vss")),
)
BIAS_DEVICES = (
    ("replica_n", ("vbp", "vctrl", "vss", "vss")),
    ("diode_p", ("vbp", "vbp", "vdd", "vdd")),
)


def stage_subckt(sizes=None):
    """One stage as it is laid out, dummy fingers included."""
    return _columns_subckt(STAGE, STAGE_PORTS, stage_columns(sizes or load_sizes()))


def stage_nets(index):
    """The line's nets for stage `index` (1 to 9), with sp and sn numbered after it."""
    return {"a": INPUTS[index - 1], "y": OUTPUTS[index - 1], "sp": f"sp{index}", "sn": f"sn{index}"}


def line_subckt(sizes=None):
    """The whole line flat, as it is laid out, dummy fingers included."""
    return _columns_subckt(NAME, PORTS, line_columns(sizes or load_sizes()))


def _columns_subckt(name, ports, columns):
    subckt = Subckt(name, ports)
    for column in columns:
        for role, plan in column.plans.items():
            _row_devices(subckt, plan.row, column.nets, ROLE_NETS[role][0])
    return subckt


def _row_devices(subckt, row, nets, source):
    """One device per finger, the dummies included, each with its body on the array's rail."""
    body = "vdd" if row.polarity == "p" else "vss"
    for index, gate in enumerate(row.gates):
        left, right = row.diffusions[index], row.diffusions[index + 1]
        finger_source, drain = (right, left) if right == source and left != source else (left, right)
        subckt.device(row.model, nets.get(drain, drain), nets.get(gate or row.dummy_gate, gate or row.dummy_gate),
                      nets.get(finger_source, finger_source), body, w=row.w, l=row.l)


# Layout

# rows from the bottom
ROWS = ("starve_n", "inverter_n", "inverter_p", "starve_p")

# bias devices in the starving rows
BIAS_ROLES = {"starve_n": "replica_n", "starve_p": "diode_p"}

# source, gate and drain tracks
ROLE_NETS = {
    "starve_n": ("vss", "vctrl", "sn"),
    "inverter_n": ("sn", "a", "y"),
    "inverter_p": ("sp", "a", "y"),
    "starve_p": ("vdd", "vbp", "sp"),
    "replica_n": ("vss", "vctrl", "vbp"),
    "diode_p": ("vdd", "vbp", "vbp"),
}

# spacing
CELL_GAP = 1000
ROW_GAP = 1000
LINK_GAP = 1600       # room for the met3 links
RING_MARGIN = 600
STRAP_MARGIN = 800    # block ring to supply strap
PIN = 600

# jumper offsets in a column
A_X, Y_X, S_X = -1000, 0, 1000
TAP_HALF = 250


@dataclass(frozen=True)
class Column:
    """One column of the line: its stage (0 for the bias column), its place along the row,
    its array plans by role and its track names mapped to the line's nets."""

    index: int
    position: int
    plans: dict
    nets: dict


def role_plan(name, device, role, kit=tech.KIT):
    """An array of one device of the size table, with a dummy finger at each end of its row.
    A dummy's gate is on the array's rail (vss or vdd), which its ring carries."""
    source, gate, drain = ROLE_NETS[role]
    well = tech.DEVICES[device.kind]["polarity"] == "p"
    rail = "vdd" if well else "vss"
    inner = [source if index % 2 == 0 else drain for index in range(device.fingers + 1)]
    gates = [None] + [gate] * device.fingers + [None]
    diffusions = [inner[0]] + inner + [inner[-1]]
    row = plan_row(device.kind, device.w, device.l, gates, diffusions, rail, kit)
    return ArrayPlan(name, row, 1, rail, well)


def line_columns(sizes=None):
    """The bias column and one column for each stage, the dummy included. The replica and the
    diode sit in the starving devices' rows, where the rails run straight through them, so each
    must be the same device as its row's."""
    sizes = sizes or load_sizes()
    for role, bias in BIAS_ROLES.items():
        if getattr(sizes, bias) != getattr(sizes, role):
            raise DesignRuleError(bias, getattr(sizes, bias),
                                  f"the layout puts {bias} in the row of {role}, so it must be the same device "
                                  f"({getattr(sizes, role)})")
    columns = [Column(0, 0, {role: role_plan(f"{NAME}_{BIAS_ROLES[role]}", getattr(sizes, BIAS_ROLES[role]),
                                             BIAS_ROLES[role])
                             for role in ("starve_n", "starve_p")}, {})]
    plans = stage_plans(sizes, NAME)
    for index in range(1, sizes.count + sizes.dummies + 1):
        columns.append(Column(index, index, plans, stage_nets(index)))
    return columns


def stage_plans(sizes, prefix):
    return {role: role_plan(f"{prefix}_{role}", getattr(sizes, role), role) for role in ROWS}


def stage_columns(sizes=None):
    """The stage alone, its nets named as its ports."""
    sizes = sizes or load_sizes()
    return [Column(1, 0, stage_plans(sizes, STAGE), {})]


@dataclass(frozen=True)
class Drawing:
    """The drawn line: its flat cell, pins, the rings the ring check asks for and each array's box."""

    cell: db.Cell
    ports: Ports
    rings: tuple
    parts: dict


def _box(box):
    return (box.left, box.bottom, box.right, box.top)


def _shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def draw_line(layout, sizes=None):
    """Draw eis_delay_line flat, with its pins on metal at the block's edges."""
    return _draw(layout, NAME, line_columns(sizes or load_sizes()))


def draw_stage(layout, sizes=None):
    """Draw eis_dl_stage flat, one stage column in a ring of its own, with vbp as a pin."""
    return _draw(layout, STAGE, stage_columns(sizes or load_sizes()))


def _draw(layout, name, columns):
    canvas = Canvas(layout, name)
    alone = columns[0].index != 0  # the stage cell
    stage = next(column for column in columns if column.index != 0)

    # one cell per array plan
    drawn = {}
    for column in columns:
        for plan in column.plans.values():
            if plan.name not in drawn:
                cell, ports = draw_array(layout, plan, tie_body=True)
                strip_labels(layout, cell)
                drawn[plan.name] = (cell, ports)

    # row heights and column pitch
    boxes = {role: drawn[stage.plans[role].name][0].bbox() for role in ROWS}
    width = max(box.width() for box in boxes.values())
    pitch = width + CELL_GAP
    x_first = RING_MARGIN + STRAP_MARGIN + width // 2 + CELL_GAP
    bottoms, y = {}, RING_MARGIN
    for role in ROWS:
        bottoms[role] = y
        y += boxes[role].height() + (LINK_GAP if role == "inverter_n" else ROW_GAP)
    rows_top = y - ROW_GAP

    # arrays centred in their columns
    placed = []  # (column, role, offset, ports)
    parts = {}
    for column in columns:
        middle = x_first + column.position * pitch
        for role, plan in column.plans.items():
            cell, ports = drawn[plan.name]
            box = boxes[role]
            dx, dy = middle - box.center().x, bottoms[role] - box.bottom
            canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(dx, dy))))
            placed.append((column, role, (dx, dy), ports))
            label = BIAS_ROLES[role] if column.index == 0 else f"stage {column.index} {role}"
            parts[label] = _shift(_box(box), dx, dy)

    def track(column, role, name, lowest=False):
        for placed_column, placed_role, (dx, dy), ports in placed:
            if placed_column is column and placed_role == role:
                found = [port.box for port in ports.named(name)]
                box = min(found, key=lambda box: box[1]) if lowest else found[-1]
                return _shift(box, dx, dy)
        raise KeyError((column.index, role, name))

    last = columns[-1]
    x_vdd = RING_MARGIN + STRAP_MARGIN // 2
    x_vss = x_first + (last.position + 1) * pitch + STRAP_MARGIN // 2
    right = x_vss + STRAP_MARGIN // 2 + RING_MARGIN
    top = rows_top + RING_MARGIN
    inner = (0, 0, right, top)
    ports = Ports()

    # rails along the line
    def rail(box, left, right_end):
        canvas.box(tech.MET1, left, box[1], right_end, box[3])
        return (box[1] + box[3]) // 2

    first = columns[0]
    rail_left, rail_right = x_vdd - MET1_ALONG, x_vss + MET1_ALONG
    vss_rails = [rail(track(stage, role, "vss", lowest=True), rail_left, rail_right) for role in ROWS]
    vss_rails.append(rail(track(stage, "starve_n", "vss"), rail_left, rail_right))
    vdd_rails = [rail(track(stage, "inverter_p", "vdd"), rail_left, rail_right),
                 rail(track(stage, "starve_p", "vdd"), rail_left, rail_right)]
    vctrl_box = track(stage, "starve_n", "vctrl")
    rail(vctrl_box, -RING_MARGIN, rail_right)
    ports.add("vctrl", tech.MET1, _pin(canvas, tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, "vctrl",
                                       (-RING_MARGIN, vctrl_box[1], -RING_MARGIN + PIN, vctrl_box[3])))
    vbp_box = track(stage, "starve_p", "vbp")
    if alone:
        vbp_y = rail(vbp_box, -RING_MARGIN, x_first + pitch // 2)
        ports.add("vbp", tech.MET1, _pin(canvas, tech.MET1, tech.MET1_PIN, tech.MET1_LABEL, "vbp",
                                         (-RING_MARGIN, vbp_box[1], -RING_MARGIN + PIN, vbp_box[3])))
    else:
        vbp_y = rail(vbp_box, x_first - pitch // 2, x_first + last.position * pitch + pitch // 2)
        # vbp gets a label but no pin, because the benches reach it by name.
        canvas.label(tech.MET1_LABEL, "vbp", x_first + pitch // 2, vbp_y)

        # replica drain to vbp
        x = x_first + A_X
        jumper(canvas, [x], _middle_y(track(first, "starve_n", "vbp")), vbp_y)
        for box in (track(first, "starve_n", "vbp"), vbp_box):
            _reach(canvas, box, x)

    # the stages
    link_y = (bottoms["inverter_n"] + boxes["inverter_n"].height() + bottoms["inverter_p"]) // 2
    for column in columns:
        if column.index == 0:
            continue
        middle = x_first + column.position * pitch
        joins = ((S_X, ("starve_n", "sn"), ("inverter_n", "sn")),
                 (Y_X, ("inverter_n", "y"), ("inverter_p", "y")),
                 (A_X, ("inverter_n", "a"), ("inverter_p", "a")),
                 (S_X, ("inverter_p", "sp"), ("starve_p", "sp")))
        for offset, low, high in joins:
            x = middle + offset
            low_box, high_box = track(column, *low), track(column, *high)
            for box in (low_box, high_box):
                _reach(canvas, box, x)
            jumper(canvas, [x], _middle_y(low_box), _middle_y(high_box))

        # met3 link and tap
        y_x, next_a = middle + Y_X, middle + pitch + A_X
        _via2(canvas, y_x, link_y)
        if column is not last:
            _via2(canvas, next_a, link_y)
        canvas.box(tech.MET3, y_x - UPPER_PAD, link_y - UPPER_PAD, next_a + UPPER_PAD, link_y + UPPER_PAD)
        net = column.nets.get("y", "y")
        if net in TAPS or alone:
            canvas.box(tech.MET3, y_x - TAP_HALF, link_y, y_x + TAP_HALF, top + RING_MARGIN)
            ports.add(net, tech.MET3, _pin(canvas, tech.MET3, tech.MET3_PIN, tech.MET3_LABEL, net,
                                           (y_x - TAP_HALF, top + RING_MARGIN - PIN, y_x + TAP_HALF, top + RING_MARGIN)))

    # input from the left edge
    a_x = x_first + stage.position * pitch + A_X
    a_net = stage.nets.get("a", "a")
    _via2(canvas, a_x, link_y)
    canvas.box(tech.MET3, -RING_MARGIN, link_y - UPPER_PAD, a_x + UPPER_PAD, link_y + UPPER_PAD)
    ports.add(a_net, tech.MET3, _pin(canvas, tech.MET3, tech.MET3_PIN, tech.MET3_LABEL, a_net,
                                     (-RING_MARGIN, link_y - UPPER_PAD, -RING_MARGIN + PIN, link_y + UPPER_PAD)))

    # vdd strap and pin
    jumper(canvas, [x_vdd], min(vdd_rails), max(vdd_rails))
    canvas.box(tech.MET2, x_vdd - MET2_ACROSS, max(vdd_rails), x_vdd + MET2_ACROSS, top + RING_MARGIN)
    ports.add("vdd", tech.MET2, _pin(canvas, tech.MET2, tech.MET2_PIN, tech.MET2_LABEL, "vdd",
                                     (x_vdd - MET2_ACROSS, top + RING_MARGIN - PIN, x_vdd + MET2_ACROSS,
                                      top + RING_MARGIN)))

    # block ring and vss strap
    _, bars = draw_ring(canvas, "p", inner)
    bottom_strip = tie_strip(canvas, bars["bottom"], "vss").first("vss").box
    top_strip = tie_strip(canvas, bars["top"], "vss", label=False).first("vss").box
    ports.add("vss", tech.MET1, bottom_strip)
    strap_ys = sorted(vss_rails + [_middle_y(bottom_strip), _middle_y(top_strip)])
    for y in (_middle_y(bottom_strip), _middle_y(top_strip)):
        canvas.box(tech.MET1, x_vss - MET1_ALONG, y - MET1_ACROSS, x_vss + MET1_ALONG, y + MET1_ACROSS)
    jumper(canvas, [x_vss], strap_ys[0], strap_ys[-1])
    for y in strap_ys[1:-1]:
        landing(canvas, [x_vss], y)

    layout.flatten(canvas.cell.cell_index(), -1, True)

    rings = []
    for column, role, (dx, dy), _ in placed:
        plan = column.plans[role]
        within = _shift(_box(boxes[role]), dx, dy)
        owner = BIAS_ROLES[role] if column.index == 0 else f"stage {column.index} {role}"
        rings += [replace(ring, within=within, owner=owner) for ring in ring_plan(plan)]
    rings.append(RingPlan("p", "vss", ("diffusion", "n-tap ring"), owner="the block"))
    if alone:
        parts = {name.replace("stage 1 ", ""): box for name, box in parts.items()}
    return Drawing(canvas.cell, ports, tuple(rings), parts)


def _middle_y(box):
    return (box[1] + box[3]) // 2


def _reach(canvas, box, x):
    """Lengthen a met1 track along its own height so that a via at x lands on it."""
    left, right = min(box[0], x - MET1_ALONG), max(box[2], x + MET1_ALONG)
    if (left, right) != (box[0], box[2]):
        canvas.box(tech.MET1, left, box[1], right, box[3])


def _via2(canvas, x, y):
    canvas.box(tech.MET2, x - MET2_VIA2, y - MET2_VIA2, x + MET2_VIA2, y + MET2_VIA2)
    canvas.cut(tech.VIA2, x, y, VIA2)
    canvas.box(tech.MET3, x - UPPER_PAD, y - UPPER_PAD, x + UPPER_PAD, y + UPPER_PAD)


def _pin(canvas, metal, pin, label, name, box):
    canvas.pin(metal, pin, label, name, box)
    return box
