import klayout.db as db
import pytest

from eisbufferlib import tech
from eisbufferlib.layout import new_layout


@pytest.fixture
def layout():
    return new_layout()


def shapes(cell, layer):
    layout = cell.layout()
    return list(db.Region(cell.begin_shapes_rec(layout.layer(*layer))).each())


def labels(cell, layer=tech.MET1_LABEL):
    layout = cell.layout()
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        if iterator.shape().is_text():
            found.append(iterator.shape().text.string)
        iterator.next()
    return found
