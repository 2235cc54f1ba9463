import pytest

from eisbufferlib import DesignRuleError, tech
from eisbufferlib.devices import mos, taps
from eisbufferlib.layout import snap, snap_up
from eisbufferlib.primitives import device_array, guard_ring

GENERATORS = {"nfet_01v8": mos.nfet_01v8, "pfet_01v8": mos.pfet_01v8, "pfet_01v8_lvt": mos.pfet_01v8_lvt}
MINIMA = {"nfet_01v8": (0.42, 0.15), "pfet_01v8": (0.42, 0.15), "pfet_01v8_lvt": (0.42, 0.35)}


@pytest.mark.parametrize("kind", sorted(GENERATORS))
def test_minimum_size_draws(layout, kind):
    w, l = MINIMA[kind]
    cell, ports = GENERATORS[kind](layout, "dut", w, l, fingers=2, dummies=1)
    assert set(ports.names()) == {"s", "d", "g", "dummy"}
    assert cell.bbox().width() > 0


@pytest.mark.parametrize("kind", sorted(GENERATORS))
def test_just_past_minimum_draws(layout, kind):
    w, l = MINIMA[kind]
    GENERATORS[kind](layout, "wide", round(w + 0.005, 3), l)
    GENERATORS[kind](layout, "long", w, round(l + 0.005, 3))


@pytest.mark.parametrize("kind", sorted(GENERATORS))
def test_width_just_under_minimum(layout, kind):
    w, l = MINIMA[kind]
    with pytest.raises(DesignRuleError) as error:
        GENERATORS[kind](layout, "dut", round(w - 0.005, 3), l)
    assert error.value.rule == "difftap.2"
    assert error.value.value == pytest.approx(w - 0.005)


@pytest.mark.parametrize("kind", sorted(GENERATORS))
def test_length_just_under_minimum(layout, kind):
    w, l = MINIMA[kind]
    with pytest.raises(DesignRuleError) as error:
        GENERATORS[kind](layout, "dut", w, round(l - 0.005, 3))
    assert error.value.rule == "poly.1a"
    assert "gate length" in str(error.value)


@pytest.mark.parametrize("w, l", [(0.4225, 0.5), (1.003, 0.5), (1.0, 0.152), (1.0, 0.1501)])
def test_off_grid(layout, w, l):
    with pytest.raises(DesignRuleError) as error:
        mos.nfet_01v8(layout, "dut", w, l)
    assert error.value.rule == "grid"


@pytest.mark.parametrize("fingers", [0, -2, 1.5, True, "4", None])
def test_bad_finger_count(layout, fingers):
    with pytest.raises(DesignRuleError) as error:
        mos.pfet_01v8(layout, "dut", 1.0, 0.5, fingers=fingers)
    assert error.value.rule == "fingers"


@pytest.mark.parametrize("dummies", [-1, 0.5, False])
def test_bad_dummy_count(layout, dummies):
    with pytest.raises(DesignRuleError) as error:
        mos.pfet_01v8(layout, "dut", 1.0, 0.5, dummies=dummies)
    assert error.value.rule == "dummies"


@pytest.mark.parametrize("w", ["1.0", None, float("nan")])
def test_garbled_width(layout, w):
    with pytest.raises(DesignRuleError) as error:
        mos.nfet_01v8(layout, "dut", w, 0.5)
    assert error.value.rule == "value"


def test_unknown_kit(layout):
    with pytest.raises(DesignRuleError) as error:
        mos.nfet_01v8(layout, "dut", 1.0, 0.5, kit="nokit")
    assert error.value.rule == "kit"
    assert error.value.value == "nokit"
    with pytest.raises(DesignRuleError):
        guard_ring.ptap_ring(layout, "ring", 2, 2, kit="nokit")
    with pytest.raises(DesignRuleError):
        taps.tap(layout, "tap", "p", 1, 1, kit="nokit")
    with pytest.raises(DesignRuleError):
        device_array.plan_array("dut", "nfet_01v8", 1.0, 0.5, kit="nokit")


def test_unknown_device():
    with pytest.raises(DesignRuleError) as error:
        device_array.plan_array("dut", "nodevice", 1.0, 0.5)
    assert error.value.rule == "device"
    with pytest.raises(DesignRuleError):
        mos.plan_device("nfet_01v8_nodevice", 1.0, 0.5, 1)


def test_array_units():
    with pytest.raises(DesignRuleError) as error:
        device_array.plan_array("dut", "nfet_01v8", 1.0, 0.5, units=2, fingers=3)
    assert error.value.rule == "fingers"
    with pytest.raises(DesignRuleError) as error:
        device_array.plan_array("dut", "nfet_01v8", 1.0, 0.5, units=0)
    assert error.value.rule == "units"
    with pytest.raises(DesignRuleError) as error:
        device_array.plan_array("dut", "nfet_01v8", 1.0, 0.5, body="s")
    assert error.value.rule == "body"


def test_row_needs_matching_diffusions():
    with pytest.raises(DesignRuleError) as error:
        mos.plan_row("nfet_01v8", 1.0, 0.5, ["g", "g"], ["s", "d"])
    assert error.value.rule == "diffusions"
    with pytest.raises(DesignRuleError) as error:
        mos.plan_row("nfet_01v8", 1.0, 0.5, [None, "g"], ["s", "s", "d"])
    assert error.value.rule == "dummy"


@pytest.mark.parametrize("maker", [guard_ring.ptap_ring, guard_ring.ntap_ring, guard_ring.nested_rings])
def test_ring_inner_minimum(layout, maker):
    maker(layout, "ring_ok", 1.0, 1.0)
    maker(layout, "ring_past", 1.005, 1.005)
    with pytest.raises(DesignRuleError) as error:
        maker(layout, "ring_narrow", 0.995, 1.0)
    assert error.value.rule == "guard_ring.inner"
    with pytest.raises(DesignRuleError):
        maker(layout, "ring_short", 1.0, 0.995)
    with pytest.raises(DesignRuleError) as error:
        maker(layout, "ring_grid", 1.0025, 1.0)
    assert error.value.rule == "grid"


@pytest.mark.parametrize("kind", ["p", "n"])
def test_tap_minimum(layout, kind):
    taps.tap(layout, "tap_ok", kind, 0.41, 0.41)
    taps.tap(layout, "tap_past", kind, 0.415, 0.415)
    with pytest.raises(DesignRuleError) as error:
        taps.tap(layout, "tap_small", kind, 0.405, 0.41)
    assert error.value.rule == "licon.7"
    with pytest.raises(DesignRuleError):
        taps.tap(layout, "tap_low", kind, 0.41, 0.405)


def test_tap_kind(layout):
    with pytest.raises(DesignRuleError) as error:
        taps.tap(layout, "tap", "x", 1, 1)
    assert error.value.rule == "tap"


def test_grid_helper():
    assert tech.nm(0.42) == 420
    assert tech.nm(2) == 2000
    assert tech.nm(0.005) == 5
    with pytest.raises(DesignRuleError):
        tech.nm(0.0025)


@pytest.mark.parametrize("value, down, up", [(0, 0, 0), (5, 5, 5), (6, 5, 10), (9, 5, 10), (-1, -5, 0), (-6, -10, -5)])
def test_snap(value, down, up):
    assert snap(value) == down
    assert snap_up(value) == up


@pytest.mark.parametrize("side, grow", [(0.41, 215), (0.415, 215), (0.42, 210)])
def test_tap_well_on_grid(layout, side, grow):
    cell, _ = taps.tap(layout, "tap", "n", side, side)
    well = cell.bbox_per_layer(layout.layer(*tech.NWELL))
    assert (well.left, well.bottom) == (-grow, -grow)
