import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
README = (ROOT / "README.md").read_text()
PRIMITIVES_DOC = (ROOT / "doc" / "primitives.rst").read_text()


def commands(text):
    """Every command line of ours that a document gives, in the order given."""
    found = re.findall(r"(python -m eisbufferlib(?:\.checks\.rings)?(?=[\s`])[^`\n]*)", text)
    return [line.strip() for line in found if "..." not in line and "NAME" not in line and "FILE" not in line]


def configurations():
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("CONFIGS :="))
    return line.split(":=")[1].split()


def test_readme_names_the_verdict_of_every_configuration():
    table = README[README.index("### Verdicts of `make signoff` today"):]
    rows = re.findall(r"^\| `(signoff/\w+\.toml)` \| `SIGNOFF (PASS|OPEN)` \|", table, re.M)
    assert sorted(name for name, _ in rows) == sorted(configurations())


def test_every_open_verdict_gives_its_reason():
    for line in README.splitlines():
        if "`SIGNOFF OPEN`" in line and line.startswith("| `signoff/"):
            assert line.rstrip(" |").split("|")[-1].strip(), line


@pytest.mark.parametrize("source", ["README.md", "doc/primitives.rst"])
def test_documented_commands_run(tmp_path, source):
    """The examples, with their output sent to a scratch folder."""
    found = commands(README if source == "README.md" else PRIMITIVES_DOC)
    assert len(found) >= 5
    gds, spice = tmp_path / "gds", tmp_path / "spice"
    checks = []
    for line in found:
        words = shlex.split(line)[1:]
        if "--help" in words or "KIND" in words:
            continue
        if words[:2] == ["-m", "eisbufferlib.checks.rings"]:
            checks.append(words)
            continue
        words = [word for index, word in enumerate(words)
                 if word not in ("--gds", "--spice") and words[index - 1] not in ("--gds", "--spice")]
        result = subprocess.run([sys.executable, *words, "--gds", str(gds), "--spice", str(spice)], cwd=ROOT,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, (line, result.stderr)
    for words in checks:
        words = [str(gds) if words[index - 1] == "--gds" else word for index, word in enumerate(words)]
        result = subprocess.run([sys.executable, *words], cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, (words, result.stdout)
