"""Write signoff/NAME_crossings.toml, a block at every crossing of its specification's ranges.

    python tools/crossings.py [ssf|delay_line]       (default: ssf)
"""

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

# Both blocks' specifications span 1.62 to 1.98 V, -40 to 125 C and both passive corners.
BLOCKS = {"ssf": "The follower", "delay_line": "The delay line"}
HEADER = """# {title} at every crossing of its specification's ranges, run once outside CI.
# Written by tools/crossings.py; the corners that signoff/{name}.toml runs already are left out.
include = "signoff/{name}.toml"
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


def text(name="ssf"):
    have = {conditions(corner) for corner in existing(f"signoff/{name}.toml")}
    out = HEADER.format(title=BLOCKS[name], name=name)
    for corner in crossings():
        if conditions(corner) not in have:
            out += "\n[[corner]]\n" + "".join(f"{key} = {value(item)}\n" for key, item in corner.items())
    return out


def main(argv):
    names = argv[1:] or ["ssf"]
    if len(names) != 1 or names[0] not in BLOCKS:
        print(f"usage: python tools/crossings.py [{'|'.join(BLOCKS)}]", file=sys.stderr)
        return 2
    target = ROOT / "signoff" / f"{names[0]}_crossings.toml"
    target.write_text(text(names[0]))
    print(f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
