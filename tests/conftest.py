import klayout.db as db
import pytest

from eisbufferlib import tech
from eisbufferlib.layout import new_layout

# pytest.approx also accepts anything within 1e-12 of the expected value, which is a whole
# picofarad or picosecond. Our figures are in SI units down to femtofarads, so that floor
# would pass a capacitance off by a factor of 2. Every approx in the tests is relative only.
type(pytest.approx(1.0)).DEFAULT_ABSOLUTE_TOLERANCE = 0.0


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
