"""Write signoff/ssf_crossings.toml, the follower at every crossing of its specification's ranges."""

import sys
import tomllib
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"cold": -40, "hot": 125}
SUPPLIES = {"1v62": 1.62, "1v98": 1.98}
PASSIVES = ("low", "high")
SKEWED_TYPICAL = ("sf", "fs")

HEADER = """# The follower at every crossing of its specification's ranges, run once outside CI.
# Written by tools/crossings.py; the corners that signoff/ssf.toml runs already are left out.
include = "signoff/ssf.toml"
"""


def crossings():
    for process, (heat, temp), (supply, vdd), passives in product(PROCESSES, TEMPERATURES.items(),
                                                                 SUPPLIES.items(), PASSIVES):
        yield dict(name=f"{process}_{heat}_{supply}_r{passives}", process=process, vdd=vdd, temp=temp,
                   res=passives, cap=passives)
    for process in SKEWED_TYPICAL:
        yield dict(name=f"{process}_typical", process=process, vdd=1.8, temp=27)


def conditions(corner):
    return (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typical"), corner.get("cap", "typical"))


def existing(config):
    """The corners of a configuration and the files it includes."""
    table = tomllib.loads((ROOT / config).read_text())
    found = list(table.get("corner", []))
    if "include" in table:
        found += existing(table["include"])
    return found


def value(item):
    return f'"{item}"' if isinstance(item, str) else repr(item)


def text():
    have = {conditions(corner) for corner in existing("signoff/ssf.toml")}
    out = HEADER
    for corner in crossings():
        if conditions(corner) not in have:
            out += "\n[[corner]]\n" + "".join(f"{key} = {value(item)}\n" for key, item in corner.items())
    return out


def main(argv):
    target = ROOT / "signoff" / "ssf_crossings.toml"
    target.write_text(text())
    print(f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
