"""The committed LEF as OpenROAD reads it, against the built GDS."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef" / "eis_ssf.lef"
GDS = ROOT / "build" / "gds" / "eis_ssf.gds"
SCRIPT = ROOT / "tools" / "place_ssf.tcl"
CASES = ROOT / "tests" / "cases"

# use and direction of each pin
PINS = {
    "vdd": ("POWER", "INOUT"),
    "vss": ("GROUND", "INOUT"),
    "in": ("ANALOG", "INPUT"),
    "out": ("ANALOG", "OUTPUT"),
    "ibias": ("ANALOG", "INPUT"),
}
SUPPLIES = ("vdd", "vss")
SUPPLY_WIDTH = 2.0  # um, the least width of a supply pin shape, as the block draws it

NUMBER = r"(-?[0-9.]+)"
BOX = " ".join([NUMBER] * 4)
PIN_LINE = re.compile(rf"pin (\S+) (\S+) (\S+) (\S+) {BOX}")
SHAPE_LINE = re.compile(rf"shape (\S+) (\S+) {BOX}")


def place(lef, path=None):
    """Run the placement script on a LEF and read back its report."""
    path = os.environ.get("PATH", "") if path is None else path
    if shutil.which("openroad", path=path) is None:
        raise RuntimeError("openroad is not on PATH")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "PATH": path, "SSF_LEF": str(lef)})
    if result.returncode != 0:
        raise RuntimeError(f"openroad failed on {lef}:\n{result.stdout}{result.stderr}")
    return read_report(result.stdout)


def read_report(text):
    size = re.search(rf"^macro eis_ssf size {NUMBER} by {NUMBER}$", text, re.M)
    placed = re.search(rf"^placed ssf {BOX} (\S+) ", text, re.M)
    if size is None or placed is None:
        raise ValueError(f"no size or placement in the report:\n{text}")
    pins, shapes = {}, {}
    for line in text.splitlines():
        if line.startswith("pin "):
            match = PIN_LINE.fullmatch(line)
            if match is None:
                raise ValueError(f"unread pin line: {line}")
            name, use, direction, layers = match.groups()[:4]
            pins[name] = {"use": use, "direction": direction, "layers": layers,
                          "box": tuple(float(value) for value in match.groups()[4:])}
        elif line.startswith("shape "):
            match = SHAPE_LINE.fullmatch(line)
            if match is None:
                raise ValueError(f"unread shape line: {line}")
            shapes.setdefault(match[1], []).append((match[2], tuple(float(value) for value in match.groups()[2:])))
    return {
        "size": (float(size[1]), float(size[2])),
        "placed": tuple(float(value) for value in placed.groups()[:4]),
        "status": placed[5],
        "pins": pins,
        "shapes": shapes,
    }


def gds_box(path=GDS):
    """Bounding box of the top cell, in database units, and the unit in um."""
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().bbox()
    return box, layout.dbu


def problems(report, box, dbu):
    found = []
    width, height = report["size"]
    if abs(round(width / dbu) - box.width()) > 1 or abs(round(height / dbu) - box.height()) > 1:
        found.append(f"size {width} by {height} um, GDS {box.width() * dbu:.3f} by {box.height() * dbu:.3f} um")
    left, bottom, right, top = report["placed"]
    if abs(round((right - left) / dbu) - box.width()) > 1 or abs(round((top - bottom) / dbu) - box.height()) > 1:
        found.append(f"placed box {report['placed']} is not the macro's size")
    if report["status"] != "LOCKED":
        found.append(f"macro is {report['status']}, not LOCKED")
    missing = set(PINS) - set(report["pins"])
    if missing:
        found.append(f"pins missing: {' '.join(sorted(missing))}")
    extra = set(report["pins"]) - set(PINS)
    if extra:
        found.append(f"pins not in the block: {' '.join(sorted(extra))}")
    for name, pin in report["pins"].items():
        x1, y1, x2, y2 = pin["box"]
        if not (left <= x1 < x2 <= right and bottom <= y1 < y2 <= top):
            found.append(f"pin {name} on {pin['layers']} lies outside the placed macro")
        if name in PINS:
            use, direction = PINS[name]
            if pin["use"] != use:
                found.append(f"pin {name} has use {pin['use']}, not {use}")
            if pin["direction"] != direction:
                found.append(f"pin {name} has direction {pin['direction']}, not {direction}")
        if name in SUPPLIES:
            found += supply_problems(name, report["shapes"].get(name, []), report["placed"])
    return found


def supply_problems(name, shapes, placed):
    """A supply pin must be shapes on the macro's edge, each at least SUPPLY_WIDTH wide. The edge
    is met within the nanometre that the macro's size is held to."""
    if not shapes:
        return [f"supply pin {name} has no shape"]
    found = []
    edges = [round(value * 1000) for value in placed]
    for layer, box in shapes:
        x1, y1, x2, y2 = (round(value * 1000) for value in box)
        if all(abs(side - edge) > 1 for side, edge in zip((x1, y1, x2, y2), edges)):
            found.append(f"supply pin {name} has a shape on {layer} off the macro's edge")
        width = min(x2 - x1, y2 - y1)
        if width < round(SUPPLY_WIDTH * 1000):
            found.append(f"supply pin {name} has a shape on {layer} {width / 1000:.3f} um wide, "
                         f"under {SUPPLY_WIDTH} um")
    return found


def edited(tmp_path, text):
    path = tmp_path / "eis_ssf.lef"
    path.write_text(text)
    return path


def edit_pin(text, pin, edit):
    """The LEF with the block of one pin passed through edit."""
    match = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)
    assert match, f"no pin {pin} in the LEF"
    block = edit(match[0])
    assert block != match[0], f"the edit left pin {pin} as it was"
    return text[:match.start()] + block + text[match.end():]


def moved_rect(block, left=0, bottom=0, right=0, top=0):
    """A pin block with its one RECT moved by the steps given, in um."""
    def move(match):
        values = [float(value) + step for value, step in zip(match[1].split(), (left, bottom, right, top))]
        return f"RECT {' '.join(f'{value:.3f}' for value in values)} ;"

    moved, count = re.subn(r"RECT ([-0-9. ]+?) ;", move, block)
    assert count == 1, block
    return moved


def without_use(text, pin):
    """The LEF with the USE line of one pin left out."""
    return edit_pin(text, pin, lambda block: re.sub(r"^    USE \w+ ;\n", "", block, flags=re.M))


def resized(text, width_step, height_step):
    match = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", text)
    assert match, "no SIZE line in the LEF"
    width, height = float(match[1]) + width_step, float(match[2]) + height_step
    return text.replace(match[0], f"SIZE {width:.3f} BY {height:.3f} ;")


# Whether the committed LEF equals one written afresh from the GDS is signoff's rebuilt check.
def test_committed_lef_places_at_the_size_of_the_gds():
    box, dbu = gds_box()
    report = place(LEF)
    assert problems(report, box, dbu) == []
    assert report["pins"]["out"]["layers"] == "met3"
    assert {name: report["pins"][name]["layers"] for name in SUPPLIES} == {"vdd": "met3", "vss": "met3"}


@pytest.mark.parametrize("width_step, height_step, passes", [
    (0.001, 0, True),
    (0.002, 0, False),
    (-0.002, 0, False),
    (0, 0.001, True),
    (0, 0.002, False),
    (0, -0.002, False),
])
def test_size_is_held_to_one_database_unit(tmp_path, width_step, height_step, passes):
    box, dbu = gds_box()
    report = place(edited(tmp_path, resized(LEF.read_text(), width_step, height_step)))
    assert (problems(report, box, dbu) == []) == passes


# Uses and directions

WRONG_FIELDS = [("USE", "use", 0, pin, value) for pin, value in
                [("vdd", "GROUND"), ("vss", "POWER"), ("in", "SIGNAL"), ("out", "POWER"), ("ibias", "GROUND")]]
WRONG_FIELDS += [("DIRECTION", "direction", 1, pin, value) for pin, value in
                 [("vdd", "INPUT"), ("vss", "OUTPUT"), ("in", "OUTPUT"), ("out", "INPUT"), ("ibias", "INOUT")]]


@pytest.mark.parametrize("keyword, field, index, pin, value", WRONG_FIELDS)
def test_lef_with_a_wrong_use_or_direction_fails(tmp_path, keyword, field, index, pin, value):
    text = edit_pin(LEF.read_text(), pin, lambda block: re.sub(rf"{keyword} \w+ ;", f"{keyword} {value} ;", block))
    box, dbu = gds_box()
    found = problems(place(edited(tmp_path, text)), box, dbu)
    assert found == [f"pin {pin} has {field} {value}, not {PINS[pin][index]}"]


# The committed LEF with the USE line of vss left out, as Magic writes a pin whose use is not set
CASE_WITHOUT_USE = CASES / "eis_ssf_vss_without_use.lef"


def test_case_without_the_ground_use_fails():
    committed = without_use(LEF.read_text(), "vss").splitlines()[1:]
    assert CASE_WITHOUT_USE.read_text().splitlines()[1:] == committed, \
        f"{CASE_WITHOUT_USE.name} is no longer the committed LEF less the USE of vss, write it again"
    box, dbu = gds_box()
    assert problems(place(CASE_WITHOUT_USE), box, dbu) == ["pin vss has use SIGNAL, not GROUND"]


# Supply pin shapes

@pytest.mark.parametrize("pin, steps", [("vss", {"top": -0.005}), ("vdd", {"bottom": 0.005})])
def test_supply_stripe_just_under_the_width_fails(tmp_path, pin, steps):
    text = edit_pin(LEF.read_text(), pin, lambda block: moved_rect(block, **steps))
    box, dbu = gds_box()
    found = problems(place(edited(tmp_path, text)), box, dbu)
    assert found == [f"supply pin {pin} has a shape on met3 1.995 um wide, under {SUPPLY_WIDTH} um"]


@pytest.mark.parametrize("pin, step, passes", [
    ("vss", 0.001, True),
    ("vss", 0.002, False),
    ("vdd", -0.001, True),
    ("vdd", -0.002, False),
])
def test_supply_stripe_is_held_to_the_edge(tmp_path, pin, step, passes):
    text = edit_pin(LEF.read_text(), pin, lambda block: moved_rect(block, bottom=step, top=step))
    box, dbu = gds_box()
    found = problems(place(edited(tmp_path, text)), box, dbu)
    assert found == ([] if passes else [f"supply pin {pin} has a shape on met3 off the macro's edge"])


@pytest.mark.parametrize("narrow_first", [True, False])
def test_every_shape_of_a_supply_pin_is_held(tmp_path, narrow_first):
    def add(block):
        stripe = re.search(r"^ +RECT .*\n", block, re.M)[0]
        narrow = moved_rect(stripe, bottom=1.5)
        return block.replace(stripe, narrow + stripe if narrow_first else stripe + narrow)

    text = edit_pin(LEF.read_text(), "vdd", add)
    box, dbu = gds_box()
    report = place(edited(tmp_path, text))
    assert len(report["shapes"]["vdd"]) == 2
    assert problems(report, box, dbu) == [f"supply pin vdd has a shape on met3 0.500 um wide, under {SUPPLY_WIDTH} um"]


def test_supply_without_a_shape_fails():
    placed = (10.0, 10.0, 83.165, 33.99)
    assert supply_problems("vdd", [], placed) == ["supply pin vdd has no shape"]


# Pins missing or renamed

@pytest.mark.parametrize("pin", sorted(PINS))
def test_lef_with_a_pin_removed_fails(tmp_path, pin):
    text, count = re.subn(rf"^  PIN {pin}\n.*?^  END {pin}\n", "", LEF.read_text(), flags=re.M | re.S)
    assert count == 1
    box, dbu = gds_box()
    found = problems(place(edited(tmp_path, text)), box, dbu)
    assert found == [f"pins missing: {pin}"]


def test_lef_with_a_renamed_pin_fails(tmp_path):
    text, count = re.subn(r"^(  PIN|  END) ibias$", r"\1 bias", LEF.read_text(), flags=re.M)
    assert count == 2
    box, dbu = gds_box()
    found = problems(place(edited(tmp_path, text)), box, dbu)
    assert found == ["pins missing: ibias", "pins not in the block: bias"]


def test_missing_lef_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        place(tmp_path / "eis_ssf.lef")


def test_garbled_lef_fails(tmp_path):
    with pytest.raises(RuntimeError, match="openroad failed"):
        place(edited(tmp_path, LEF.read_text()[:2000]))


def test_missing_openroad_fails(tmp_path):
    with pytest.raises(RuntimeError, match="not on PATH"):
        place(LEF, path=str(tmp_path))


def test_report_without_a_size_fails():
    with pytest.raises(ValueError):
        read_report("placed ssf 0 0 1 1 LOCKED in die 0 0 2 2\n")


HEAD = "macro eis_ssf size 1 by 1\nplaced ssf 0 0 1 1 LOCKED in die 0 0 2 2\n"


def test_report_with_a_pin_line_short_of_its_use_fails():
    with pytest.raises(ValueError, match="unread pin line"):
        read_report(HEAD + "pin vdd met3 0 0 1 1\n")


def test_report_with_a_garbled_shape_line_fails():
    with pytest.raises(ValueError, match="unread shape line"):
        read_report(HEAD + "pin vdd POWER INOUT met3 0 0 1 1\nshape vdd met3 0 0 1\n")
