"""Every planted fault is a patch that still applies to the tree, says first that it is a
deliberate test bug, and is named by a configuration. Study variants are patches too, and
must still apply."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
STUDY_PATCHES = sorted((ROOT / "benches").rglob("*.patch"))


def configured():
    found = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found.add(fault["patch"])
    return found


def test_there_are_patches():
    assert len(PATCHES) >= 7
    assert STUDY_PATCHES


@pytest.mark.parametrize("patch", PATCHES + STUDY_PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(patch):
    run = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_is_named_by_a_configuration(patch):
    assert str(patch.relative_to(ROOT)) in configured()


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text(PATCHES[0].read_text().replace("\n-", "\n-nokit stale line ", 1))
    run = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
