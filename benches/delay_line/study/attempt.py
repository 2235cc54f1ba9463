"""Writes signoff/delay_line.toml with its cells taken from another build folder."""

import argparse
import re
import sys
from pathlib import Path

CONFIG = Path("signoff/delay_line.toml")


def attempt_config(text, build):
    cells = re.compile(r'^(layout|schematic) = "build/', re.MULTILINE)
    if len(cells.findall(text)) != 6:
        raise SystemExit(f"{CONFIG}: expected a layout and a schematic under build/ for each of three cells")
    return cells.sub(lambda match: f'{match.group(1)} = "{build}/', text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="folder of make BUILD=DIR DL_SIZES=FILE, relative to the project's root")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    build = args.build.rstrip("/")
    if build.startswith("/") or not Path(build, "gds", "eis_delay_line.gds").is_file():
        raise SystemExit(f"{build}: no gds/eis_delay_line.gds under this relative folder")
    args.out.write_text(attempt_config(CONFIG.read_text(), build))
    return 0


if __name__ == "__main__":
    sys.exit(main())
