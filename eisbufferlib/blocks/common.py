"""Drawing helpers shared by the blocks."""

from .. import tech

# via1 landings on met1
VIA1 = tech.dbu(tech.VIA_1A_SIZE)
MET1_ALONG = VIA1 // 2 + tech.dbu(tech.VIA_5A_MET1_ENCLOSE_ONE_WAY)
MET1_ACROSS = VIA1 // 2 + tech.dbu(tech.VIA_4A_MET1_ENCLOSE)
MET2_ACROSS = VIA1 // 2 + tech.dbu(tech.MET2_4_ENCLOSE)
MET2_END = VIA1 // 2 + tech.dbu(tech.MET2_5_ENCLOSE_ONE_WAY)


def strip_labels(layout, cell):
    """Take the pins and labels off a primitive, so that only the block's own pins name nets."""
    purposes = {tech.MET1_PIN, tech.MET2_PIN, tech.MET3_PIN, tech.MET4_PIN,
                tech.MET1_LABEL, tech.MET2_LABEL, tech.MET3_LABEL, tech.MET4_LABEL, tech.LI1_LABEL}
    for child in [cell] + [layout.cell(index) for index in cell.called_cells()]:
        for info in layout.layer_infos():
            index = layout.layer(info)
            if (info.layer, info.datatype) in purposes:
                child.shapes(index).clear()
            else:
                texts = [shape for shape in child.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    child.shapes(index).erase(shape)


def landing(canvas, xs, y):
    """via1s along a horizontal met1 track at height y, under one met1 pad."""
    canvas.box(tech.MET1, min(xs) - MET1_ALONG, y - MET1_ACROSS, max(xs) + MET1_ALONG, y + MET1_ACROSS)
    for x in xs:
        canvas.cut(tech.VIA, x, y, VIA1)


def jumper(canvas, xs, low, high, land_low=True, land_high=True):
    """A met2 jumper between two horizontal met1 tracks, at the heights low and high, with a
    via1 onto each track at every x of xs. A side with no landing ends the met2 there."""
    if land_low:
        landing(canvas, xs, low)
    if land_high:
        landing(canvas, xs, high)
    bottom = low - (MET2_END if land_low else 0)
    top = high + (MET2_END if land_high else 0)
    return canvas.box(tech.MET2, min(xs) - MET2_ACROSS, bottom, max(xs) + MET2_ACROSS, top)
