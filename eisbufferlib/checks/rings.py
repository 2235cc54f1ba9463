"""Guard-ring check: every ring of each cell's plan, looked for in its built GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import cells, tech
from ..connectivity import ConnectivityError, labelled_taps, labels_at
from ..views import RingPlanError, read_rings

MAX_LICON_GAP = 1000  # nm of bar with no licon


class RingCheckError(Exception):
    """The check could not run: a missing or unreadable file, or a cell it does not know."""


@dataclass
class Drawn:
    polygon: object
    kind: str
    nets: list


@dataclass
class Result:
    cell: str
    plan: object
    problems: list
    detail: str = ""

    @property
    def passed(self):
        return not self.problems

    def line(self):
        ring = f"{self.cell} {self.plan.kind}-tap ring ({self.plan.net})"
        if self.plan.owner:
            ring += f" of {self.plan.owner}"
        if self.passed:
            return f"PASS {ring}: {self.detail}"
        return f"FAIL {ring}: {'; '.join(self.problems)}"


def load(path, name):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path}: cannot read it as GDS ({str(error).strip()})") from None
    if not layout.has_cell(name):
        raise RingCheckError(f"{path}: has no cell {name}")
    return layout, layout.cell(name)


def check_cell(layout, cell, plan):
    """One Result for each planned ring, in the plan's order."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    taps = region(tech.TAP)
    implants = {"n": region(tech.NSDM), "p": region(tech.PSDM)}
    well = region(tech.NWELL)
    licons = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LICON1)))
    li = region(tech.LI1)
    diffusion = region(tech.DIFF)
    try:
        extraction, layers, names = labelled_taps(layout, cell)
    except ConnectivityError as error:
        raise RingCheckError(f"{cell.name}: {error}") from None

    drawn = []
    for polygon in taps.each():
        shape = db.Region(polygon)
        kinds = [kind for kind, implant in implants.items() if (shape - implant).is_empty()]
        nets = labels_at(layout, extraction, layers, names, polygon)
        drawn.append(Drawn(polygon, kinds[0] if len(kinds) == 1 else "", nets))
    n_rings = db.Region()
    for ring in drawn:
        if ring.kind == "n" and ring.polygon.holes() == 1:
            n_rings.insert(ring.polygon)

    results = []
    for wanted in plan:
        on_net = [ring for ring in drawn if wanted.net in ring.nets]
        if wanted.within is not None:
            box = db.Box(*wanted.within)
            on_net = [ring for ring in on_net if box.contains(ring.polygon.bbox().p1)
                      and box.contains(ring.polygon.bbox().p2)]
        loops = [ring for ring in on_net if ring.polygon.holes() == 1]
        if not loops:
            results.append(Result(cell.name, wanted, [_no_loop(wanted, on_net)]))
            continue
        found = [Result(cell.name, wanted, *_judge(ring, wanted, well, licons, li, diffusion, n_rings))
                 for ring in loops]
        results.append(min(found, key=lambda result: len(result.problems)))
    return results


def _no_loop(wanted, on_net):
    if not on_net:
        return f"no tap reaches a {wanted.net} label"
    holes = sorted({ring.polygon.holes() for ring in on_net})
    return (f"no closed loop of tap on {wanted.net}: {len(on_net)} piece(s) of tap, "
            f"with {' or '.join(str(count) for count in holes)} hole(s)")


def _judge(ring, wanted, well, licons, li, diffusion, n_rings):
    problems = []
    polygon = ring.polygon
    shape = db.Region(polygon)
    if ring.kind != wanted.kind:
        problems.append(f"its implant is {ring.kind or 'mixed or missing'}, the plan asks for {wanted.kind}")
    in_well = (shape - well).is_empty()
    if wanted.kind == "n" and not in_well:
        problems.append("it is not inside an n-well")
    if wanted.kind == "p" and not (shape & well).is_empty():
        problems.append("it overlaps an n-well")
    others = [net for net in ring.nets if net != wanted.net]
    if others:
        problems.append(f"it is also on {', '.join(others)}")

    hull = db.Polygon([point for point in polygon.each_point_hull()])
    hole = db.Polygon([point for point in polygon.each_point_hole(0)])
    if not (hull.is_box() and hole.is_box()):
        problems.append("it is not a rectangular ring")
        return problems, ""
    count = 0
    for side, bar, along in _bars(hull.bbox(), hole.bbox()):
        inside = [box for box in (cut.bbox() for cut in licons.each()) if bar.contains(box.p1) and bar.contains(box.p2)]
        count += len(inside)
        gap = _largest_gap(bar, inside, along)
        if gap > MAX_LICON_GAP:
            problems.append(f"its {side} bar has {gap / 1000:g} um without a licon")
        bare = db.Region([db.Box(box) for box in inside]) - li
        if not bare.is_empty():
            problems.append(f"its {side} bar has licons without li")

    held = db.Region(hole)
    guarded = []
    for what in wanted.guards:
        target = diffusion if what == "diffusion" else n_rings
        if wanted.within is not None:
            target = target & db.Region(db.Box(*wanted.within))
        if target.is_empty():
            problems.append(f"the cell has no {what} for it to guard")
        elif not (target - held).is_empty():
            problems.append(f"its hole does not hold the {what}")
        else:
            guarded.append(what)
    size = hull.bbox()
    detail = (f"{size.width() / 1000:g} x {size.height() / 1000:g} um, {count} licons"
              + (f", holds the {' and '.join(guarded)}" if guarded else ""))
    return problems, detail


def _bars(outer, hole):
    """The four bars of a rectangular ring; bottom and top take the corners."""
    return [
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x"),
        ("top", db.Box(outer.left, hole.top, outer.right, outer.top), "x"),
        ("left", db.Box(outer.left, hole.bottom, hole.left, hole.top), "y"),
        ("right", db.Box(hole.right, hole.bottom, outer.right, hole.top), "y"),
    ]


def _largest_gap(bar, cuts, along):
    """Longest stretch of the bar, along its length, that no licon covers."""
    if along == "x":
        start, end = bar.left, bar.right
        spans = sorted((box.left, box.right) for box in cuts)
    else:
        start, end = bar.bottom, bar.top
        spans = sorted((box.bottom, box.top) for box in cuts)
    largest, reached = 0, start
    for low, high in spans:
        largest = max(largest, low - reached)
        reached = max(reached, high)
    return max(largest, end - reached)


def check_file(path, name, plan=None):
    """Check a built GDS against a plan, by default the ring plan the build wrote beside it."""
    layout, cell = load(path, name)
    if plan is None:
        try:
            plan = read_rings(Path(path).with_name(f"{name}.rings.json"))
        except RingPlanError as error:
            raise RingCheckError(str(error)) from None
    return check_cell(layout, cell, plan) if plan else []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eisbufferlib.checks.rings",
                                     description="Check the guard rings of built cells against the ring plans "
                                                 "written beside them.")
    parser.add_argument("--gds", default="build/gds", help="folder of the built GDS files and ring plans")
    parser.add_argument("names", nargs="*", help="cells to check (default: every signed-off cell)")
    args = parser.parse_args(argv)

    failed = 0
    for name in args.names or cells.CELLS + cells.BLOCKS:
        try:
            results = check_file(Path(args.gds) / f"{name}.gds", name)
            if name in cells.FIXED and tuple(result.plan for result in results) != tuple(cells.rings(name)):
                raise RingCheckError(f"{name}: the ring plan beside its GDS is not the plan of the cell")
        except RingCheckError as error:
            print(f"ERROR {error}")
            failed += 1
            continue
        if not results:
            print(f"NONE {name}: its plan has no ring")
        for result in results:
            print(result.line())
            failed += not result.passed
    print(f"ring check: {'FAIL' if failed else 'PASS'}, {failed} ring(s) or cell(s) failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
