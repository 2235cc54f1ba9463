"""Every primitive drawn from its parameters, and the views of a cell written as one set."""

import json
import os
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech
from .layout import NAME_LIMIT, NAME_RULE, CellNameError, Ports, check_name, new_layout, write_gds
from .primitives import mim_array, resistor_string
from .primitives.current_mirror import plan_mirror
from .primitives.device_array import array_subckt, draw_array, plan_array, ring_plan
from .primitives.guard_ring import RingPlan, nested_ring_plan, nested_rings, nested_rings_subckt
from .primitives.pairs import plan_differential_pair, plan_matched_pair
from .primitives.pnp import PNP_RINGS, pnp_05v5, pnp_subckt

GDS_SUFFIXES = (".gds", ".rings.json")
SPICE_SUFFIXES = (".spice", ".param", ".sizes.toml")

@dataclass
class Views:
    """A drawn cell with everything written beside it: the subcircuit, the rings the ring
    check asks of it, and any extra file of the spice folder by its suffix (a passive's
    design value in .param, the block's size table in .sizes.toml)."""

    name: str
    layout: db.Layout
    cell: db.Cell
    ports: Ports
    spice: str
    rings: tuple
    source: str = "its parameters"
    extra: dict = field(default_factory=dict)


# Primitives

ROW_PLANNERS = {
    "array": plan_array,
    "mirror": plan_mirror,
    "diffpair": plan_differential_pair,
    "matched-pair": plan_matched_pair,
}


def rows(kind):
    """The views of a primitive of device rows: an array, a mirror or a pair."""
    def draw(name, **parameters):
        plan = ROW_PLANNERS[kind](name, **parameters)
        layout = new_layout()
        cell, ports = draw_array(layout, plan)
        return Views(plan.name, layout, cell, ports, array_subckt(plan).text(), ring_plan(plan))
    return draw


def rings(name, width, height, gap=0.45, device=None, kit=tech.KIT):
    layout = new_layout()
    cell, ports = nested_rings(layout, name, width, height, kit=kit, gap=gap, device=device)
    return Views(name, layout, cell, ports, nested_rings_subckt(name, device).text(), nested_ring_plan(device))


def mim(name, w, l, rows=1, columns=1, dummy_ring=False, kit=tech.KIT):
    plan = mim_array.plan_mim_array(name, w, l, rows, columns, dummy_ring, kit)
    design = mim_array.design_param(plan)
    layout = new_layout()
    cell, ports = mim_array.draw_mim_array(layout, plan)
    return Views(name, layout, cell, ports, mim_array.mim_array_subckt(plan).text(), (), extra={".param": design})


def resistor(name, w, l, segments=1, kit=tech.KIT):
    plan = resistor_string.plan_string(name, w, l, segments, kit)
    design = resistor_string.design_param(plan)
    layout = new_layout()
    cell, ports = resistor_string.draw_string(layout, plan)
    return Views(name, layout, cell, ports, resistor_string.string_subckt(plan).text(),
                 resistor_string.string_rings(plan), extra={".param": design})


def pnp(name, emitter=0.68, kit=tech.KIT):
    subckt = pnp_subckt(name, emitter, kit).text()
    layout = new_layout()
    cell, ports = pnp_05v5(layout, name, emitter, kit)
    return Views(name, layout, cell, ports, subckt, PNP_RINGS)


PRIMITIVES = {
    **{kind: rows(kind) for kind in ROW_PLANNERS},
    "rings": rings,
    "mim": mim,
    "resistor": resistor,
    "pnp": pnp,
}


# Ring plans on file

def rings_text(plans):
    return json.dumps([asdict(plan) for plan in plans], indent=1) + "\n"


class RingPlanError(Exception):
    """A ring plan file is missing or garbled."""


def read_rings(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RingPlanError(f"{path}: no ring plan (build the cell with python -m eisbufferlib)") from None
    except OSError as error:
        raise RingPlanError(f"{path}: cannot read the ring plan ({error})") from None
    try:
        return read_rings_text(text)
    except RingPlanError as error:
        raise RingPlanError(f"{path}: {error}") from None


def read_rings_text(text):
    try:
        entries = json.loads(text)
    except ValueError as error:
        raise RingPlanError(f"cannot read the ring plan ({error})") from None
    if not isinstance(entries, list):
        raise RingPlanError("the ring plan is not a list")
    plans = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or set(entry) != {"kind", "net", "guards", "within", "owner"}:
            raise RingPlanError(f"ring {number} does not have exactly kind, net, guards, within and owner")
        if entry["kind"] not in ("n", "p") or not isinstance(entry["net"], str) or not entry["net"]:
            raise RingPlanError(f"ring {number} has kind {entry['kind']!r} and net {entry['net']!r}")
        guards = entry["guards"]
        if not isinstance(guards, list) or any(what not in ("diffusion", "n-tap ring") for what in guards):
            raise RingPlanError(f"ring {number} guards {guards!r}")
        within = entry["within"]
        if within is not None and (not isinstance(within, list) or len(within) != 4
                                   or not all(isinstance(value, int) for value in within)):
            raise RingPlanError(f"ring {number} has a within box of {within!r}")
        plans.append(RingPlan(entry["kind"], entry["net"], tuple(guards),
                              None if within is None else tuple(within), str(entry["owner"])))
    return tuple(plans)


# Writing

def paths(name, gds_dir, spice_dir):
    check_name(name)
    return ([Path(gds_dir) / (name + suffix) for suffix in GDS_SUFFIXES]
            + [Path(spice_dir) / (name + suffix) for suffix in SPICE_SUFFIXES])


def remove(name, gds_dir, spice_dir):
    """Take every view of a cell out of the build folders."""
    for path in paths(name, gds_dir, spice_dir):
        path.unlink(missing_ok=True)


def write(views, gds_dir, spice_dir):
    """Write the cell's views to temporary names and rename them together. A failure on the
    way leaves no view of the cell, neither new nor old, and a name that breaks the rule of
    check_name is refused before anything is written."""
    gds_dir, spice_dir = Path(gds_dir), Path(spice_dir)
    gds, plan_path, spice = paths(views.name, gds_dir, spice_dir)[:3]
    check_name(views.cell.name)
    texts = {
        spice: f"* {views.cell.name}, written by eisbufferlib from {views.source}\n" + views.spice,
        plan_path: rings_text(views.rings),
    }
    for suffix, text in views.extra.items():
        if suffix not in SPICE_SUFFIXES:
            raise ValueError(f"{views.name}: no view has the suffix {suffix}")
        texts[spice_dir / f"{views.name}{suffix}"] = text
    staged = {}
    try:
        for path, text in texts.items():
            staged[path] = _temporary(path)
            staged[path].write_text(text)
        staged[gds] = _temporary(gds)
        write_gds(views.layout, views.cell, staged[gds])
        remove(views.name, gds_dir, spice_dir)
        for path, temporary in staged.items():
            os.replace(temporary, path)
    except BaseException:
        for temporary in staged.values():
            temporary.unlink(missing_ok=True)
        remove(views.name, gds_dir, spice_dir)
        raise


def _temporary(path):
    return path.with_name(f".{path.name}.partial")
