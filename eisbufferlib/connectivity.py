"""Tap connectivity of a drawn cell, from klayout.db's net extractor.

This stands in for LVS on cells that hold no device, which signoff's lvs refuses."""

import klayout.db as db

from . import tech


class ConnectivityError(AssertionError):
    pass


def extractor(layout, cell, chain):
    """A net extractor over `chain`, (name, layer) pairs from bottom to top, each layer joined
    to itself and to the next. Returns it unextracted, with its layers by name."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extraction.make_layer(layout.layer(*layer), name) for name, layer in chain}
    made = list(layers.values())
    for layer in made:
        extraction.connect(layer)
    for lower, upper in zip(made, made[1:]):
        extraction.connect(lower, upper)
    return extraction, layers


# metals a label may sit on, with their label layers
LABELLED = (("met1", tech.MET1_LABEL), ("met2", tech.MET2_LABEL), ("met3", tech.MET3_LABEL))


def labelled_taps(layout, cell):
    """Extract from tap up to met3 and name each net by its labels on met1, met2 and met3.

    Returns the extractor, its layers and {net cluster id: [labels]}. Fails on a label that is
    not on its metal. met4 is left out, because via3 onto a MIM's top plate is no joint to met3."""
    extraction, layers = extractor(layout, cell, [("tap", tech.TAP), ("licon", tech.LICON1), ("li", tech.LI1),
                                                  ("mcon", tech.MCON), ("met1", tech.MET1), ("via", tech.VIA),
                                                  ("met2", tech.MET2), ("via2", tech.VIA2), ("met3", tech.MET3)])
    for metal, label in LABELLED:
        text = extraction.make_text_layer(layout.layer(*label), f"{metal}_label")
        extraction.connect(layers[metal], text)
    extraction.extract_netlist()

    names = {}
    for metal, label in LABELLED:
        iterator = cell.begin_shapes_rec(layout.layer(*label))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * shape.text.trans.disp
                net = extraction.probe_net(layers[metal], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
                if net is None:
                    raise ConnectivityError(f"label {shape.text.string} is not on {metal}")
                names.setdefault(net.cluster_id, []).append(shape.text.string)
            iterator.next()
    return extraction, layers, names


def labels_at(layout, extraction, layers, names, polygon):
    """The labels of the net that a tap polygon is on, empty when it reaches none."""
    point = point_inside(polygon)
    net = extraction.probe_net(layers["tap"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
    if net is None:
        return []
    return sorted(set(names.get(net.cluster_id, [])))


def tap_nets(layout, cell):
    """Map each met1 label to the taps it reaches, as {label: [(kind, box), ...]}.

    Fails when a label is missing, two labels share a net, or a tap reaches no label."""
    extraction, layers, names = labelled_taps(layout, cell)
    if not names:
        raise ConnectivityError(f"{cell.name} has no met1, met2 or met3 label")
    for labels_on_net in names.values():
        if len(set(labels_on_net)) > 1:
            raise ConnectivityError(f"{' and '.join(sorted(set(labels_on_net)))} are one net")

    well = db.Region(cell.begin_shapes_rec(layout.layer(*tech.NWELL)))
    taps = db.Region(cell.begin_shapes_rec(layout.layer(*tech.TAP))).merged()
    if taps.is_empty():
        raise ConnectivityError(f"{cell.name} has no tap")
    result = {}
    for polygon in taps.each():
        found = labels_at(layout, extraction, layers, names, polygon)
        if not found:
            raise ConnectivityError(f"the tap at {polygon.bbox()} reaches no label")
        kind = "n" if not (db.Region(polygon) & well).is_empty() else "p"
        result.setdefault(found[0], []).append((kind, polygon.bbox()))
    return result


def point_inside(polygon):
    for edge in polygon.each_edge():
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        normal = db.Vector(-(edge.p2.y - edge.p1.y), edge.p2.x - edge.p1.x)
        length = max(abs(normal.x), abs(normal.y))
        for sign in (1, -1):
            step = db.Vector(sign * normal.x * tech.GRID_NM // length, sign * normal.y * tech.GRID_NM // length)
            candidate = middle + step
            if polygon.inside(candidate):
                return candidate
    raise ConnectivityError(f"no point found inside {polygon}")
