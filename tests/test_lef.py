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
PINS = {"vdd", "vss", "in", "out", "ibias"}

NUMBER = r"(-?[0-9.]+)"
BOX = " ".join([NUMBER] * 4)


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
    pins = {}
    for match in re.finditer(rf"^pin (\S+) (\S+) {BOX}$", text, re.M):
        pins[match[1]] = (match[2], tuple(float(value) for value in match.groups()[2:]))
    return {
        "size": (float(size[1]), float(size[2])),
        "placed": tuple(float(value) for value in placed.groups()[:4]),
        "status": placed[5],
        "pins": pins,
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
    missing = PINS - set(report["pins"])
    if missing:
        found.append(f"pins missing: {' '.join(sorted(missing))}")
    extra = set(report["pins"]) - PINS
    if extra:
        found.append(f"pins not in the block: {' '.join(sorted(extra))}")
    for name, (layer, (x1, y1, x2, y2)) in report["pins"].items():
        if not (left <= x1 < x2 <= right and bottom <= y1 < y2 <= top):
            found.append(f"pin {name} on {layer} lies outside the placed macro")
    return found


def edited(tmp_path, text):
    path = tmp_path / "eis_ssf.lef"
    path.write_text(text)
    return path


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
    assert report["pins"]["out"][0] == "met3"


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
