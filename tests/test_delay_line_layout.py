"""The delay line's layout: pins at the edges, the same wiring in every stage column, the
devices of the size table, and the rings the ring check asks of it."""

import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from tables import write_table

from eisbufferlib import DesignRuleError, tech
from eisbufferlib.blocks import delay_line as line
from eisbufferlib.checks.rings import check_file
from eisbufferlib.devices.mos import plan_row
from eisbufferlib.layout import new_layout, write_gds
from eisbufferlib.primitives.device_array import ArrayPlan, draw_array
from eisbufferlib.sizing.delay_line import load_sizes
from conftest import labels

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "eisbufferlib" / "sizing" / "delay_line_sizes.toml"
EDGE = 500  # nm from a pin to the block's edge
LAYERS = (tech.DIFF, tech.POLY, tech.LI1, tech.MCON, tech.MET1, tech.VIA, tech.MET2, tech.VIA2, tech.MET3,
          tech.NWELL, tech.TAP, tech.LVTN)


def draw(table=TABLE):
    layout = new_layout()
    return layout, line.draw_line(layout, load_sizes(table))


@pytest.fixture(scope="module")
def drawn():
    return draw()


def two_fingers(tmp_path):
    sizes = tomllib.loads(TABLE.read_text())
    sizes["inverter_p"]["fingers"] = 2
    sizes["starve_n"]["fingers"] = 3
    sizes["replica_n"]["fingers"] = 3
    sizes["starve_p"]["w"] = 3.0
    sizes["diode_p"]["w"] = 3.0
    return write_table(tmp_path / "delay_line_sizes.toml", sizes)


# Pins

def assert_pins_at_the_edge(drawing, names):
    box = drawing.cell.bbox()
    assert sorted(drawing.ports.names()) == sorted(names)
    for port in drawing.ports.items:
        left, bottom, right, top = port.box
        assert min(left - box.left, bottom - box.bottom, box.right - right, box.top - top) <= EDGE, port


def test_every_port_is_a_pin_at_the_edge(drawn):
    assert_pins_at_the_edge(drawn[1], line.PORTS)


def test_taps_leave_at_the_top_edge_in_order(drawn):
    _, drawing = drawn
    top = drawing.cell.bbox().top
    taps = [drawing.ports.first(name).box for name in line.TAPS]
    assert all(top - box[3] <= EDGE for box in taps)
    assert [box[0] for box in taps] == sorted(box[0] for box in taps)


def test_labels_are_the_ports_and_vbp(drawn):
    _, drawing = drawn
    found = Counter(name for layer in (tech.MET1_LABEL, tech.MET2_LABEL, tech.MET3_LABEL)
                    for name in labels(drawing.cell, layer))
    assert found == Counter([*line.PORTS, "vbp"])


def test_the_line_is_flat(drawn):
    _, drawing = drawn
    assert drawing.cell.child_cells() == 0


# Every stage the same

def window(cell, layer, index, pitch, first, rows=None):
    """The shapes of one layer in stage column `index`, moved onto the first stage's column.
    Only the height of the arrays, inside the block's ring, is compared."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    middle = first + index * pitch
    bottom, top = rows or (cell.bbox().bottom, cell.bbox().top)
    clip = db.Region(db.Box(middle - pitch // 2, bottom, middle + pitch // 2, top))
    return (region & clip).moved(-(index - 1) * pitch, 0)


def columns_of(drawing):
    middles = sorted({(box[0] + box[2]) // 2 for name, box in drawing.parts.items() if name.startswith("stage ")})
    pitch = middles[1] - middles[0]
    return middles[0] - pitch, pitch, len(middles)


def rows_of(drawing):
    """The height of the arrays, and half the gap to the block's ring on each side."""
    boxes = drawing.parts.values()
    return min(box[1] for box in boxes) - line.RING_MARGIN // 2, max(box[3] for box in boxes) + line.RING_MARGIN // 2


@pytest.mark.parametrize("layer", LAYERS, ids=lambda layer: f"{layer[0]}_{layer[1]}")
def test_every_stage_column_is_drawn_alike(drawn, layer):
    """Stages 1 to 8 have the same shapes on every layer. The dummy ninth has no tap to carry
    to the top edge, so it differs on met3 alone."""
    _, drawing = drawn
    first, pitch, count = columns_of(drawing)
    rows = rows_of(drawing)
    assert count == 9
    reference = window(drawing.cell, layer, 1, pitch, first, rows)
    assert not reference.is_empty()
    last = count if layer != tech.MET3 else count - 1
    for index in range(2, last + 1):
        assert (window(drawing.cell, layer, index, pitch, first, rows) ^ reference).is_empty(), index


def test_a_moved_shape_shows_in_the_comparison(drawn):
    """The comparison above must see one via moved in one column."""
    layout, drawing = drawn
    copy = new_layout()
    cell = copy.create_cell("copy")
    for info in layout.layer_infos():
        cell.shapes(copy.layer(info)).insert(drawing.cell.begin_shapes_rec(layout.layer(info)))
    first, pitch, _ = columns_of(drawing)
    x = first + 5 * pitch
    cell.shapes(copy.layer(*tech.VIA)).insert(db.Box(x - 75, 100, x + 75, 250))
    reference = window(cell, tech.VIA, 1, pitch, first)
    assert not (window(cell, tech.VIA, 5, pitch, first) ^ reference).is_empty()


# The devices of the size table

def gates(cell):
    """(width, length) in nm of every gate, poly over diffusion, with the gate length along x."""
    layout = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.POLY)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF)))
    return Counter((box.height(), box.width()) for box in ((poly & diff).merged().each()) for box in [box.bbox()])


def subckt_gates(subckt):
    found = Counter()
    for line_text in subckt.lines:
        words = line_text.split()
        params = dict(word.split("=") for word in words if "=" in word)
        found[(round(float(params["w"]) * 1000), round(float(params["l"]) * 1000))] += 1
    return found


@pytest.mark.parametrize("table", ["committed", "patched"])
def test_drawn_gates_are_the_subcircuit_devices(table, tmp_path):
    path = TABLE if table == "committed" else two_fingers(tmp_path)
    layout, drawing = draw(path)
    assert gates(drawing.cell) == subckt_gates(line.line_subckt(load_sizes(path)))


def test_a_patched_table_changes_the_drawn_gates(tmp_path):
    committed_layout, committed = draw()
    patched_layout, patched = draw(two_fingers(tmp_path))
    assert gates(patched.cell) != gates(committed.cell)


# Rings

def test_the_line_passes_the_ring_check(drawn, tmp_path):
    layout, drawing = drawn
    path = tmp_path / "eis_delay_line.gds"
    write_gds(layout, drawing.cell, path)
    results = check_file(path, line.NAME, drawing.rings)
    # per stage one ring for each NMOS and two for each PMOS; the bias column; the block
    assert len(results) == 9 * 6 + 3 + 1
    assert all(result.passed for result in results), [result.line() for result in results if not result.passed]


def test_a_line_of_more_fingers_passes_the_ring_check(tmp_path):
    layout, drawing = draw(two_fingers(tmp_path))
    path = tmp_path / "eis_delay_line.gds"
    write_gds(layout, drawing.cell, path)
    results = check_file(path, line.NAME, drawing.rings)
    assert all(result.passed for result in results), [result.line() for result in results if not result.passed]


@pytest.mark.parametrize("role, key, value", [("replica_n", "l", 1.0), ("diode_p", "fingers", 2),
                                              ("starve_p", "w", 2.5)])
def test_a_bias_device_unlike_its_row_fails(tmp_path, role, key, value):
    """The replica takes the starving NMOS's place in its row and the diode the starving
    PMOS's, so each must be the same device."""
    sizes = tomllib.loads(TABLE.read_text())
    sizes[role][key] = value
    with pytest.raises(DesignRuleError, match="so it must be the same device"):
        draw(write_table(tmp_path / "delay_line_sizes.toml", sizes))


# The array options the line uses

def test_a_well_tied_to_a_net_off_its_row_gets_a_tie_strip_on_top():
    plan = ArrayPlan("p", plan_row("pfet_01v8", 1, 0.15, [None, "a", None], ["s", "s", "y", "y"], "vdd"), 1, "vdd",
                     True)
    cell, ports = draw_array(new_layout(), plan)
    strips = ports.named("vdd")
    assert len(strips) == 1
    assert strips[0].box[1] > max(port.box[3] for port in ports.items if port.name in ("s", "y", "a"))


def test_tie_body_ties_an_nmos_source_track_to_its_ring():
    plan = ArrayPlan("n", plan_row("nfet_01v8", 1, 2, [None, "g", None], ["vss", "vss", "d", "d"], "vss"), 1, "vss",
                     False)
    counts = []
    for tie in (False, True):
        layout = new_layout()
        cell, _ = draw_array(layout, plan, tie_body=tie)
        counts.append(db.Region(cell.begin_shapes_rec(layout.layer(*tech.MCON))).count())
    assert counts[1] == counts[0] + 2


# The stage alone, which drives the line in the benches

@pytest.fixture(scope="module")
def stage_drawn():
    layout = new_layout()
    return layout, line.draw_stage(layout, load_sizes(TABLE))


def test_the_stage_has_its_ports_as_pins_at_the_edge(stage_drawn):
    assert_pins_at_the_edge(stage_drawn[1], line.STAGE_PORTS)


def test_the_stage_gates_are_its_subcircuit_devices(stage_drawn):
    _, drawing = stage_drawn
    assert gates(drawing.cell) == subckt_gates(line.stage_subckt(load_sizes(TABLE)))


def test_the_stage_is_drawn_as_a_column_of_the_line(drawn, stage_drawn):
    """The stage cell's arrays and jumpers are those of the line's first stage column."""
    _, line_drawing = drawn
    _, stage_drawing = stage_drawn
    line_parts = {name.replace("stage 1 ", ""): box for name, box in line_drawing.parts.items()
                  if name.startswith("stage 1 ")}
    assert set(line_parts) == set(stage_drawing.parts)
    dx = line_parts["starve_n"][0] - stage_drawing.parts["starve_n"][0]
    for name, box in stage_drawing.parts.items():
        assert line_parts[name] == (box[0] + dx, box[1], box[2] + dx, box[3])


def test_the_stage_passes_the_ring_check(stage_drawn, tmp_path):
    layout, drawing = stage_drawn
    path = tmp_path / "eis_dl_stage.gds"
    write_gds(layout, drawing.cell, path)
    results = check_file(path, line.STAGE, drawing.rings)
    assert len(results) == 6 + 1
    assert all(result.passed for result in results), [result.line() for result in results if not result.passed]
