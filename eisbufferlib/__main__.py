import argparse
import inspect
import sys
from pathlib import Path

from . import cells, tech, views
from .primitives.mim_array import KitValueError
from .devices.resistor import KitModelError
from .errors import DesignRuleError
from .sizing.delay_line import SIZES_PATH as LINE_SIZES_PATH
from .sizing.ssf import SIZES_PATH, SizingError

# Errors that stop one cell and are reported on one line
CELL_ERRORS = (DesignRuleError, SizingError, KitValueError, KitModelError)

ROOT = Path(__file__).resolve().parent.parent

TITLES = {
    "array": "an array of MOS devices",
    "mirror": "a current mirror",
    "diffpair": "a differential pair",
    "matched-pair": "a matched pair",
    "rings": "an n-tap ring inside a p-tap ring",
    "mim": "an array of MIM capacitors",
    "resistor": "a string of resistors in series",
    "pnp": "a pnp transistor",
}

UNITS_HELP = {
    "array": "devices in the array, each with its own drain and gate",
    "mirror": "unit devices at a ratio of 1",
    "diffpair": "unit devices on each side",
    "matched-pair": "unit devices on each side",
}


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """argparse that reports a usage error on one line instead of exiting with the usage text."""

    def __init__(self, **keywords):
        super().__init__(formatter_class=HelpFormatter, **keywords)

    def error(self, message):
        raise UsageError(message)


class HelpFormatter(argparse.HelpFormatter):
    """Every option's help ends with its default, or says that the option is required."""

    def _get_help_string(self, action):
        text = action.help or ""
        if not action.option_strings or action.default is argparse.SUPPRESS or "default" in text:
            return text
        if action.required:
            return f"{text} (required)"
        value = {None: "none", False: "off"}.get(action.default, action.default)
        return f"{text} (default: {shown_path(value)})".replace("%", "%%")


def shown_path(value):
    """A path inside the repository, relative to its top."""
    if not isinstance(value, Path) or not value.is_absolute():
        return value
    try:
        return value.relative_to(ROOT)
    except ValueError:
        return value


def shown(name):
    """A name as given, quoted where it is empty or has odd characters."""
    try:
        return views.check_name(name)
    except views.CellNameError:
        return repr(name)


def folder(text):
    if not text:
        raise argparse.ArgumentTypeError("an output folder must be named")
    return Path(text)


def number(text):
    """A whole number where the text is one, so that a count of 2.5 reaches the generator's own check."""
    try:
        return int(text)
    except ValueError:
        pass
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None


def numbers(text):
    return tuple(number(part) for part in text.split(","))


def add_outputs(parser):
    parser.add_argument("--gds", type=folder, default=Path("build/gds"), help="folder for the GDS and ring plan")
    parser.add_argument("--spice", type=folder, default=Path("build/spice"),
                        help="folder for the subcircuit and design values")


def cells_parser():
    parser = Parser(prog="python -m eisbufferlib",
                    description="Build the library's signed-off cells, or draw one primitive at any size with "
                                f"a sub-command ({', '.join(views.PRIMITIVES)}). "
                                "'python -m eisbufferlib KIND --help' gives the options of each.")
    add_outputs(parser)
    parser.add_argument("--sizes", type=Path, default=SIZES_PATH,
                        help="the follower's size table, read by M1, M2, Cc, Rz and the follower")
    parser.add_argument("--line-sizes", type=Path, default=LINE_SIZES_PATH,
                        help="the delay line's size table, read by the line and its stage")
    parser.add_argument("--list", action="store_true", help="print the signed-off cells and stop")
    parser.add_argument("names", nargs="*", help="cells to build (default: all)")
    return parser


def generator_defaults(kind):
    generator = views.ROW_PLANNERS.get(kind, views.PRIMITIVES[kind])
    return {name: parameter.default for name, parameter in inspect.signature(generator).parameters.items()
            if parameter.default is not inspect.Parameter.empty}


def primitive_parser(kind):
    parser = Parser(prog=f"python -m eisbufferlib {kind}",
                    description=f"Draw {TITLES[kind]} at any size. Every size is in um.")
    parser.add_argument("name", help=f"cell name: {views.NAME_RULE}")
    add_outputs(parser)
    defaults = generator_defaults(kind)
    parser.add_argument("--kit", default=defaults["kit"], help="process design kit")
    if kind in UNITS_HELP:
        parser.add_argument("--kind", required=True, help="device, one of " + ", ".join(tech.DEVICES))
        parser.add_argument("--w", type=number, required=True, help="finger width, um")
        parser.add_argument("--l", type=number, required=True, help="gate length, um")
        parser.add_argument("--fingers", type=number, default=defaults["fingers"], help="fingers of each unit")
        parser.add_argument("--units", type=number, default=defaults["units"], help=UNITS_HELP[kind])
        parser.add_argument("--dummies", type=number, default=defaults["dummies"], help="dummy fingers at each end")
    if kind == "array":
        parser.add_argument("--body", help="body net of a p-type array (default: s)")
    if kind == "mirror":
        parser.add_argument("--ratios", type=numbers, required=True, help="ratios, the reference first, as in 1,2,10")
    if kind == "rings":
        parser.add_argument("--width", type=number, required=True, help="inner opening, um")
        parser.add_argument("--height", type=number, required=True, help="inner opening, um")
        parser.add_argument("--gap", type=number, default=defaults["gap"], help="n-tap ring to p-tap ring, um")
        parser.add_argument("--device", help="a p-type device inside, KIND,W,L,FINGERS as in pfet_01v8,1,0.5,2")
    if kind == "mim":
        parser.add_argument("--w", type=number, required=True, help="unit width, um")
        parser.add_argument("--l", type=number, required=True, help="unit length, um")
        parser.add_argument("--rows", type=number, default=defaults["rows"], help="rows of units")
        parser.add_argument("--columns", type=number, default=defaults["columns"], help="columns of units")
        parser.add_argument("--dummy-ring", action="store_true", help="a ring of dummy units around the array")
    if kind == "resistor":
        parser.add_argument("--w", type=number, required=True, help="segment width, um")
        parser.add_argument("--l", type=number, required=True, help="segment length, um")
        parser.add_argument("--segments", type=number, default=defaults["segments"], help="segments in series")
    if kind == "pnp":
        parser.add_argument("--emitter", type=number, default=defaults["emitter"], help="emitter side, um")
    return parser


def device_option(text):
    parts = text.split(",")
    if len(parts) != 4:
        raise UsageError(f"--device {text!r}: give KIND,W,L,FINGERS")
    try:
        return dict(kind=parts[0], w=number(parts[1]), l=number(parts[2]), fingers=number(parts[3]))
    except argparse.ArgumentTypeError as error:
        raise UsageError(f"--device {text!r}: {error}") from None


def primitive_views(kind, args):
    parameters = {key: value for key, value in vars(args).items()
                  if key not in ("name", "gds", "spice") and value is not None}
    if kind == "mim":
        parameters["dummy_ring"] = parameters.pop("dummy_ring", False)
    if kind == "rings" and "device" in parameters:
        parameters["device"] = device_option(parameters["device"])
    return views.PRIMITIVES[kind](args.name, **parameters)


def make_folders(*folders):
    for path in folders:
        try:
            path.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise UsageError(f"cannot make the output folder {path}: {error.strerror or error}") from None


def build_cells(argv):
    args, extra = cells_parser().parse_known_args(argv)
    known = cells.CELLS + cells.BLOCKS
    if args.names and args.names[0] not in known:
        first = args.names[0]
        if first in views.PRIMITIVES:
            raise UsageError(f"{first}: the sub-command must come first")
        what = "sub-command" if extra else "cell or sub-command"
        raise UsageError(f"{shown(first)}: unknown {what} (sub-commands: {', '.join(views.PRIMITIVES)}; "
                         "cells: python -m eisbufferlib --list)")
    if extra:
        raise UsageError(f"unrecognized arguments: {' '.join(extra)}")
    if args.list:
        for name in known:
            if name in cells.BLOCKS:
                print(f"{name}  block")
            elif name in cells.FOLLOWER:
                print(f"{name}  {cells.FOLLOWER[name]}, from the size table")
            else:
                print(f"{name}  {cells.FIXED[name][0]}")
        return 0
    unknown = [shown(name) for name in args.names if name not in known]
    if unknown:
        raise UsageError(f"{', '.join(unknown)}: unknown cell (cells: python -m eisbufferlib --list)")
    make_folders(args.gds, args.spice)

    failed = 0
    for name in args.names or known:
        try:
            table = (args.sizes if name in cells.SIZE_TABLE_CELLS
                     else args.line_sizes if name in cells.LINE_TABLE_CELLS else None)
            drawn = cells.views(name, table)
            views.write(drawn, args.gds, args.spice)
        except CELL_ERRORS as error:
            views.remove(name, args.gds, args.spice)
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"built {name}")
    return 1 if failed else 0


def build_primitive(kind, argv):
    args = primitive_parser(kind).parse_args(argv)
    try:
        views.check_name(args.name)
    except views.CellNameError as error:
        raise UsageError(error) from None
    make_folders(args.gds, args.spice)
    try:
        drawn = primitive_views(kind, args)
        views.write(drawn, args.gds, args.spice)
    except CELL_ERRORS as error:
        views.remove(args.name, args.gds, args.spice)
        print(f"error: {args.name}: {error}", file=sys.stderr)
        return 1
    print(f"built {args.name}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if argv and argv[0] in views.PRIMITIVES:
            return build_primitive(argv[0], argv[1:])
        return build_cells(argv)
    except UsageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"error: {error.filename or ''}: {error.strerror or error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
