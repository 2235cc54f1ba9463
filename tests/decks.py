"""Our bench decks run directly in ngspice, with the header that signoff would give them."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def library():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def deck(bench, cells, section="tt", temp=27, params=None):
    """The bench's deck with a model section, temperature, parameters and the cells included, if any."""
    if cells is not None and not Path(cells).is_file():
        raise AssertionError(f"{cells} is not there (make all)")
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()
    values = " ".join(f"{name}={value}" for name, value in (params or {}).items())
    header = [f".lib {library()} {section}", f".temp {temp}"]
    if values:
        header.append(f".param {values}")
    if cells is not None:
        header.append(f".include {cells}")
    return "\n".join([title] + header + body).replace("$ROOT", str(ROOT)) + "\n"


def run(folder, text, name="deck"):
    """Run a deck in its own folder; fail on an ngspice error. Every 'name = value' line, by name,
    with the values printed under one name in a list."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE), output[-2000:]
    found = {}
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        found.setdefault(key, []).append(float(value))
    return found
