import math
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import decks
from conftest import labels, shapes
from eisbufferlib import DesignRuleError, tech
from eisbufferlib.devices import mim
from eisbufferlib.layout import new_layout
from eisbufferlib.primitives import mim_array
from eisbufferlib.primitives.mim_array import KitValueError
from eisbufferlib.sizing.ssf import load_sizes

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def kit_models():
    return mim_array.kit_file(mim_array.KIT_MODELS)


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


# Design value

def test_kit_typical_values():
    values = mim_array.read_unit_values()
    assert values.area == pytest.approx(2e-15, rel=1e-12)
    assert values.dw == pytest.approx(0.15, rel=1e-12)


def test_one_unit_by_hand():
    # 2 fF/um2 over (10 + 0.15) x (10 + 0.15) um
    plan = mim_array.plan_mim_array("one", 10, 10)
    assert mim_array.design_capacitance(plan) == pytest.approx(2e-15 * 10.15 * 10.15, rel=1e-9)
    assert mim_array.design_capacitance(plan) == pytest.approx(206.045e-15, rel=1e-9)


def test_two_by_two_by_hand():
    # area 400 um2, perimeter 160 um: 2 fF * (400 + 0.15 * 160 / 2 + 4 * 0.15 ** 2)
    plan = mim_array.plan_mim_array("eis_mim_2x2", 10, 10, rows=2, columns=2)
    assert mim_array.drawn_area(plan) == pytest.approx(400)
    assert mim_array.drawn_perimeter(plan) == pytest.approx(160)
    assert mim_array.design_capacitance(plan) == pytest.approx(824.18e-15, rel=1e-9)


def test_unequal_sides_by_hand():
    # 2 fF * (12 + 0.15) * (6 + 0.15) per unit, two units
    plan = mim_array.plan_mim_array("rect", 12, 6, columns=2)
    assert mim_array.design_capacitance(plan) == pytest.approx(2 * 2e-15 * 12.15 * 6.15, rel=1e-9)


def test_dummies_add_nothing():
    plain = mim_array.plan_mim_array("plain", 4, 4, rows=2, columns=3)
    ringed = mim_array.plan_mim_array("ringed", 4, 4, rows=2, columns=3, dummy_ring=True)
    assert mim_array.design_capacitance(ringed) == mim_array.design_capacitance(plain)


def test_values_of_own_case():
    values = mim_array.read_unit_values(CASES / "mim_parameters.spice", kit_models())
    assert values.area == pytest.approx(1.5e-15, rel=1e-12)
    assert values.dw == pytest.approx(0.2, rel=1e-12)
    plan = mim_array.plan_mim_array("one", 5, 3)
    assert mim_array.design_capacitance(plan, values) == pytest.approx(1.5e-15 * 5.2 * 3.2, rel=1e-9)


def test_design_param_lines():
    plan = mim_array.plan_mim_array("eis_mim_2x2", 10, 10, rows=2, columns=2)
    lines = mim_array.design_param(plan).splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == ".param c_design_eis_mim_2x2 = 8.2418e-13"
    assert lines[2] == ".csparam c_design_eis_mim_2x2 = {c_design_eis_mim_2x2}"


@pytest.mark.parametrize("case, message", [
    ("mim_parameters_garbled.spice", "cannot read sw_cap_mim_ca"),
    ("mim_parameters_no_dw.spice", "has no .param sw_cap_mim_dw"),
    ("mim_parameters_shifted.spice", "corner shift"),
])
def test_bad_parameter_file(case, message):
    with pytest.raises(KitValueError, match=message):
        mim_array.read_unit_values(CASES / case, kit_models())


def test_missing_parameter_file(tmp_path):
    with pytest.raises(KitValueError, match="cannot read .*none.spice"):
        mim_array.read_unit_values(tmp_path / "none.spice", kit_models())


def test_model_without_width_offset():
    with pytest.raises(KitValueError, match="no longer"):
        mim_array.read_unit_values(CASES / "mim_parameters.spice", CASES / "mim_models_area_only.spice")


def test_models_without_the_device():
    with pytest.raises(KitValueError, match="no subcircuit sky130_fd_pr__cap_mim_m3_1"):
        mim_array.read_unit_values(CASES / "mim_parameters.spice", CASES / "mim_parameters.spice")


def test_kit_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitValueError, match="PDK_ROOT is not set"):
        mim_array.read_unit_values()


def test_kit_without_the_parameter_file_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(KitValueError, match="cannot read"):
        mim_array.build("dut", out / "dut.gds", out / "dut.spice", out / "dut.param", w=10, l=10)
    assert list(out.iterdir()) == []


# Bench: cap_error from a cell of known capacitance

def bench(tmp_path, array_factor, cc_factor, with_design=True):
    array = mim_array.plan_mim_array("eis_mim_2x2", 10, 10, rows=2, columns=2)
    sizes = load_sizes()
    cc = mim_array.plan_mim_array("eis_ssf_cc", sizes.cc_w, sizes.cc_l)
    lines = []
    for plan, factor in ((array, array_factor), (cc, cc_factor)):
        value = factor * mim_array.design_capacitance(plan)
        lines += [f".subckt {plan.name} top bottom", f"C1 top bottom {value:.12g}", ".ends"]
        if with_design:
            (tmp_path / f"{plan.name}.param").write_text(mim_array.design_param(plan))
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(lines) + "\n")
    text = decks.deck("primitives/mim.sp", cells, "tt", 27, dict(vdd=1.8))
    place = f"{decks.ROOT}/build/spice/"
    assert place in text
    return decks.run(tmp_path / "run", text.replace(place, f"{tmp_path}/"))


@pytest.mark.parametrize("factor", [1.049, 1.051, 0.951, 0.949])
def test_cap_error_near_the_limit(tmp_path, factor):
    found = bench(tmp_path, factor, 2 - factor)
    assert found["cap_error"][0] == pytest.approx(factor - 1, abs=1e-6)
    assert found["cap_error"][1] == pytest.approx(1 - factor, abs=1e-6)
    assert found["cap_mim_2x2"] == [pytest.approx(factor * 824.18e-15, rel=1e-6)]


def test_bench_without_design_values_fails(tmp_path):
    with pytest.raises(AssertionError):
        bench(tmp_path, 1.0, 1.0, with_design=False)


# Parameter checks

def test_smallest_and_largest_units_draw():
    mim_array.plan_mim_array("small", tech.MIM_MIN_SIDE, tech.MIM_MIN_SIDE)
    mim_array.plan_mim_array("large", tech.MIM_MAX_SIDE, tech.MIM_MAX_SIDE)
    mim.cap_mim_m3_1(new_layout(), "small", 2.005, 2.0)
    mim.cap_mim_m3_1(new_layout(), "large", 29.995, 30.0)


BAD = [
    (dict(w=1.995), "mim.min_side"),
    (dict(l=1.995), "mim.min_side"),
    (dict(w=30.005), "mim.max_side"),
    (dict(l=30.005), "mim.max_side"),
    (dict(w=10.002), "grid"),
    (dict(l=10.0025), "grid"),
    (dict(rows=0), "rows"),
    (dict(columns=0), "columns"),
    (dict(rows=-1), "rows"),
    (dict(columns=1.5), "columns"),
    (dict(rows=True), "rows"),
    (dict(dummy_ring=1), "dummy_ring"),
    (dict(kit="nokit"), "kit"),
    (dict(w="10"), "value"),
    (dict(l=None), "value"),
    (dict(w=math.nan), "value"),
    (dict(w=True), "value"),
]


@pytest.mark.parametrize("change, rule", BAD)
def test_bad_parameter_writes_no_file(tmp_path, change, rule):
    parameters = dict(w=10, l=10, rows=2, columns=2, dummy_ring=False) | change
    with pytest.raises(DesignRuleError) as error:
        mim_array.build("dut", tmp_path / "dut.gds", tmp_path / "dut.spice", tmp_path / "dut.param", **parameters)
    assert error.value.rule == rule
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("change, rule", [(change, rule) for change, rule in BAD if set(change) <= {"w", "l", "kit"}])
def test_bad_unit_parameter(change, rule):
    parameters = dict(w=10, l=10) | change
    layout = new_layout()
    with pytest.raises(DesignRuleError) as error:
        mim.cap_mim_m3_1(layout, "dut", **parameters)
    assert error.value.rule == rule
    assert not layout.has_cell("dut")


# Layout

def test_capm_is_drawn_w_by_l():
    layout = new_layout()
    cell, _ = mim_array.draw_mim_array(layout, mim_array.plan_mim_array("dut", 12, 6, rows=2, columns=3))
    boxes = [polygon.bbox() for polygon in shapes(cell, tech.CAPM)]
    assert len(boxes) == 6
    assert {(box.width(), box.height()) for box in boxes} == {(12000, 6000)}


def test_ports_are_labelled_on_their_metal():
    layout = new_layout()
    cell, ports = mim_array.draw_mim_array(layout, mim_array.plan_mim_array("dut", 10, 10, rows=2, columns=2))
    assert labels(cell, tech.MET4_LABEL) == ["top"]
    assert labels(cell, tech.MET3_LABEL) == ["bottom"]
    assert ports.names() == ["top", "bottom"]
    assert ports.first("top").layer == tech.MET4
    assert ports.first("bottom").layer == tech.MET3
    # the bottom label must not sit on capm, where Magic reads met3 as the top plate
    bottom = db.Box(*ports.first("bottom").box)
    assert (region(cell, tech.CAPM) & db.Region(bottom)).is_empty()
    assert (db.Region(bottom) - region(cell, tech.MET3)).is_empty()


def test_top_plates_are_one_piece_and_dummies_apart():
    layout = new_layout()
    plan = mim_array.plan_mim_array("dut", 4, 3, rows=2, columns=3, dummy_ring=True)
    cell, ports = mim_array.draw_mim_array(layout, plan)
    pieces = list(region(cell, tech.MET4).each())
    top = [piece for piece in pieces if piece.bbox().contains(db.Box(*ports.first("top").box).center())]
    assert len(top) == 1
    capm = region(cell, tech.CAPM)
    assert (capm.interacting(db.Region(top[0])).count()) == 6
    assert len(pieces) == 1 + plan.dummies


def test_every_dummy_is_tied_to_the_bottom_plate():
    layout = new_layout()
    plan = mim_array.plan_mim_array("dut", 4, 3, rows=2, columns=3, dummy_ring=True)
    cell, _ = mim_array.draw_mim_array(layout, plan)
    ties = region(cell, tech.VIA3) - region(cell, tech.CAPM)
    assert ties.count() == plan.dummies
    for piece in region(cell, tech.MET4).each():
        touching = ties.interacting(db.Region(piece)).count()
        assert touching in (0, 1)
    assert (ties - region(cell, tech.MET3)).is_empty()


def test_without_ring_no_via_leaves_the_capm():
    layout = new_layout()
    cell, _ = mim_array.draw_mim_array(layout, mim_array.plan_mim_array("dut", 10, 10, rows=2, columns=2))
    assert (region(cell, tech.VIA3) - region(cell, tech.CAPM)).is_empty()
    assert region(cell, tech.MET4).count() == 1


def test_single_array_unit_is_the_unit_generator():
    layout = new_layout()
    unit, _ = mim.cap_mim_m3_1(layout, "unit", 16, 16)
    array, _ = mim_array.draw_mim_array(layout, mim_array.plan_mim_array("array", 16, 16))
    for layer in (tech.MET3, tech.CAPM, tech.VIA3, tech.MET4, tech.MET3_PIN, tech.MET4_PIN):
        assert (region(unit, layer) ^ region(array, layer)).is_empty(), layer


# Subcircuits

def test_two_by_two_subckt():
    plan = mim_array.plan_mim_array("eis_mim_2x2", 10, 10, rows=2, columns=2)
    assert mim_array.mim_array_subckt(plan).text() == (
        ".subckt eis_mim_2x2 top bottom\n"
        + "".join(f"XC{index} top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n" for index in range(4))
        + ".ends eis_mim_2x2\n")


def test_unit_subckt():
    assert mim.unit_subckt("cc", 16, 12.5).text() == (
        ".subckt cc top bottom\nXC0 top bottom sky130_fd_pr__cap_mim_m3_1 w=16 l=12.5\n.ends cc\n")


def test_dummies_in_the_subckt():
    plan = mim_array.plan_mim_array("dut", 4, 3, rows=1, columns=2, dummy_ring=True)
    lines = mim_array.mim_array_subckt(plan).text().splitlines()[1:-1]
    assert len(lines) == 12
    assert [line.split()[1:3] for line in lines] == [["top", "bottom"]] * 2 + [["bottom", "bottom"]] * 10
    assert not any(" m=" in line for line in lines)


@pytest.mark.parametrize("section, w, l", [("cc", 22.0, 5.3), ("cc_vdd", 22.0, 11.0)])
def test_follower_cc_from_the_size_table(section, w, l):
    with open(ROOT / "eisbufferlib" / "sizing" / "ssf_sizes.toml", "rb") as handle:
        cc = tomllib.load(handle)[section]
    plan = mim_array.plan_mim_array(f"eis_ssf_{section}", cc["w"], cc["l"])
    assert (plan.w, plan.l, plan.units) == (w, l, 1)
    assert mim_array.design_capacitance(plan) == pytest.approx(2e-15 * (w + 0.15) * (l + 0.15), rel=1e-9)


# Same parameters, same bytes

def build_all(folder, **parameters):
    folder.mkdir()
    mim_array.build("dut", folder / "dut.gds", folder / "dut.spice", folder / "dut.param", **parameters)
    return {path.name: path.read_bytes() for path in folder.iterdir()}


@pytest.mark.parametrize("parameters", [dict(w=10, l=10, rows=2, columns=2),
                                        dict(w=3, l=2.5, rows=2, columns=3, dummy_ring=True)])
def test_same_parameters_same_bytes(tmp_path, parameters):
    assert build_all(tmp_path / "first", **parameters) == build_all(tmp_path / "second", **parameters)


def test_fresh_process_gives_same_gds(tmp_path):
    here = build_all(tmp_path / "here", w=16, l=16)
    script = ("import sys; from pathlib import Path; from eisbufferlib.primitives import mim_array; "
              "out = Path(sys.argv[1]); "
              "mim_array.build('dut', out / 'dut.gds', out / 'dut.spice', out / 'dut.param', w=16, l=16)")
    (tmp_path / "there").mkdir()
    subprocess.run([sys.executable, "-c", script, str(tmp_path / "there")], check=True, cwd=ROOT)
    assert (tmp_path / "there" / "dut.gds").read_bytes() == here["dut.gds"]
