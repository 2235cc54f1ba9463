import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "ssf_floorplan.py"
GDS = ROOT / "build" / "gds" / "eis_ssf.gds"


def draw(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          timeout=300, env=env)


def assert_refused(run, words):
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], run.stderr


@pytest.fixture(scope="module")
def built_gds():
    if not GDS.is_file():
        pytest.fail("build/gds/eis_ssf.gds is not there (make all)")
    return GDS


def edited_gds(source, path, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.cell("eis_ssf"))
    layout.write(str(path))
    return path


# Two runs on one GDS

def test_two_runs_give_the_same_bytes(built_gds, tmp_path):
    for name in ("first.png", "second.png"):
        run = draw(built_gds, tmp_path / name, "--commit", "abc1234")
        assert run.returncode == 0, run.stderr
    first = (tmp_path / "first.png").read_bytes()
    assert first[:8] == b"\x89PNG\r\n\x1a\n"
    assert first == (tmp_path / "second.png").read_bytes()


def test_the_commit_changes_the_picture(built_gds, tmp_path):
    for commit in ("abc1234", "abc1235"):
        assert draw(built_gds, tmp_path / f"{commit}.png", "--commit", commit).returncode == 0
    assert (tmp_path / "abc1234.png").read_bytes() != (tmp_path / "abc1235.png").read_bytes()


# Inputs it refuses

def test_a_missing_gds_fails(tmp_path):
    run = draw(tmp_path / "none.gds", tmp_path / "out.png", "--commit", "abc1234")
    assert_refused(run, "is not there")
    assert not (tmp_path / "out.png").exists()


def test_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    assert_refused(draw(garbled, tmp_path / "out.png", "--commit", "abc1234"), "is not a readable GDS")


def test_a_gds_without_the_block_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "other.gds"))
    assert_refused(draw(tmp_path / "other.gds", tmp_path / "out.png", "--commit", "abc1234"), "has no cell eis_ssf")


def test_a_gds_with_an_extra_shape_fails(built_gds, tmp_path):
    def add(layout, cell):
        cell.shapes(layout.layer(68, 20)).insert(db.Box(-500, -500, -499, -499))

    path = edited_gds(built_gds, tmp_path / "extra.gds", add)
    assert_refused(draw(path, tmp_path / "out.png", "--commit", "abc1234"), "layers 68/20 differ")


def test_a_gds_missing_a_layer_fails(built_gds, tmp_path):
    def remove(layout, cell):
        cell.shapes(layout.layer(69, 20)).clear()

    path = edited_gds(built_gds, tmp_path / "short.gds", remove)
    assert_refused(draw(path, tmp_path / "out.png", "--commit", "abc1234"), "layers 69/20 differ")


def test_no_commit_from_git_fails(built_gds, tmp_path):
    env = dict(os.environ, GIT_DIR=str(tmp_path / "nogit"))
    assert_refused(draw(built_gds, tmp_path / "out.png", env=env), "--commit REV")
