"""Drawing helpers shared by the generators. Coordinates are integer nanometres."""

import re
from pathlib import Path
from dataclasses import dataclass, field

import klayout.db as db

from . import tech

# A subcell is named NAME_row or NAME_device, so a name of 25 characters keeps every
# structure within the 32 characters that GDSII allows.
NAME_LIMIT = 25
NAME_RULE = f"a letter, then letters, digits and underscores, at most {NAME_LIMIT} characters"


class CellNameError(ValueError):
    """A cell name that SPICE or GDSII would not take, or that would leave the output folder."""


def check_name(name):
    if not isinstance(name, str) or len(name) > NAME_LIMIT or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise CellNameError(f"{name!r}: a cell name is {NAME_RULE}")
    return name


# cuts and their enclosures in nm
LICON = tech.dbu(tech.LICON_1_SIZE)
LICON_SPACE = tech.dbu(tech.LICON_2_SPACE)
MCON = tech.dbu(tech.CT_1_SIZE)
MCON_SPACE = tech.dbu(tech.CT_2_SPACE)
LI_END = tech.dbu(tech.LI_5_ENCLOSE_ONE_WAY)
MET1_SIDE = tech.dbu(tech.MET1_4_ENCLOSE)
MET1_END = tech.dbu(tech.MET1_5_ENCLOSE_ONE_WAY)

# device row to its tap ring
RING_GAP = 400      # at the sides
TRACK_GAP = 300     # above and below


@dataclass(frozen=True)
class Port:
    name: str
    layer: tuple
    box: tuple  # (left, bottom, right, top) in nm


@dataclass
class Ports:
    items: list = field(default_factory=list)

    def add(self, name, layer, box):
        self.items.append(Port(name, layer, tuple(box)))

    def named(self, name):
        return [port for port in self.items if port.name == name]

    def first(self, name):
        found = self.named(name)
        if not found:
            raise KeyError(name)
        return found[0]

    def names(self):
        seen = []
        for port in self.items:
            if port.name not in seen:
                seen.append(port.name)
        return seen


def snap(value):
    return value // tech.GRID_NM * tech.GRID_NM


def snap_up(value):
    return -(-value // tech.GRID_NM) * tech.GRID_NM


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


class Canvas:
    """A cell with box, label and contact-array drawing on named layers."""

    def __init__(self, layout, name):
        if layout.has_cell(name):
            raise ValueError(f"cell {name} exists already")
        self.layout = layout
        self.cell = layout.create_cell(name)

    def index(self, layer):
        return self.layout.layer(layer[0], layer[1])

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {left} {bottom} {right} {top}")
        self.cell.shapes(self.index(layer)).insert(db.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def cut(self, layer, x, y, size):
        """A square cut of `size` centred on (x, y)."""
        half = size // 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def pin(self, metal, pin, label, name, box):
        self.box(metal, *box)
        self.box(pin, *box)
        left, bottom, right, top = box
        self.label(label, name, snap((left + right) // 2), snap((bottom + top) // 2))

    def place(self, child, dx, dy):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(dx, dy))))


def cut_positions(low, high, size, space, enclose):
    """Centres of a row of square cuts inside [low, high], evenly spread."""
    room = high - low - 2 * enclose
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = snap(low + (high - low - span) // 2)
    return [start + index * (size + space) + size // 2 for index in range(count)]


def write_gds(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "EISBUFFERLIB"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def write_views(layout, cell, gds_path, spice_path, spice, source="its parameters", design_path=None, design=""):
    """The GDS, the subcircuit and, for a passive, the design value that its bench reads."""
    check_name(cell.name)
    write_gds(layout, cell, gds_path)
    Path(spice_path).write_text(f"* {cell.name}, written by eisbufferlib from {source}\n" + spice)
    if design_path is not None:
        Path(design_path).write_text(design)
