"""MIM capacitor units, cap_mim_m3_1: capm on a met3 bottom plate, via3 up to a met4 top plate."""

from dataclasses import dataclass

from .. import tech
from ..errors import DesignRuleError
from ..layout import Canvas, Ports, cut_positions, snap
from ..netlist import Subckt

VIA3 = tech.dbu(tech.VIA3_1_SIZE)
VIA3_SPACE = tech.dbu(tech.VIA3_2_SPACE)
VIA3_INSET = tech.dbu(tech.CAPM_4_VIA3_ENCLOSE)
UNIT_GAP = tech.dbu(tech.CAPM_2A_SPACE)

# Magic counts met4 over met3 as coupling even where capm lies between them, so a full met4
# plate over a 10 um unit reads about 5 % high after extraction. We contact the top plate with
# a met4 cross of one via3 row and one via3 column instead, which costs under 2 %.
ARM_HALF = max(VIA3 + 2 * tech.dbu(tech.MET4_3_VIA3_ENCLOSE), tech.dbu(tech.MET4_1_WIDTH)) // 2
ARM_INSET = tech.dbu(tech.CAPM_4_VIA3_ENCLOSE - tech.MET4_3_VIA3_ENCLOSE)

# The met3 margin around the capms holds the via3 that ties a dummy's top plate down
# (capm.5, the cut, via3.5), and the bottom pin in its lower left corner.
MARGIN = max(tech.dbu(tech.CAPM_5_VIA3_SPACE + tech.VIA3_1_SIZE + tech.VIA3_5_MET3_ENCLOSE_ADJACENT),
             tech.dbu(tech.CAPM_3_MET3_ENCLOSE))
BOTTOM_PIN = 300


@dataclass(frozen=True)
class Unit:
    capm: tuple        # (left, bottom, right, top) in nm
    x: int             # centre line of the vertical arm
    y: int             # centre line of the horizontal arm
    vertical: tuple    # met4 arms
    horizontal: tuple
    via_y: tuple       # via3 centres along the vertical arm


def check_size(w, l, kit=tech.KIT):
    tech.check_kit(kit)
    for what, value in (("width", w), ("length", l)):
        tech.check_min("mim.min_side", value, tech.MIM_MIN_SIDE, f"capm {what}")
        if tech.nm(value) > tech.dbu(tech.MIM_MAX_SIDE):
            raise DesignRuleError("mim.max_side", value,
                                  f"capm {what} is above the kit's maximum of {tech.MIM_MAX_SIDE} um")


def draw_unit(canvas, left, bottom, width, length):
    """capm of width x length nm with its lower left corner at (left, bottom), and the met4
    cross over a via3 row and column that contacts it."""
    right, top = left + width, bottom + length
    canvas.box(tech.CAPM, left, bottom, right, top)
    via_x = cut_positions(left, right, VIA3, VIA3_SPACE, VIA3_INSET)
    via_y = cut_positions(bottom, top, VIA3, VIA3_SPACE, VIA3_INSET)
    x, y = via_x[len(via_x) // 2], via_y[len(via_y) // 2]
    for cut_y in via_y:
        canvas.cut(tech.VIA3, x, cut_y, VIA3)
    for cut_x in via_x:
        if cut_x != x:
            canvas.cut(tech.VIA3, cut_x, y, VIA3)
    vertical = canvas.box(tech.MET4, x - ARM_HALF, bottom + ARM_INSET, x + ARM_HALF, top - ARM_INSET)
    horizontal = canvas.box(tech.MET4, left + ARM_INSET, y - ARM_HALF, right - ARM_INSET, y + ARM_HALF)
    return Unit((left, bottom, right, top), x, y, vertical, horizontal, tuple(via_y))


def bottom_plate(canvas, width, height):
    return canvas.box(tech.MET3, 0, 0, width, height)


def label_plates(canvas, unit):
    """Pins: top on the vertical arm of `unit`, bottom on the met3 margin's lower left corner,
    which no capm covers."""
    ports = Ports()
    canvas.box(tech.MET4_PIN, *unit.vertical)
    # between the first two vias of the arm, on met4 alone
    canvas.label(tech.MET4_LABEL, "top", unit.x, snap((unit.via_y[0] + unit.via_y[1]) // 2))
    ports.add("top", tech.MET4, unit.vertical)

    box = (0, 0, BOTTOM_PIN, BOTTOM_PIN)
    canvas.pin(tech.MET3, tech.MET3_PIN, tech.MET3_LABEL, "bottom", box)
    ports.add("bottom", tech.MET3, box)
    return ports


def cap_mim_m3_1(layout, name, w, l, kit=tech.KIT):
    """One cap_mim_m3_1 with a capm of w x l um. Returns the cell and its ports, top (met4)
    and bottom (met3)."""
    check_size(w, l, kit)
    width, length = tech.nm(w), tech.nm(l)
    canvas = Canvas(layout, name)
    unit = draw_unit(canvas, MARGIN, MARGIN, width, length)
    bottom_plate(canvas, width + 2 * MARGIN, length + 2 * MARGIN)
    return canvas.cell, label_plates(canvas, unit)


def device_line(index, top, bottom, w, l):
    return f"XC{index} {top} {bottom} {tech.MIM_MODEL} w={w:.6g} l={l:.6g}"


def unit_subckt(name, w, l):
    subckt = Subckt(name, ["top", "bottom"])
    subckt.lines.append(device_line(0, "top", "bottom", w, l))
    return subckt
