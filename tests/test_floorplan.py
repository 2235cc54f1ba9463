import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the block's name, its picture's generator and its built GDS
BLOCKS = {
    "eis_ssf": (ROOT / "doc" / "ssf_floorplan.py", ROOT / "build" / "gds" / "eis_ssf.gds"),
    "eis_delay_line": (ROOT / "doc" / "delay_line_floorplan.py", ROOT / "build" / "gds" / "eis_delay_line.gds"),
}


@pytest.fixture(params=sorted(BLOCKS), scope="module")
def block(request):
    return request.param


def draw(*args, env=None, block="eis_ssf"):
    script = BLOCKS[block][0]
    return subprocess.run([sys.executable, str(script), *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          timeout=300, env=env)


def assert_refused(run, words):
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], run.stderr


@pytest.fixture(scope="module")
def built_gds(block):
    gds = BLOCKS[block][1]
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(ROOT)} is not there (make all)")
    return gds


def edited_gds(source, path, edit, block):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(block))
    layout.write(str(path))
    return path


# Two runs on one GDS

def test_two_runs_give_the_same_bytes(block, built_gds, tmp_path):
    for name in ("first.png", "second.png"):
        run = draw(built_gds, tmp_path / name, "--commit", "abc1234", block=block)
        assert run.returncode == 0, run.stderr
    first = (tmp_path / "first.png").read_bytes()
    assert first[:8] == b"\x89PNG\r\n\x1a\n"
    assert first == (tmp_path / "second.png").read_bytes()


def test_the_commit_changes_the_picture(block, built_gds, tmp_path):
    for commit in ("abc1234", "abc1235"):
        assert draw(built_gds, tmp_path / f"{commit}.png", "--commit", commit, block=block).returncode == 0
    assert (tmp_path / "abc1234.png").read_bytes() != (tmp_path / "abc1235.png").read_bytes()


# Inputs it refuses

def test_a_missing_gds_fails(block, tmp_path):
    run = draw(tmp_path / "none.gds", tmp_path / "out.png", "--commit", "abc1234", block=block)
    assert_refused(run, "is not there")
    assert not (tmp_path / "out.png").exists()


def test_a_garbled_gds_fails(block, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    assert_refused(draw(garbled, tmp_path / "out.png", "--commit", "abc1234", block=block), "is not a readable GDS")


def test_a_gds_without_the_block_fails(block, tmp_path):
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "other.gds"))
    assert_refused(draw(tmp_path / "other.gds", tmp_path / "out.png", "--commit", "abc1234", block=block), f"has no cell {block}")


def test_a_gds_with_an_extra_shape_fails(block, built_gds, tmp_path):
    def add(layout, cell):
        cell.shapes(layout.layer(68, 20)).insert(db.Box(-500, -500, -499, -499))

    path = edited_gds(built_gds, tmp_path / "extra.gds", add, block)
    assert_refused(draw(path, tmp_path / "out.png", "--commit", "abc1234", block=block), "layers 68/20 differ")


def test_a_gds_missing_a_layer_fails(block, built_gds, tmp_path):
    def remove(layout, cell):
        cell.shapes(layout.layer(69, 20)).clear()

    path = edited_gds(built_gds, tmp_path / "short.gds", remove, block)
    assert_refused(draw(path, tmp_path / "out.png", "--commit", "abc1234", block=block), "layers 69/20 differ")


def test_no_commit_from_git_fails(block, built_gds, tmp_path):
    env = dict(os.environ, GIT_DIR=str(tmp_path / "nogit"))
    assert_refused(draw(built_gds, tmp_path / "out.png", env=env, block=block), "--commit REV")
