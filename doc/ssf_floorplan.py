"""Draw the floorplan picture of eis_ssf from the built GDS.

    python doc/ssf_floorplan.py [build/gds/eis_ssf.gds] [build/doc/ssf_floorplan.png] [--commit REV]

The names of the parts come from the block's own placement, drawn again from the size table."""

import argparse
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eisbufferlib.blocks import ssf  # noqa: E402
from eisbufferlib.layout import new_layout  # noqa: E402

WIDTH, HEIGHT = 1600, 640
MARGIN = 3.0  # um around the block, room for the commit line


def head_commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True)
    except OSError:
        return None
    commit = result.stdout.strip()
    return commit if result.returncode == 0 and commit else None


def region(cell, layer, datatype):
    index = cell.layout().find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def differing_layers(gds_cell, drawn_cell):
    """Layers whose shapes differ between the GDS and the block drawn by this checkout."""
    found = []
    infos = {(info.layer, info.datatype) for cell in (gds_cell, drawn_cell) for info in cell.layout().layer_infos()}
    for layer, datatype in sorted(infos):
        if not (region(gds_cell, layer, datatype) ^ region(drawn_cell, layer, datatype)).is_empty():
            found.append(f"{layer}/{datatype}")
    return found


def arguments(argv, name, picture):
    """The command line of a floorplan script: the built GDS of `name`, the picture and the commit."""
    parser = argparse.ArgumentParser(description=f"Draw the floorplan picture of {name} from the built GDS.")
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build" / "gds" / f"{name}.gds")
    parser.add_argument("png", nargs="?", type=Path, default=ROOT / "build" / "doc" / picture)
    parser.add_argument("--commit", metavar="REV", help="commit named on the picture (default: the checkout's HEAD)")
    return parser.parse_args(argv[1:])


def layout_view(gds):
    """A white view of the GDS with every level of its hierarchy shown."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.max_hier()
    return view


def save_picture(view, box, png, width, height):
    """Write the view of box to png; 0 for main to return."""
    view.zoom_box(box)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png}")
    return 0


def open_block(args, name, drawn_cell):
    """The built GDS, its top cell `name` and the commit to print, once the GDS is readable, has
    that cell and equals drawn_cell, the block as this checkout draws it. Exits with one line else."""
    if not args.gds.is_file():
        sys.exit(f"{args.gds} is not there (make all)")
    commit = args.commit or head_commit()
    if not commit:
        sys.exit(f"git gives no commit for {ROOT}, name one with --commit REV")
    gds = db.Layout()
    try:
        gds.read(str(args.gds))
    except RuntimeError as error:
        reason = str(error).strip().splitlines() or ["no reason given"]
        sys.exit(f"{args.gds} is not a readable GDS: {reason[0]}")
    top = gds.cell(name)
    if top is None:
        sys.exit(f"{args.gds} has no cell {name}")
    changed = differing_layers(top, drawn_cell)
    if changed:
        sys.exit(f"{args.gds} is not the {name} of this checkout (layers {', '.join(changed)} differ), run make")
    return gds, top, commit


def label(view, p1, p2, text):
    note = lay.Annotation()
    note.p1 = p1
    note.p2 = p2
    note.style = lay.Annotation.StyleLine
    note.fmt = text
    note.fmt_x = ""
    note.fmt_y = ""
    view.insert_annotation(note)


def main(argv):
    args = arguments(argv, "eis_ssf", "ssf_floorplan.png")

    # The part boxes come from this checkout, so a GDS that it would not draw gets wrong names.
    layout = new_layout()
    drawing = ssf.draw_block(layout)
    gds, top, commit = open_block(args, "eis_ssf", drawing.cell)

    view = layout_view(args.gds)

    # part names
    for name, (left, bottom, right, top_edge) in drawing.parts.items():
        label(view, db.DPoint(left / 1000, top_edge / 1000), db.DPoint(right / 1000, top_edge / 1000), name)

    # commit line
    box = top.dbbox()
    corner = db.DPoint(box.left, box.bottom - MARGIN / 2)
    label(view, corner, corner, f"eis_ssf at {commit}")

    return save_picture(view, box.enlarged(MARGIN, MARGIN), args.png, WIDTH, HEIGHT)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
