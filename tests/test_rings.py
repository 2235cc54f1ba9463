import klayout.db as db
import pytest

from eisbufferlib import cells, tech, views
from eisbufferlib.checks import rings
from eisbufferlib.checks.rings import RingCheckError, check_file
from eisbufferlib.layout import Canvas, new_layout, write_gds
from eisbufferlib.primitives.guard_ring import RingPlan, draw_ring, tie_strip


def written(tmp_path, layout, cell):
    path = tmp_path / f"{cell.name}.gds"
    write_gds(layout, cell, path)
    return path


def results(tmp_path, layout, cell, plan=None):
    return {(result.plan.kind, result.plan.net): result
            for result in check_file(written(tmp_path, layout, cell), cell.name,
                                     cells.rings(cell.name) if plan is None else plan)}


def boxes(cell, layer):
    return [shape for shape in cell.shapes(cell.layout().layer(*layer)).each() if shape.is_box()]


def replace_layer(cell, layer, region):
    shapes = cell.shapes(cell.layout().layer(*layer))
    shapes.clear()
    shapes.insert(region)


@pytest.mark.parametrize("name", cells.CELLS)
def test_every_signed_off_cell_passes(tmp_path, name):
    layout, cell, _, _ = cells.generate(name)
    found = results(tmp_path, layout, cell)
    assert len(found) == len(cells.rings(name))
    assert all(result.passed for result in found.values()), [result.line() for result in found.values()]


def test_ring_with_a_bar_removed_fails(tmp_path):
    layout, cell, _, _ = cells.generate("eis_guard_rings")
    top_bar = [shape for shape in boxes(cell, tech.TAP) if shape.box == db.Box(-340, 3000, 4340, 3340)]
    assert len(top_bar) == 1
    cell.shapes(layout.layer(*tech.TAP)).erase(top_bar[0])
    found = results(tmp_path, layout, cell)
    assert not found[("n", "vdd")].passed
    assert "no closed loop" in found[("n", "vdd")].line()


@pytest.mark.parametrize("gap, passes", [(0, True), (5, False)])
def test_ring_with_a_slit_of_one_grid_step(tmp_path, gap, passes):
    layout, cell, _, _ = cells.generate("eis_guard_rings")
    taps = db.Region(list(db.Region(cell.begin_shapes_rec(layout.layer(*tech.TAP))).each()))
    if gap:
        taps -= db.Region(db.Box(2000, -1000, 2000 + gap, 0))
    replace_layer(cell, tech.TAP, taps)
    found = results(tmp_path, layout, cell)
    assert found[("n", "vdd")].passed is passes


def test_p_tap_ring_where_an_n_tap_ring_is_planned(tmp_path):
    layout, cell, _, _ = cells.generate("eis_nfet_array_1x4")
    found = results(tmp_path, layout, cell, [RingPlan("n", "vss", ("diffusion",))])
    line = found[("n", "vss")].line()
    assert line.startswith("FAIL")
    assert "implant is p, the plan asks for n" in line and "not inside an n-well" in line


def test_n_tap_ring_where_a_p_tap_ring_is_planned(tmp_path):
    layout, cell, _, _ = cells.generate("eis_m2_feedback")
    found = results(tmp_path, layout, cell, [RingPlan("p", "s", ("diffusion",))])
    line = found[("p", "s")].line()
    assert line.startswith("FAIL")
    assert "implant is n, the plan asks for p" in line and "overlaps an n-well" in line


def test_hole_without_the_guarded_diffusion_fails(tmp_path):
    layout, cell, _, _ = cells.generate("eis_nfet_array_1x4")
    right = cell.bbox().right
    cell.shapes(layout.layer(*tech.DIFF)).insert(db.Box(right + 1000, 0, right + 1500, 500))
    found = results(tmp_path, layout, cell)
    assert "its hole does not hold the diffusion" in found[("p", "vss")].line()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RingCheckError, match="no such GDS file"):
        check_file(tmp_path / "eis_m2_feedback.gds", "eis_m2_feedback")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "eis_m2_feedback.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    with pytest.raises(RingCheckError, match="cannot read it as GDS"):
        check_file(path, "eis_m2_feedback")


def test_cell_without_a_plan_fails(tmp_path):
    layout = new_layout()
    canvas = Canvas(layout, "eis_unplanned")
    canvas.box(tech.TAP, 0, 0, 1000, 1000)
    with pytest.raises(RingCheckError, match="no ring plan"):
        check_file(written(tmp_path, layout, canvas.cell), "eis_unplanned")


def test_gds_without_the_cell_fails(tmp_path):
    layout, cell, _, _ = cells.generate("eis_nfet_min")
    path = written(tmp_path, layout, cell)
    with pytest.raises(RingCheckError, match="has no cell eis_m2_feedback"):
        check_file(path, "eis_m2_feedback")


def _ring_with_top_licons(tmp_path, spans):
    """A lone p-tap ring whose top bar carries licons only over the given x spans."""
    layout = new_layout()
    canvas = Canvas(layout, "eis_lone_ring")
    outer, bars = draw_ring(canvas, "p", (0, 0, 6000, 2000))
    tie_strip(canvas, bars["bottom"], "vss")
    top = db.Box(*bars["top"])
    licons = canvas.cell.shapes(layout.layer(*tech.LICON1))
    for shape in list(licons.each()):
        if top.contains(shape.box.center()):
            licons.erase(shape)
    y = top.center().y
    for low, high in spans:
        x = low
        while x < high:
            start = min(x, high - 170)
            licons.insert(db.Box(start, y - 85, start + 170, y + 85))
            x += 170
    return results(tmp_path, layout, canvas.cell, [RingPlan("p", "vss")])[("p", "vss")], top


@pytest.mark.parametrize("gap, passes", [(1000, True), (1005, False)])
def test_licon_gap_at_the_limit(tmp_path, gap, passes):
    left, right = -340, 6340
    middle = 3000
    result, top = _ring_with_top_licons(tmp_path, [(left, middle), (middle + gap, right)])
    assert (top.left, top.right) == (left, right)
    assert result.passed is passes, result.line()
    if not passes:
        assert "top bar has 1.005 um without a licon" in result.line()


@pytest.mark.parametrize("spans", [[(-340, 500), (2000, 6340)], [(-340, 4000), (5500, 6340)]])
def test_largest_licon_gap_in_either_order(spans):
    bar = db.Box(-340, 2000, 6340, 2340)
    cuts = []
    for low, high in spans:
        cuts += [db.Box(x, 2085, min(x + 170, high), 2255) for x in range(low, high, 170)]
    expected = max(spans[1][0] - spans[0][1], 0)
    assert rings._largest_gap(bar, cuts, "x") == expected
    assert rings._largest_gap(bar, list(reversed(cuts)), "x") == expected


def _two_rings(tmp_path, bad):
    """Two p-tap rings, both labelled vss, the inner one or the outer one without licons on one bar."""
    layout = new_layout()
    canvas = Canvas(layout, "eis_two_rings")
    outer, inner_bars = draw_ring(canvas, "p", (0, 0, 3000, 2000))
    tie_strip(canvas, inner_bars["bottom"], "vss")
    _, outer_bars = draw_ring(canvas, "p", (outer[0] - 1500, outer[1] - 1500, outer[2] + 1500, outer[3] + 1500))
    tie_strip(canvas, outer_bars["bottom"], "vss")
    licons = canvas.cell.shapes(layout.layer(*tech.LICON1))
    chosen = [db.Box(*bars["top"]) for name, bars in (("inner", inner_bars), ("outer", outer_bars)) if name in bad]
    for shape in list(licons.each()):
        if any(box.contains(shape.box.center()) for box in chosen):
            licons.erase(shape)
    return results(tmp_path, layout, canvas.cell, [RingPlan("p", "vss")])[("p", "vss")]


@pytest.mark.parametrize("bad, passes", [(["inner"], True), (["outer"], True), (["inner", "outer"], False)])
def test_one_good_ring_of_two_on_the_net_is_enough(tmp_path, bad, passes):
    result = _two_rings(tmp_path, bad)
    assert result.passed is passes, result.line()


def test_command_line(tmp_path, capsys):
    for name in ("eis_m2_feedback", "eis_nfet_min"):
        cells.build(name, tmp_path / f"{name}.gds", tmp_path / f"{name}.spice")
    assert rings.main(["--gds", str(tmp_path), "eis_m2_feedback", "eis_nfet_min"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("PASS") for line in lines) == 3
    assert rings.main(["--gds", str(tmp_path), "eis_m1_follower"]) == 1
    assert "ERROR" in capsys.readouterr().out


def _ring_bars(cell, outer):
    """The tap bars of a p-type array's outer p-tap ring, or of its n-tap ring inside it."""
    shapes = boxes(cell, tech.TAP)
    edge = db.Box()
    for shape in shapes:
        edge += shape.box
    ring = [shape for shape in shapes if shape.box.left == edge.left or shape.box.right == edge.right
            or shape.box.bottom == edge.bottom or shape.box.top == edge.top]
    if outer:
        return ring
    return [shape for shape in shapes if shape not in ring]


def _side(shapes, side):
    key = {"right": lambda shape: shape.box.left, "top": lambda shape: shape.box.bottom}[side]
    return [max(shapes, key=key)]


# The damage that drc and lvs both let through
@pytest.mark.parametrize("name, ring, side, failing", [
    ("eis_m1_follower", "outer", "all", ("p", "vss")),
    ("eis_m2_feedback", "outer", "all", ("p", "vss")),
    ("eis_m1_follower", "outer", "right", ("p", "vss")),
    ("eis_m2_feedback", "inner", "top", ("n", "s")),
])
def test_damage_that_drc_and_lvs_pass(tmp_path, name, ring, side, failing):
    layout, cell, _, _ = cells.generate(name)
    bars = _ring_bars(cell, ring == "outer")
    assert len(bars) == 4
    taps = cell.shapes(layout.layer(*tech.TAP))
    for shape in bars if side == "all" else _side(bars, side):
        taps.erase(shape)
    assert not results(tmp_path, layout, cell)[failing].passed


def test_cell_planned_without_rings_is_named_and_passes(tmp_path, capsys):
    cells.build("eis_mim_2x2", tmp_path / "eis_mim_2x2.gds", tmp_path / "eis_mim_2x2.spice")
    assert rings.main(["--gds", str(tmp_path), "eis_mim_2x2"]) == 0
    assert "NONE eis_mim_2x2: its plan has no ring" in capsys.readouterr().out


# Ring plans written beside the GDS

@pytest.mark.parametrize("text, message", [
    ("not json", "cannot read the ring plan"),
    ('{"kind": "p"}', "is not a list"),
    ('[{"kind": "p", "net": "vss"}]', "exactly kind, net, guards, within and owner"),
    ('[{"kind": "x", "net": "vss", "guards": [], "within": null, "owner": ""}]', "has kind 'x'"),
    ('[{"kind": "p", "net": "vss", "guards": ["wells"], "within": null, "owner": ""}]', "guards ['wells']"),
    ('[{"kind": "p", "net": "vss", "guards": [], "within": [0, 0, 1], "owner": ""}]', "within box"),
])
def test_garbled_ring_plan_fails(tmp_path, capsys, text, message):
    cells.build("eis_nfet_min", tmp_path / "eis_nfet_min.gds", tmp_path / "eis_nfet_min.spice")
    (tmp_path / "eis_nfet_min.rings.json").write_text(text)
    assert rings.main(["--gds", str(tmp_path), "eis_nfet_min"]) == 1
    assert message in capsys.readouterr().out


def test_emptied_ring_plan_of_a_shipped_cell_fails(tmp_path, capsys):
    cells.build("eis_nfet_min", tmp_path / "eis_nfet_min.gds", tmp_path / "eis_nfet_min.spice")
    (tmp_path / "eis_nfet_min.rings.json").write_text("[]\n")
    assert rings.main(["--gds", str(tmp_path), "eis_nfet_min"]) == 1
    assert "is not the plan of the cell" in capsys.readouterr().out


def test_ring_plan_round_trip():
    for name in ("eis_pmirror_1_1", "eis_pnp", "eis_res_string_4"):
        plan = cells.rings(name)
        assert views.read_rings_text(views.rings_text(plan)) == plan
