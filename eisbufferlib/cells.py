"""The cells we sign off, with the parameters they are built from."""

from pathlib import Path

from . import views as primitives
from .layout import new_layout
from .blocks import delay_line as line_block
from .blocks import ssf as ssf_block
from .sizing import delay_line as line_sizing
from .sizing.ssf import SIZES_PATH, load_sizes

# Fixed cells: the primitive that draws each one and its parameters
FIXED = {
    "eis_nfet_array_1x4": ("array", dict(kind="nfet_01v8", w=2, l=1, units=4, fingers=2, dummies=1)),
    # the smallest sizes the generators take, held to the decks like the cells above
    "eis_nfet_min": ("array", dict(kind="nfet_01v8", w=0.42, l=0.15, units=2, fingers=2, dummies=1)),
    "eis_pfet_min": ("array", dict(kind="pfet_01v8", w=0.42, l=0.15, units=1, fingers=3, dummies=2)),
    "eis_pfet_lvt_min": ("array", dict(kind="pfet_01v8_lvt", w=0.42, l=0.35, units=1, fingers=1, dummies=0)),
    # sized by mismatch runs of their benches, see doc/primitives.rst
    "eis_nmirror_1_2_10": ("mirror", dict(kind="nfet_01v8", w=2, l=6, ratios=(1, 2, 10), fingers=2, dummies=1)),
    "eis_pmirror_1_1": ("mirror", dict(kind="pfet_01v8", w=2, l=8, ratios=(1, 1), fingers=2, units=2, dummies=1)),
    "eis_nfet_diffpair": ("diffpair", dict(kind="nfet_01v8", w=4, l=1, units=2, fingers=2, dummies=1)),
    "eis_pfet_matched_pair": ("matched-pair", dict(kind="pfet_01v8", w=4, l=2, units=2, fingers=2, dummies=1)),
    "eis_guard_rings": ("rings", dict(width=4, height=3)),
    "eis_pnp": ("pnp", dict(emitter=0.68)),
    "eis_mim_2x2": ("mim", dict(w=10, l=10, rows=2, columns=2, dummy_ring=False)),
    "eis_res_string_4": ("resistor", dict(w=0.35, l=5, segments=4)),
}

# M1, M2, Cc and Rz come from the follower's size table, which the schematic and the block read too
FOLLOWER = {
    "eis_m1_follower": "array",
    "eis_m2_feedback": "array",
    "eis_ssf_cc": "mim",
    "eis_ssf_rz": "resistor",
}
ORDER = ["eis_m1_follower", "eis_m2_feedback", "eis_nfet_array_1x4", "eis_nfet_min", "eis_pfet_min",
         "eis_pfet_lvt_min", "eis_nmirror_1_2_10", "eis_pmirror_1_1", "eis_nfet_diffpair", "eis_pfet_matched_pair",
         "eis_guard_rings", "eis_pnp", "eis_mim_2x2", "eis_ssf_cc", "eis_res_string_4", "eis_ssf_rz"]
CELLS = list(ORDER)
# blocks, signed off in their own configurations
BLOCKS = [ssf_block.NAME, line_block.NAME, line_block.STAGE]
# cells that read the follower's size table, and the one that reads the line's
SIZE_TABLE_CELLS = set(FOLLOWER) | {ssf_block.NAME}
LINE_TABLE_CELLS = {line_block.NAME, line_block.STAGE}
# the line and the stage that drives it in the benches, drawn by one module from one table
LINE_DRAWINGS = {line_block.NAME: (line_block.draw_line, line_block.line_subckt),
                 line_block.STAGE: (line_block.draw_stage, line_block.stage_subckt)}


def primitive(name, sizes_path=None):
    """The primitive that draws a cell, and its parameters."""
    if name in FIXED:
        kind, parameters = FIXED[name]
        return kind, dict(parameters)
    if name in FOLLOWER:
        return FOLLOWER[name], ssf_block.part_parameters(load_sizes(sizes_path or SIZES_PATH))[name]
    raise KeyError(name)


def plan(name, sizes_path=None):
    """The row plan of a cell drawn as device rows: an array, a mirror or a pair."""
    kind, parameters = primitive(name, sizes_path)
    return primitives.ROW_PLANNERS[kind](name, **parameters)


def views(name, sizes_path=None):
    """Every view of a signed-off cell or block. M1, M2, Cc, Rz and the follower read the
    follower's size table, and the delay line its own, each from sizes_path if it is given."""
    if name in LINE_DRAWINGS:
        draw, subckt = LINE_DRAWINGS[name]
        path = Path(sizes_path or line_sizing.SIZES_PATH)
        sizes = line_sizing.load_sizes(path)
        layout = new_layout()
        drawing = draw(layout, sizes)
        return primitives.Views(name, layout, drawing.cell, drawing.ports, subckt(sizes).text(),
                                drawing.rings, "the size table", {".sizes.toml": path.read_text()})
    if name == ssf_block.NAME:
        path = Path(sizes_path or SIZES_PATH)
        sizes = load_sizes(path)
        layout = new_layout()
        drawing = ssf_block.draw_block(layout, sizes)
        return primitives.Views(name, layout, drawing.cell, drawing.ports,
                                ssf_block.block_subckt(sizes).text(), drawing.rings, "the size table",
                                {".sizes.toml": path.read_text()})
    kind, parameters = primitive(name, sizes_path)
    return primitives.PRIMITIVES[kind](name, **parameters)


def generate(name, sizes_path=None):
    """Layout, top cell, ports and subcircuit text of a signed-off cell."""
    drawn = views(name, sizes_path)
    return drawn.layout, drawn.cell, drawn.ports, drawn.spice


def rings(name, sizes_path=None):
    """The guard rings a signed-off cell must have, for the ring check."""
    return views(name, sizes_path).rings


def build(name, gds_path, spice_path, sizes_path=None):
    """Write one cell's views, named after gds_path and spice_path. Nothing is written when a
    parameter or a kit file is bad."""
    gds_path, spice_path = Path(gds_path), Path(spice_path)
    drawn = views(name, sizes_path)
    drawn.name = gds_path.stem
    if spice_path.stem != drawn.name:
        raise ValueError(f"{gds_path.name} and {spice_path.name} must name the same cell")
    primitives.write(drawn, gds_path.parent, spice_path.parent)
    return drawn.ports
