"""Wiring capacitance of a net worked out by hand from its drawn shapes, to hold Magic's
extraction against: area and fringe to the substrate, crossings over or under other nets,
side walls beside them, and the n-well under the net.

The unit values are the typical ones of the kit's Magic technology file, in aF/um2 for areas
and aF/um for edges. A side wall couples as cap / (spacing + offset) per um of facing edge."""

import re
from dataclasses import dataclass

import klayout.db as db

from .. import tech

AREA = {"poly": 106.13, "li": 36.99, "met1": 25.78, "met2": 17.5, "met3": 12.37}
FRINGE = {"poly": 55.27, "li": 40.70, "met1": 40.57, "met2": 37.76, "met3": 40.99}
CROSSING = {("li", "met1"): 114.20, ("li", "met2"): 37.56, ("met1", "met2"): 133.86}
SIDE_WALL = {"li": (25.5, 0.14), "met1": (44.0, 0.25), "met2": (50.0, 0.3), "met3": (74.0, 0.40)}
NWELL_AREA = 120.0
SIDE_REACH = 1000  # nm; a side wall further off adds under 0.1 aF/um

LAYERS = {"poly": tech.POLY, "licon": tech.LICON1, "li": tech.LI1, "mcon": tech.MCON, "met1": tech.MET1,
          "via": tech.VIA, "met2": tech.MET2, "via2": tech.VIA2, "met3": tech.MET3}
CHAIN = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


class CapacitanceError(Exception):
    """The estimate or the extracted figure could not be had."""


@dataclass(frozen=True)
class Estimate:
    area: float       # F, area and fringe to the substrate
    crossings: float  # F, to other nets above or below
    side_walls: float
    well: float

    @property
    def total(self):
        return self.area + self.crossings + self.side_walls + self.well


def hand_estimate(layout, cell, layer, point):
    """The capacitance of the net under `point` (nm) on `layer`, one of the names in LAYERS.

    Gate poly over diffusion belongs to the device and a resistor's body to the resistor, so
    neither is wire. met4 is left out, because via3 onto a MIM's top plate is no joint to met3."""
    def region(layer_pair):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer_pair)))

    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    made = {name: extraction.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items() if name != "poly"}
    wire_poly = region(tech.POLY) - region(tech.DIFF) - region(tech.POLY_RES)
    extraction.register(wire_poly, "poly")
    made["poly"] = wire_poly
    nwell = extraction.make_layer(layout.layer(*tech.NWELL), "nwell")
    tap = extraction.make_layer(layout.layer(*tech.TAP), "tap")
    for name in CHAIN:
        extraction.connect(made[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        extraction.connect(made[lower], made[upper])
    extraction.connect(nwell)
    extraction.connect(tap)
    extraction.connect(tap, nwell)
    extraction.connect(tap, made["licon"])
    extraction.extract_netlist()

    net = extraction.probe_net(made[layer], db.DPoint(point[0] * layout.dbu, point[1] * layout.dbu))
    if net is None:
        raise CapacitanceError(f"nothing on {layer} at {point}")
    mine = {name: extraction.shapes_of_net(net, made[name], True).merged() for name in AREA}

    area = sum(mine[name].area() * 1e-6 * AREA[name] + mine[name].perimeter() * 1e-3 * FRINGE[name]
               for name in AREA)
    others = {name: region(LAYERS[name]).merged() - mine[name] for name in ("li", "met1", "met2", "met3")}
    crossings = sum(((mine[low] & others[high]).area() + (mine[high] & others[low]).area()) * 1e-6 * cap
                    for (low, high), cap in CROSSING.items())
    side_walls = 0.0
    for name, (cap, offset) in SIDE_WALL.items():
        for pair in mine[name].separation_check(others[name], SIDE_REACH, False, db.Metrics.Projection).each():
            facing = (pair.first.length() + pair.second.length()) / 2 * 1e-3
            side_walls += facing * cap / (pair.distance() * 1e-3 + offset)
    well = extraction.shapes_of_net(net, nwell, True).merged().area() * 1e-6 * NWELL_AREA
    return Estimate(area * 1e-18, crossings * 1e-18, side_walls * 1e-18, well * 1e-18)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def extracted(text, net):
    """The sum of every capacitor of a flat extracted netlist with a terminal on `net` or on
    one of its pieces (NET__...)."""
    total, found = 0.0, 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4 or not re.fullmatch(NUMBER, words[3]):
            raise CapacitanceError(f"line {number}: cannot read a capacitor from {line.strip()!r}")
        if any(re.fullmatch(rf"{re.escape(net)}(__\w+)?", node) for node in words[1:3]):
            total += float(words[3])
            found += 1
    if not found:
        raise CapacitanceError(f"no capacitor touches {net}")
    return total


def agree(measured, estimate, tolerance):
    """True when the extracted figure is within `tolerance` (a fraction) of the estimate."""
    if estimate <= 0:
        raise CapacitanceError(f"the estimate is {estimate}, not a capacitance")
    return abs(measured / estimate - 1) <= tolerance
