"""Draw the floorplan picture of eis_delay_line from the built GDS.

    python doc/delay_line_floorplan.py [build/gds/eis_delay_line.gds] [build/doc/delay_line_floorplan.png] [--commit REV]

The column and row names come from the line's own placement, drawn again from its size table."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from eisbufferlib.blocks import delay_line  # noqa: E402
from eisbufferlib.layout import new_layout  # noqa: E402
from ssf_floorplan import arguments, label, layout_view, open_block, save_picture  # noqa: E402

WIDTH, HEIGHT = 1800, 640
MARGIN = 4.0  # um around the block, room for the names and the commit line


def columns(parts):
    """The box of each column, named 'bias' or by its stage, from the boxes of its arrays."""
    boxes = {}
    for name, box in parts.items():
        words = name.split()
        key = f"stage {words[1]}" if words[0] == "stage" else "bias"
        old = boxes.get(key, box)
        boxes[key] = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
    return boxes


def rows(parts):
    """The box of each row of arrays in the first stage's column, by the role's name."""
    return {name.split()[2]: box for name, box in parts.items() if name.startswith("stage 1 ")}


def main(argv):
    args = arguments(argv, delay_line.NAME, "delay_line_floorplan.png")

    # The names come from this checkout, so a GDS that it would not draw gets wrong names.
    layout = new_layout()
    drawing = delay_line.draw_line(layout)
    gds, top, commit = open_block(args, delay_line.NAME, drawing.cell)

    view = layout_view(args.gds)

    box = top.dbbox()
    for name, (left, bottom, right, _) in columns(drawing.parts).items():
        y = box.bottom - MARGIN / 4
        label(view, db.DPoint(left / 1000, y), db.DPoint(right / 1000, y), name.replace("stage ", ""))
    for name, (_, bottom, _, top_edge) in rows(drawing.parts).items():
        x = box.left - MARGIN / 4
        label(view, db.DPoint(x, bottom / 1000), db.DPoint(x, top_edge / 1000), name)

    corner = db.DPoint(box.left, box.top + MARGIN / 2)
    label(view, corner, corner, f"{delay_line.NAME} at {commit}: the bias column, then stages 1 to 9 (9 is the dummy)")

    zoom = db.DBox(box.left - 3 * MARGIN, box.bottom - MARGIN, box.right + MARGIN, box.top + MARGIN)
    return save_picture(view, zoom, args.png, WIDTH, HEIGHT)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
