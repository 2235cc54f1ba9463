import hashlib

import klayout.db as db
import pytest

from eisbufferlib import DesignRuleError, cells, tech
from eisbufferlib.checks.rings import check_cell
from eisbufferlib.layout import new_layout, write_gds
from eisbufferlib.primitives import guard_ring

from conftest import labels

PFET_MIN = dict(kind="pfet_01v8", w=0.42, l=0.15, fingers=1)
# least opening around PFET_MIN, with draw_array's margins
LEAST = (1.63, 2.85)
# sha256 of eis_guard_rings as built at commit 485d721, when the gap was 450 in nm
GUARD_RINGS_SHA256 = "c742e2149f6115a39929555a315f4706f8be47c65f0730862980fd44ca92f633"


def ring_edges(cell):
    """Outer box of the n-tap ring and the hole of the p-tap ring, in nm."""
    layout = cell.layout()
    taps = db.Region(cell.begin_shapes_rec(layout.layer(*tech.TAP))).merged()
    well = db.Region(cell.begin_shapes_rec(layout.layer(*tech.NWELL))).merged()
    n_ring = [polygon for polygon in taps.each() if (db.Region(polygon) - well).is_empty()]
    p_ring = [polygon for polygon in taps.each() if (db.Region(polygon) & well).is_empty()]
    assert len(n_ring) == 1 and len(p_ring) == 1
    hole = db.Polygon([point for point in p_ring[0].each_point_hole(0)]).bbox()
    return n_ring[0].bbox(), hole


def measured_gap(cell):
    outer, hole = ring_edges(cell)
    gaps = {outer.left - hole.left, outer.bottom - hole.bottom, hole.right - outer.right, hole.top - outer.top}
    assert len(gaps) == 1
    return gaps.pop()


def gds_bytes(tmp_path, layout, cell, tag=""):
    path = tmp_path / f"{cell.name}{tag}.gds"
    write_gds(layout, cell, path)
    return path.read_bytes()


@pytest.mark.parametrize("gap", [0.31, 0.315, 2.0])
def test_gap_draws(layout, gap):
    cell, _ = guard_ring.nested_rings(layout, "rings", 1, 1, gap=gap)
    assert measured_gap(cell) == tech.nm(gap)


def test_smallest_gap_comes_from_the_well_rules():
    assert guard_ring.MIN_GAP == 0.31
    assert tech.dbu(guard_ring.MIN_GAP) == tech.dbu(tech.DIFFTAP_10_NWELL_ENCLOSE_NTAP) + tech.dbu(
        tech.DIFFTAP_11_PTAP_NWELL_SPACE)


@pytest.mark.parametrize("gap", [0.305, 0.25, 0, -0.5])
def test_gap_below_the_minimum(layout, gap):
    with pytest.raises(DesignRuleError) as error:
        guard_ring.nested_rings(layout, "rings", 1, 1, gap=gap)
    assert error.value.rule == "difftap.10/11"
    assert "gap is below the minimum of 0.31 um" in str(error.value)
    assert not list(layout.each_cell())


@pytest.mark.parametrize("gap, rule", [("0.45", "value"), (None, "value"), (float("nan"), "value"), (True, "value"),
                                       (0.4525, "grid"), (0.3125, "grid")])
def test_garbled_gap(layout, gap, rule):
    with pytest.raises(DesignRuleError) as error:
        guard_ring.nested_rings(layout, "rings", 1, 1, gap=gap)
    assert error.value.rule == rule
    assert not list(layout.each_cell())


def test_signed_off_ring_cell_is_unchanged(tmp_path):
    layout, cell, _, _ = cells.generate("eis_guard_rings")
    assert hashlib.sha256(gds_bytes(tmp_path, layout, cell)).hexdigest() == GUARD_RINGS_SHA256
    assert measured_gap(cell) == 450


def test_default_gap_is_0_45(tmp_path):
    default_layout, explicit_layout = new_layout(), new_layout()
    default, _ = guard_ring.nested_rings(default_layout, "rings", 4, 3)
    explicit, _ = guard_ring.nested_rings(explicit_layout, "rings", 4, 3, gap=0.45)
    assert gds_bytes(tmp_path, default_layout, default, "_default") == gds_bytes(tmp_path, explicit_layout, explicit)


def test_device_draws_with_its_pins(layout):
    cell, ports = guard_ring.nested_rings(layout, "rings", *LEAST, gap=0.31, device=PFET_MIN)
    assert sorted(labels(cell)) == ["d", "g", "s", "vdd", "vss"]
    assert sorted(ports.names()) == ["d", "g", "s", "vdd", "vss"]
    assert measured_gap(cell) == 310


@pytest.mark.parametrize("width, height", [(1.625, LEAST[1]), (LEAST[0], 2.845), (1.0, 1.0)])
def test_opening_too_small_for_the_device(layout, width, height):
    with pytest.raises(DesignRuleError) as error:
        guard_ring.nested_rings(layout, "rings", width, height, device=PFET_MIN)
    assert error.value.rule == "guard_ring.opening"
    assert "at least 1.63 x 2.85 um" in str(error.value)
    assert not list(layout.each_cell())


def test_wider_device_needs_a_wider_opening(layout):
    device = dict(kind="pfet_01v8", w=5, l=1, fingers=8)
    with pytest.raises(DesignRuleError, match="at least 11.33 x 7.43 um"):
        guard_ring.nested_rings(layout, "short", 11.33, 7.425, device=device)
    guard_ring.nested_rings(layout, "rings", 11.33, 7.43, device=device)


def test_n_type_device_refused(layout):
    kind = "nfet_01v8"
    with pytest.raises(DesignRuleError) as error:
        guard_ring.nested_rings(layout, "rings", 4, 4, device=dict(kind=kind, w=0.42, l=0.15))
    assert error.value.rule == "device"
    assert "p-type" in str(error.value)
    with pytest.raises(DesignRuleError):
        guard_ring.nested_rings_subckt("rings", dict(kind=kind, w=0.42, l=0.15))


@pytest.mark.parametrize("device, rule", [
    ("pfet_01v8", "device"),
    (dict(kind="pfet_01v8", w=0.42), "device"),
    (dict(kind="pfet_01v8", w=0.42, l=0.15, m=2), "device"),
    (dict(kind="nodevice", w=0.42, l=0.15), "device"),
    (dict(kind=None, w=0.42, l=0.15), "device"),
    (dict(kind=["pfet_01v8"], w=0.42, l=0.15), "device"),
    (dict(kind="pfet_01v8", w=0.42, l=0.15, fingers=0), "fingers"),
    (dict(kind="pfet_01v8", w=0.415, l=0.15), "difftap.2"),
    (dict(kind="pfet_01v8_lvt", w=0.42, l=0.15), "poly.1a"),
])
def test_garbled_device(layout, device, rule):
    with pytest.raises(DesignRuleError) as error:
        guard_ring.nested_rings(layout, "rings", 4, 4, device=device)
    assert error.value.rule == rule
    assert not list(layout.each_cell())


def test_subcircuit():
    assert guard_ring.nested_rings_subckt("rings").text() == ".subckt rings vdd vss\n\n.ends rings\n"
    subckt = guard_ring.nested_rings_subckt("rings", dict(kind="pfet_01v8", w=5, l=1, fingers=3))
    assert subckt.ports == ["vdd", "vss", "d", "g", "s"]
    assert subckt.lines == [
        "XM0 d g s vdd sky130_fd_pr__pfet_01v8 w=5 l=1",
        "XM1 s g d vdd sky130_fd_pr__pfet_01v8 w=5 l=1",
        "XM2 d g s vdd sky130_fd_pr__pfet_01v8 w=5 l=1",
    ]


def test_ring_plan():
    assert guard_ring.nested_ring_plan() == guard_ring.NESTED_RINGS
    n_ring, p_ring = guard_ring.nested_ring_plan(PFET_MIN)
    assert (n_ring.kind, n_ring.net, n_ring.guards) == ("n", "vdd", ("diffusion",))
    assert (p_ring.kind, p_ring.net, p_ring.guards) == ("p", "vss", ("n-tap ring",))


@pytest.mark.parametrize("device, opening", [
    (PFET_MIN, LEAST),
    (dict(kind="pfet_01v8_lvt", w=0.42, l=0.35, fingers=1), (1.83, 2.85)),
    (dict(kind="pfet_01v8", w=5, l=1, fingers=8), (40, 20)),
])
def test_ring_check_passes_with_a_device(layout, device, opening):
    cell, _ = guard_ring.nested_rings(layout, "rings", *opening, gap=0.31, device=device)
    found = check_cell(layout, cell, guard_ring.nested_ring_plan(device))
    assert all(result.passed for result in found), [result.line() for result in found]
    assert "holds the diffusion" in found[0].line()


@pytest.mark.parametrize("shift", [(10000, 0), (0, -10000)])
def test_ring_check_fails_with_the_device_pushed_outside(layout, shift):
    cell, _ = guard_ring.nested_rings(layout, "rings", 4, 4, device=PFET_MIN)
    instances = list(cell.each_inst())
    assert len(instances) == 1
    instances[0].transform(db.Trans(db.Vector(*shift)))
    found = check_cell(layout, cell, guard_ring.nested_ring_plan(PFET_MIN))
    assert not found[0].passed
    assert "its hole does not hold the diffusion" in found[0].line()
