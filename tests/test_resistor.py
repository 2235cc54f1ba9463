import re
from pathlib import Path

import pytest

import decks
from eisbufferlib import DesignRuleError, cells, tech
from eisbufferlib.checks.rings import check_file
from eisbufferlib.devices import resistor
from eisbufferlib.devices.resistor import KitModelError, res_xhigh_po, segment_value
from eisbufferlib.layout import new_layout, write_gds
from eisbufferlib.primitives.resistor_string import (design_resistance, draw_string, plan_string,
                                                     string_rings, string_subckt)
from eisbufferlib.sizing import ssf
from eisbufferlib.sizing.ssf import SizingError

from conftest import labels, shapes

ROOT = Path(__file__).resolve().parents[1]
KIT_FILES = ["sky130.lib.spice", resistor.MODEL_FILE, *resistor.PARAMETER_FILES]


# Hand calculation from the kit's xhigh_po equations at tt (sheet 2000 ohm, head 188.2 ohm um,
# poly CD 0): weff = w - 0.056, less 0.0672 (0.69 - w) under 0.69 um, leff = l - 0.0592.

def hand_body(w, l):
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    return 2000 * (l - 0.0592) / weff


def hand_head(w):
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    return 188.2 / (weff + 1.41)


# Design value

@pytest.mark.parametrize("w, l", [(0.35, 5), (1.41, 2)])
def test_segment_body_and_heads_against_hand_calculation(w, l):
    value = segment_value(w, l)
    assert value.body == pytest.approx(hand_body(w, l), rel=1e-9)
    assert value.heads == pytest.approx((hand_head(w), hand_head(w)), rel=1e-9)
    assert value.total == pytest.approx(hand_body(w, l) + 2 * hand_head(w), rel=1e-9)


def test_segment_value_is_not_body_alone_or_one_head():
    value = segment_value(0.35, 5).total
    body, head = hand_body(0.35, 5), hand_head(0.35)
    assert value == pytest.approx(36666.92, abs=0.01)
    assert abs(value - body) > 200
    assert abs(value - (body + head)) > 100


def test_string_design_value_sums_its_segments_with_heads():
    plan = plan_string("dut", 0.35, 5, segments=4)
    with_heads = 4 * (hand_body(0.35, 5) + 2 * hand_head(0.35))
    assert design_resistance(plan) == pytest.approx(with_heads, rel=1e-9)
    assert abs(design_resistance(plan) - 4 * hand_body(0.35, 5)) > 800
    assert design_resistance(plan_string("one", 0.35, 5)) == pytest.approx(with_heads / 4, rel=1e-9)


@pytest.mark.parametrize("w, l", [("0.35", 5), (0.35, None), (float("nan"), 5), (0.35, "5um")])
def test_garbled_size_fails(w, l):
    with pytest.raises(DesignRuleError) as error:
        segment_value(w, l)
    assert error.value.rule == "value"


def test_garbled_rz_in_the_size_table_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r'(\[rz\]\nkind = "res_xhigh_po_0p35"\n)l = .*', r'\1l = "half"', ssf.sizes_text()))
    with pytest.raises(SizingError, match=r'\[rz\] l = .half. is not a number'):
        ssf.load_sizes(path)


def kit_copy(tmp_path, missing=None, changes=None):
    """A kit tree of links to the kit's files, one left out or one rewritten."""
    for name in KIT_FILES:
        target = tmp_path / "sky130A" / "libs.tech" / "combined" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if name == missing:
            continue
        if changes and name in changes:
            target.write_text(changes[name]((resistor.kit_library() / name).read_text()))
        else:
            target.symlink_to(resistor.kit_library() / name)
    return tmp_path


@pytest.mark.parametrize("missing", KIT_FILES)
def test_missing_kit_file_fails(tmp_path, missing):
    root = kit_copy(tmp_path, missing=missing)
    with pytest.raises(KitModelError, match=re.escape(missing) + ": no such file"):
        segment_value(0.35, 5, root)


def test_kit_links_alone_give_the_kit_value(tmp_path):
    assert segment_value(0.35, 5, kit_copy(tmp_path)).total == pytest.approx(segment_value(0.35, 5).total)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitModelError, match="PDK_ROOT is not set"):
        segment_value(0.35, 5)


def test_missing_sheet_value_fails(tmp_path):
    name = "continuous/parameters_res_nom.spice"
    root = kit_copy(tmp_path, changes={name: lambda text: re.sub(r"(?m)^.*xhigh_po_rs.*$", "", text)})
    with pytest.raises(KitModelError, match="needs sw_sky130_fd_pr__res_xhigh_po_rs, which is not defined"):
        segment_value(0.35, 5, root)


def test_model_without_its_second_head_fails(tmp_path):
    name = resistor.MODEL_FILE
    root = kit_copy(tmp_path, changes={name: lambda text: re.sub(r"(?m)^rend2 .*$", "", text)})
    with pytest.raises(KitModelError, match="is not one chain"):
        segment_value(0.35, 5, root)


@pytest.mark.parametrize("garbled, says", [("{188.2/*", "cannot read"), ("{188.2//", "cannot evaluate")])
def test_garbled_model_expression_fails(tmp_path, garbled, says):
    name = resistor.MODEL_FILE
    root = kit_copy(tmp_path, changes={name: lambda text: text.replace("rhead0 = {188.2/", "rhead0 = " + garbled)})
    with pytest.raises(KitModelError, match=f"{says} the expression of rhead0"):
        segment_value(0.35, 5, root)


# Parameters

@pytest.mark.parametrize("w, l, segments, kit, rule", [
    (0.5, 5, 4, "sky130", "rpm.1b-f"),
    (0.36, 5, 4, "sky130", "rpm.1b-f"),
    (0.35, 0.495, 4, "sky130", "lmin"),
    (0.35, 0.505, 4, "sky130", "P+ poly.1a"),
    (0.35, 5.001, 4, "sky130", "grid"),
    (0.351, 5, 4, "sky130", "grid"),
    (0.35, 5, 0, "sky130", "segments"),
    (0.35, 5, -1, "sky130", "segments"),
    (0.35, 5, 2.0, "sky130", "segments"),
    (0.35, 5, True, "sky130", "segments"),
    (0.35, 5, 4, "nokit", "kit"),
])
def test_parameter_error_writes_no_file(tmp_path, monkeypatch, w, l, segments, kit, rule):
    monkeypatch.setitem(cells.FIXED, "eis_res_string_4", ("resistor", dict(w=w, l=l, segments=segments, kit=kit)))
    with pytest.raises(DesignRuleError) as error:
        cells.build("eis_res_string_4", tmp_path / "x.gds", tmp_path / "x.spice")
    assert error.value.rule == rule
    assert list(tmp_path.iterdir()) == []


def test_shortest_lengths_draw(layout):
    plan_string("dut", 0.35, 0.51)
    res_xhigh_po(layout, "short", 5.73, 0.51)
    with pytest.raises(DesignRuleError):
        res_xhigh_po(layout, "shorter", 5.73, 0.505)


def test_device_generator_refuses_a_width_and_an_unknown_kit(layout):
    with pytest.raises(DesignRuleError) as error:
        res_xhigh_po(layout, "dut", 0.7, 2)
    assert error.value.rule == "rpm.1b-f" and "0.35, 0.69, 1.41, 2.85, 5.73" in str(error.value)
    with pytest.raises(DesignRuleError) as error:
        res_xhigh_po(layout, "dut", 0.35, 2, kit="nokit")
    assert error.value.rule == "kit"


def test_rz_from_the_size_table_draws(layout):
    plan = plan_string("eis_ssf_rz", ssf.RESISTOR_WIDTH, ssf.load_sizes().rz_l)
    draw_string(layout, plan)


# Layout

def boxes_of(cell, layer):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in shapes(cell, layer)))


@pytest.mark.parametrize("w, slots", list(tech.XHIGH_PO_LICONS.items()))
def test_device_layers(layout, w, slots):
    cell, ports = res_xhigh_po(layout, "dut", w, 1.5)
    width = tech.dbu(w)
    assert boxes_of(cell, tech.POLY_RES) == [(0, 0, width, 1500)]
    assert boxes_of(cell, tech.POLY) == [(0, -2080, width, 3580)]
    cuts = boxes_of(cell, tech.LICON1)
    assert len(cuts) == 2 * slots
    assert all((right - left, top - bottom) == (190, 2000) for left, bottom, right, top in cuts)
    assert {bottom for _, bottom, _, _ in cuts} == {-2000, 1500}
    assert sorted(labels(cell)) == ["a", "b"]
    assert ports.first("a").box[3] < 750 < ports.first("b").box[1]


@pytest.mark.parametrize("w, segments, across", [(0.35, 1, 460), (0.35, 4, 200), (5.73, 1, 200)])
def test_urpm_is_at_least_its_minimum_width(layout, w, segments, across):
    cell, _ = draw_string(layout, plan_string("dut", w, 1, segments))
    poly = boxes_of(cell, tech.POLY)
    urpm = boxes_of(cell, tech.URPM)
    assert len(urpm) == 1
    assert urpm[0][0] == poly[0][0] - across
    assert urpm[0][2] - urpm[0][0] >= 1270


def test_string_ports_and_joints(layout):
    cell, ports = draw_string(layout, plan_string("dut", 0.35, 5, 4))
    assert sorted(labels(cell)) == ["a", "b", "t1", "t2", "t3", "vss"]
    middle = 2500
    assert all(ports.first(name).box[1] > middle for name in ("t1", "t3"))
    assert all(ports.first(name).box[3] < middle for name in ("a", "t2", "b"))
    # each joint spans two neighbouring segments, 0.83 um apart
    for name, left in (("t1", 0), ("t2", 830), ("t3", 1660)):
        box = ports.first(name).box
        assert box[0] < left + 350 and box[2] > left + 830


def test_string_passes_its_ring_check(tmp_path, layout):
    plan = plan_string("dut", 0.35, 5, 4)
    cell, _ = draw_string(layout, plan)
    path = tmp_path / "dut.gds"
    write_gds(layout, cell, path)
    found = check_file(path, "dut", string_rings(plan))
    assert [result.passed for result in found] == [True], [result.line() for result in found]


def test_same_parameters_same_bytes(tmp_path):
    for name in ("first", "second"):
        layout = new_layout()
        cell, _ = draw_string(layout, plan_string("eis_res_string_4", 0.35, 5, 4))
        write_gds(layout, cell, tmp_path / f"{name}.gds")
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


# Subcircuit

def test_subckt_has_one_device_per_segment():
    assert string_subckt(plan_string("eis_res_string_4", 0.35, 5, 4)).text() == (
        ".subckt eis_res_string_4 a b t1 t2 t3 vss\n"
        "XR0 a t1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n"
        "XR1 t1 t2 vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n"
        "XR2 t2 t3 vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n"
        "XR3 t3 b vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n"
        ".ends eis_res_string_4\n")
    text = string_subckt(plan_string("r", 5.73, 0.75)).text()
    assert text.splitlines()[1:3] == ["XR0 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=0.75", ".ends r"]


# Bench

def design_of(name):
    return design_resistance(plan_string(name, **cells.primitive(name)[1]))


def test_build_writes_the_design_value(tmp_path):
    cells.build("eis_res_string_4", tmp_path / "x.gds", tmp_path / "x.spice")
    found = re.search(r"(?m)^\.param r_design_eis_res_string_4 = (\S+)$", (tmp_path / "x.param").read_text())
    assert float(found[1]) == pytest.approx(design_of("eis_res_string_4"), rel=1e-8)


def run_bench(tmp_path, string_lines, rz_lines):
    cell = tmp_path / "cells.spice"
    cell.write_text("\n".join([".subckt eis_res_string_4 a b t1 t2 t3 vss"] + string_lines + [".ends",
                               ".subckt eis_ssf_rz a b vss"] + rz_lines + [".ends"]) + "\n")
    return decks.run(tmp_path / "run", decks.deck("primitives/res.sp", cell, "tt", 27, dict(vdd=1.8)))


def kit_lines(name):
    return string_subckt(plan_string(name, **cells.primitive(name)[1])).text().splitlines()[1:-1]


@pytest.mark.parametrize("error", [0.0499, 0.0501, -0.0499, -0.0501])
def test_bench_reads_a_known_error(tmp_path, error):
    quarter = design_of("eis_res_string_4") * (1 + error) / 4
    nets = ["a", "t1", "t2", "t3", "b"]
    rz = design_of("eis_ssf_rz") * (1 - error / 2)
    found = run_bench(tmp_path, [f"R{index} {nets[index]} {nets[index + 1]} {quarter:.12g}" for index in range(4)],
                      [f"R0 a b {rz:.12g}"])
    assert found["r_error"] == [pytest.approx(error, abs=1e-7), pytest.approx(-error / 2, abs=1e-7)]


def test_bench_on_the_kit_devices_reads_the_design_value(tmp_path):
    found = run_bench(tmp_path, kit_lines("eis_res_string_4"), kit_lines("eis_ssf_rz"))
    assert found["r_error"] == [pytest.approx(0, abs=1e-3), pytest.approx(0, abs=1e-3)]
