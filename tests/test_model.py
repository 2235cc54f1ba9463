import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

import decks
from eisbufferlib import tech
from eisbufferlib.blocks import ssf as block_layout
from eisbufferlib.checks import capacitance
from eisbufferlib.layout import new_layout
from eisbufferlib.sizing import ssf

ROOT = decks.ROOT
SOURCE = ROOT / "models" / "ssf.va"
WRAPPER = ROOT / "models" / "eis_ssf.spice"
COMPILED = ROOT / "build" / "models" / "ssf.osdi"
EXTRACTED = ROOT / "build" / "extracted" / "eis_ssf.spice"
DC_DECK = "../tests/cases/ssf_dc.sp"
ZERO_DECK = "../tests/cases/ssf_zero_reference.sp"
FINGER_DECK = "../tests/cases/ssf_m1_finger.sp"

SPECIFICATION = ssf.load_specification()
TYPICAL = ssf.find_corner(ssf.load_corners(), "tt")
LOW, HIGH = min(SPECIFICATION.scales), max(SPECIFICATION.scales)

# Both window ends at the signed-off scales, where the model takes its parameters, and at the
# nominal reference, which the model interpolates
POINTS = [(below, scale) for below in SPECIFICATION.window for scale in (LOW, 1.0, HIGH)]
BENCHES = ("op", "ac", "zout", "cin")
FIGURES = ("gain", "bw", "rout", "shift", "idd", "cin")
TOLERANCE = 0.05

# Clip levels and ibias, in volts
DC_FIGURES = ("bottom", "low_knee", "high_knee", "top", "ibias_half", "ibias_nominal", "ibias_twice")
DC_TOLERANCE = 0.01

# With no reference, the output over the input levels of the window, in volts, and the supply
# current, which must stay under a tenth of a microampere
ZERO_FIGURES = ("out_low", "out_high")
ZERO_GAIN = 0.1
ZERO_IDD = 1e-7

# Input capacitance against the hand estimate
HAND_TOLERANCE = 0.3


# compiling

def compile_model(source, target):
    """Compile a Verilog-A file with OpenVAF; fail when it is missing or does not compile."""
    if not source.is_file():
        raise AssertionError(f"no model source {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0 or not target.is_file():
        raise AssertionError(f"openvaf did not compile {source}:\n{(result.stdout + result.stderr)[-2000:]}")
    return target


def compiled(source=SOURCE, target=COMPILED):
    """The model built by make, which must be there and newer than its source."""
    if not source.is_file():
        raise AssertionError(f"no model source {source}")
    if not target.is_file():
        raise AssertionError(f"{target} is not there (make all)")
    if target.stat().st_mtime < source.stat().st_mtime:
        raise AssertionError(f"{target} is older than {source} (make all)")
    return target


def patched(tmp_path, prefix, factor, expected=4):
    """A copy of the model with every parameter named PREFIX_* (or PREFIX alone when one is expected)
    scaled by FACTOR, compiled in tmp_path."""
    name = rf"{prefix}_\w+" if expected > 1 else prefix
    pattern = re.compile(rf"^(\s*parameter real {name} = )([-+0-9.eE]+)", re.MULTILINE)
    text, count = pattern.subn(lambda match: f"{match[1]}{float(match[2]) * factor!r}", SOURCE.read_text())
    if count != expected:
        raise AssertionError(f"expected {expected} {prefix} parameters in {SOURCE}, found {count}")
    return compiled_copy(tmp_path, text)


def compiled_copy(tmp_path, text):
    source = tmp_path / "ssf.va"
    source.write_text(text)
    return compile_model(source, tmp_path / "ssf.osdi")


def with_the_old_floor(tmp_path):
    """A copy of the model as it was before it turned off: the scale floored at 0.05 and always on."""
    text = SOURCE.read_text()
    for line, old in (("scale = ibias_current / iref;", "scale = max(ibias_current / iref, 0.05);"),
                      ("on = 1 - exp(-pow(scale / on_scale, 2));", "on = 1;")):
        if text.count(line) != 1:
            raise AssertionError(f"{SOURCE} no longer has the line {line!r}")
        text = text.replace(line, old)
    return compiled_copy(tmp_path, text)


# decks

def model_text(text, osdi):
    """A bench deck for the model: the model loaded in place of the kit, which it does not use."""
    title, library, *rest = text.splitlines()
    assert library.startswith(".lib "), library
    return "\n".join([title, ".control", f"pre_osdi {osdi}", ".endc", *rest]) + "\n"


def bench_text(bench, cells, below, scale, osdi=None):
    text = decks.deck(f"ssf/{bench}.sp", cells, TYPICAL.process, TYPICAL.temp,
                      dict(vdd=TYPICAL.vdd, below_vdd=below, ibias_scale=scale, cload=SPECIFICATION.cload))
    return model_text(text, osdi) if osdi else text


def one(found, name):
    values = found.get(name)
    if not values:
        raise AssertionError(f"the deck printed no {name}")
    return values[-1]


def figures(folder, cells, below, scale, osdi=None):
    """Gain, bandwidth, output resistance, level shift and supply current at one window point."""
    found = {}
    for bench in BENCHES:
        found.update(decks.run(folder / f"{bench}_{below}_{scale}", bench_text(bench, cells, below, scale, osdi)))
    return dict(gain=one(found, "gain"), bw=one(found, "bw"), rout=one(found, "rout"), idd=one(found, "idd"),
                shift=TYPICAL.vdd - below - one(found, "vin"), cin=one(found, "cin"))


def all_figures(folder, cells, osdi=None, workers=1):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {point: pool.submit(figures, folder, cells, *point, osdi) for point in POINTS}
        return {point: run.result() for point, run in runs.items()}


def dc_figures(folder, cells, osdi=None):
    text = decks.deck(DC_DECK, cells, TYPICAL.process, TYPICAL.temp,
                      dict(vdd=TYPICAL.vdd, cload=SPECIFICATION.cload))
    found = decks.run(folder, model_text(text, osdi) if osdi else text)
    return {name: one(found, name) for name in DC_FIGURES}


def zero_figures(folder, cells, osdi=None):
    text = decks.deck(ZERO_DECK, cells, TYPICAL.process, TYPICAL.temp,
                      dict(vdd=TYPICAL.vdd, cload=SPECIFICATION.cload))
    found = decks.run(folder, model_text(text, osdi) if osdi else text)
    return {name: one(found, name) for name in ZERO_FIGURES + ("idd",)}


def finger_capacitances(folder, source, gate, drain):
    """Gate capacitances of one finger of M1, intrinsic and overlap, at the given pin levels."""
    m1 = ssf.load_sizes().m1
    text = decks.deck(FINGER_DECK, None, TYPICAL.process, TYPICAL.temp,
                      dict(source=source, gate=gate, drain=drain, width=m1.w, length=m1.l))
    found = decks.run(folder, text)
    return {name: one(found, name) for name in ("id", "cgs", "cgd", "cgb", "cgdo", "cgso")}


def hand_input_capacitance(finger, fingers, gain, wiring):
    """Cgd of M1 in full, the gate's capacitance to its source and body, which both sit on out,
    times 1 - gain, and in's wiring in full."""
    to_drain = finger["cgd"] + finger["cgdo"]
    to_out = finger["cgs"] + finger["cgb"] + finger["cgso"]
    return fingers * (to_drain + to_out * (1 - gain)) + wiring


# comparing

def misses(model, block, names=FIGURES, tolerance=TOLERANCE):
    """Figures of the model more than the tolerance off the block's, relative to the block's."""
    found = []
    for name in names:
        ours, theirs = model.get(name), block.get(name)
        if not all(isinstance(value, float) and math.isfinite(value) for value in (ours, theirs)) or theirs == 0:
            found.append(f"{name}: model {ours}, block {theirs}")
        elif abs(ours / theirs - 1) > tolerance:
            found.append(f"{name}: model {ours:.6g}, block {theirs:.6g}")
    return found


def dc_misses(model, block, names=DC_FIGURES):
    found = []
    for name in names:
        ours, theirs = model.get(name), block.get(name)
        if not all(isinstance(value, float) and math.isfinite(value) for value in (ours, theirs)):
            found.append(f"{name}: model {ours}, block {theirs}")
        elif abs(ours - theirs) > DC_TOLERANCE:
            found.append(f"{name}: model {ours:.4f} V, block {theirs:.4f} V")
    return found


def zero_misses(model, block):
    """The model's output with no reference more than the dc tolerance off the block's, and either
    of them still following the input or drawing current."""
    found = dc_misses(model, block, ZERO_FIGURES)
    span = 0.95 - 0.6
    for name, figures_ in (("model", model), ("block", block)):
        low, high, idd = (figures_.get(key) for key in ZERO_FIGURES + ("idd",))
        if not all(isinstance(value, float) and math.isfinite(value) for value in (low, high, idd)):
            found.append(f"{name}: out_low {low}, out_high {high}, idd {idd}")
            continue
        if abs(high - low) / span > ZERO_GAIN:
            found.append(f"{name} still follows the input, gain {(high - low) / span:.3f}")
        if abs(idd) > ZERO_IDD:
            found.append(f"{name} draws {idd:.3g} A")
    return found


# fixtures

@pytest.fixture(scope="module")
def extracted():
    # CI runs the tests before signoff, so the sign-off run's netlist is not there yet, and it
    # could be older than the built GDS. signoff's own extraction takes seconds.
    EXTRACTED.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/ssf.toml", "eis_ssf"], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0 and EXTRACTED.is_file(), (result.stdout + result.stderr)[-2000:]
    return EXTRACTED


@pytest.fixture(scope="module")
def block(extracted, tmp_path_factory):
    return all_figures(tmp_path_factory.mktemp("block"), extracted, workers=2)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return all_figures(tmp_path_factory.mktemp("model"), WRAPPER, compiled())


# the model against the extracted follower

@pytest.mark.parametrize("point", POINTS, ids=[f"below{below}_scale{scale}" for below, scale in POINTS])
def test_model_agrees_with_the_extracted_follower(block, model, point):
    for name in FIGURES:
        print(f"{name} = model {model[point][name]:.6g}, block {block[point][name]:.6g}")
    assert misses(model[point], block[point]) == []


def test_model_clips_and_biases_as_the_extracted_follower(extracted, tmp_path):
    ours = dc_figures(tmp_path / "model", WRAPPER, compiled())
    theirs = dc_figures(tmp_path / "block", extracted)
    for name in DC_FIGURES:
        print(f"{name} = model {ours[name]:.4f} V, block {theirs[name]:.4f} V")
    assert dc_misses(ours, theirs) == []


@pytest.mark.parametrize("prefix, factor, expected", [("bw", 0.5, 4), ("rout", 2.0, 4), ("cin", 2.0, 1)])
def test_model_off_by_two_fails(block, tmp_path, prefix, factor, expected):
    wrong = all_figures(tmp_path, WRAPPER, patched(tmp_path, prefix, factor, expected))
    for point in POINTS:
        assert [miss.split(":")[0] for miss in misses(wrong[point], block[point])] == [prefix]
        assert wrong[point][prefix] / block[point][prefix] == pytest.approx(factor, rel=TOLERANCE)


# with no reference current

@pytest.fixture(scope="module")
def block_without_reference(extracted, tmp_path_factory):
    return zero_figures(tmp_path_factory.mktemp("zero_block"), extracted)


def test_model_stops_buffering_as_the_extracted_follower(block_without_reference, tmp_path):
    ours = zero_figures(tmp_path, WRAPPER, compiled())
    for name in ZERO_FIGURES + ("idd",):
        print(f"{name} = model {ours[name]:.6g}, block {block_without_reference[name]:.6g}")
    assert zero_misses(ours, block_without_reference) == []


def test_model_with_the_old_floor_still_buffers(block_without_reference, tmp_path):
    ours = zero_figures(tmp_path, WRAPPER, with_the_old_floor(tmp_path))
    for name in ZERO_FIGURES + ("idd",):
        print(f"{name} = old model {ours[name]:.6g}, block {block_without_reference[name]:.6g}")
    found = zero_misses(ours, block_without_reference)
    assert any(miss.startswith("model still follows the input") for miss in found), found
    assert any(miss.startswith("out_") for miss in found), found


# input capacitance of the extracted follower against a hand estimate

def test_input_capacitance_against_the_hand_estimate(block, tmp_path):
    below, scale = POINTS[0]
    measured = block[(below, scale)]
    source = TYPICAL.vdd - below
    # M1's drain, x, sits near 0.6 V at tt; the gate capacitances hardly move with it in saturation.
    finger = finger_capacitances(tmp_path, source, source - measured["shift"], 0.6)
    sizes = ssf.load_sizes()
    m1 = sizes.m1
    share = SPECIFICATION.iref * scale * sizes.x_units / sizes.reference_units / m1.count
    assert finger["id"] == pytest.approx(share, rel=0.25), "the finger is not at M1's operating point"
    layout = new_layout()
    drawing = block_layout.draw_block(layout)
    pin = next(port for port in drawing.ports.items if port.name == "in")
    assert tuple(pin.layer) == tech.MET2, pin
    left, bottom, right, top = pin.box
    wiring = capacitance.hand_estimate(layout, drawing.cell, "met2", ((left + right) // 2, (bottom + top) // 2)).total
    estimate = hand_input_capacitance(finger, m1.count, measured["gain"], wiring)
    print(f"finger: {', '.join(f'{name} = {value:.4g}' for name, value in finger.items())}")
    print(f"cin = {measured['cin']:.4g} F, hand estimate {estimate:.4g} F of which wiring {wiring:.4g} F")
    assert capacitance.agree(measured["cin"], estimate, HAND_TOLERANCE)


FINGER = dict(cgs=9e-15, cgd=1e-18, cgb=16e-15, cgdo=1.4e-16, cgso=1.4e-16)


def test_hand_estimate_counts_the_drain_in_full_and_the_rest_by_one_minus_gain():
    assert hand_input_capacitance(FINGER, 20, 1.0, 0.0) == pytest.approx(20 * 1.41e-16)
    assert hand_input_capacitance(FINGER, 20, 0.0, 1e-15) == pytest.approx(20 * (25.141e-15 + 1.4e-16) + 1e-15)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_hand_estimate_catches_a_factor_of_two(factor):
    estimate = hand_input_capacitance(FINGER, 20, 0.9876, 11e-15)
    assert not capacitance.agree(estimate * factor, estimate, HAND_TOLERANCE)
    assert capacitance.agree(estimate * 1.29, estimate, HAND_TOLERANCE)
    assert not capacitance.agree(estimate * 1.31, estimate, HAND_TOLERANCE)


# a model that is missing or not compiled

def test_missing_source_does_not_compile(tmp_path):
    with pytest.raises(AssertionError, match="no model source"):
        compile_model(tmp_path / "ssf.va", tmp_path / "ssf.osdi")


def test_garbled_source_does_not_compile(tmp_path):
    source = tmp_path / "ssf.va"
    source.write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(AssertionError, match="openvaf did not compile"):
        compile_model(source, tmp_path / "ssf.osdi")
    assert not (tmp_path / "ssf.osdi").exists()


def test_uncompiled_model_fails(tmp_path):
    source = tmp_path / "ssf.va"
    source.write_text(SOURCE.read_text())
    with pytest.raises(AssertionError, match="is not there"):
        compiled(source, tmp_path / "ssf.osdi")


def test_model_older_than_its_source_fails(tmp_path):
    source, target = tmp_path / "ssf.va", tmp_path / "ssf.osdi"
    source.write_text(SOURCE.read_text())
    target.write_bytes(b"")
    os.utime(target, (source.stat().st_mtime - 10,) * 2)
    with pytest.raises(AssertionError, match="older than"):
        compiled(source, target)


def test_deck_without_the_compiled_model_fails(tmp_path):
    with pytest.raises(AssertionError):
        figures(tmp_path, WRAPPER, *POINTS[0], tmp_path / "ssf.osdi")


def test_patch_that_finds_no_parameter_fails(tmp_path):
    with pytest.raises(AssertionError, match="found 0"):
        patched(tmp_path, "nothing", 2.0)


# the comparison itself

BLOCK = dict(gain=0.99, bw=40e6, rout=40.0, shift=0.48, idd=66e-6, cin=18e-15)


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("factor, missed", [(1.051, True), (0.949, True), (1.049, False), (0.951, False)])
def test_comparison_limit_in_both_directions(name, factor, missed):
    model = dict(BLOCK, **{name: BLOCK[name] * factor})
    assert misses(model, BLOCK) == ([f"{name}: model {model[name]:.6g}, block {BLOCK[name]:.6g}"] if missed else [])
    assert bool(misses(BLOCK, dict(BLOCK, **{name: BLOCK[name] / factor}))) == missed


@pytest.mark.parametrize("value", [None, float("nan"), "40e6"])
def test_comparison_fails_on_a_missing_or_garbled_figure(value):
    garbled = dict(BLOCK, bw=value)
    assert misses(garbled, BLOCK) and misses(BLOCK, garbled)


def test_comparison_fails_on_a_zero_block_figure():
    assert misses(BLOCK, dict(BLOCK, rout=0.0))


@pytest.mark.parametrize("offset, missed", [(0.0101, True), (-0.0101, True), (0.0099, False), (-0.0099, False)])
def test_dc_comparison_limit_in_both_directions(offset, missed):
    block = {name: 0.7 + index / 10 for index, name in enumerate(DC_FIGURES)}
    for name in DC_FIGURES:
        assert bool(dc_misses(dict(block, **{name: block[name] + offset}), block)) == missed
        assert bool(dc_misses(block, dict(block, **{name: block[name] + offset}))) == missed


def test_dc_comparison_fails_on_a_missing_figure():
    block = {name: 1.0 for name in DC_FIGURES}
    assert dc_misses({name: 1.0 for name in DC_FIGURES[1:]}, block)


OFF = dict(out_low=1.381, out_high=1.381, idd=2e-11)


@pytest.mark.parametrize("change, miss", [
    (dict(out_high=1.381 + 0.1 * 0.35 + 1e-4), "model still follows the input"),
    (dict(out_low=1.381 - 0.0101), "out_low"),
    (dict(out_high=1.381 + 0.0101), "out_high"),
    (dict(idd=1.01e-7), "model draws"),
    (dict(idd=-1.01e-7), "model draws"),
    (dict(out_low=None), "model: out_low None"),
    (dict(idd=float("nan")), "model: out_low"),
])
def test_zero_reference_comparison_misses(change, miss):
    found = zero_misses(dict(OFF, **change), OFF)
    assert any(item.startswith(miss) for item in found), found
    assert zero_misses(OFF, dict(OFF, **change))


def test_zero_reference_comparison_passes_just_inside():
    near = dict(out_low=1.381 - 0.0099, out_high=1.381 - 0.0099 + 0.0099 * 0.35, idd=0.99e-7)
    assert zero_misses(near, OFF) == []
    assert zero_misses(OFF, near) == []
