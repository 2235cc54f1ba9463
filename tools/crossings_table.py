"""Write the per-crossing table of the follower or the delay line from a run's spec/values.csv."""

import argparse
import csv
import sys
from pathlib import Path

# row, figure heading, unit scale, format, True where the least value is the worst
COLUMNS = (
    ("gain", "gain", 1, "{:.4f}", True),
    ("rout_corners", "rout (ohm)", 1, "{:.1f}", False),
    ("pm", "pm (deg)", 1, "{:.1f}", True),
    ("bw", "bw (MHz)", 1e-6, "{:.1f}", True),
    ("idd_corners", "idd (uA)", 1e6, "{:.1f}", False),
    ("input_level", "input (V)", 1, "{:.3f}", True),
    ("startup", "startup (us)", 1e6, "{:.3f}", False),
    ("psrr", "psrr (dB)", 1, "{:.1f}", True),
)


# The delay line: the reach rows print the two window ends, stage_spread_corners the
# spread without mismatch at every corner (the worse window end), and replica_fast the
# replica's saturation margin at the fast end
LINE_COLUMNS = (
    ("reach_fast", "fast (ns)", 1e9, "{:.3f}", False),
    ("reach_slow", "slow (ns)", 1e9, "{:.3f}", True),
    ("tuning", "ratio", 1, "{:.3f}", True),
    ("stage_spread_corners", "spread", 1, "{:.3f}", False),
    ("ripple", "ripple (mV), failing, the line does not run at 500 MHz", 1e3, "{:.2f}", False),
    ("replica_fast", "replica margin (mV)", 1e3, "{:.0f}", True),
)
BLOCKS = {"ssf": (COLUMNS, "doc/ssf_crossings.rst"), "delay_line": (LINE_COLUMNS, "doc/delay_line_crossings.rst")}


class TableError(Exception):
    pass


def worst_by_corner(path, columns=COLUMNS):
    """{row: {corner: worst value}} over window ends and reference levels, samples left out."""
    path = Path(path)
    try:
        handle = path.open(newline="")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror or error}") from None
    worst = {}
    lowest = {row: low for row, _, _, _, low in columns}
    with handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, 2):
            if record["row"] not in lowest or " sample " in record["where"]:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path} line {line}: value {record['value']!r} is not a number") from None
            corner = record["where"].split()[0]
            found = worst.setdefault(record["row"], {})
            if corner not in found or (value < found[corner] if lowest[record["row"]] else value > found[corner]):
                found[corner] = value
    missing = [row for row, *_ in columns if row not in worst]
    if missing:
        raise TableError(f"{path}: no values of {', '.join(missing)}")
    return worst


def table(worst, run, columns=COLUMNS):
    corners = sorted({corner for values in worst.values() for corner in values})
    for row, *_ in columns:
        absent = [corner for corner in corners if corner not in worst[row]]
        if absent:
            raise TableError(f"row {row} has no value at {', '.join(absent)}")
    lines = [f".. Written by tools/crossings_table.py from {run}; do not edit.", "", ".. list-table::",
             "   :header-rows: 1", "", "   * - crossing"]
    lines += [f"     - {heading}" for _, heading, *_ in columns]
    for corner in corners:
        lines.append(f"   * - {corner}")
        lines += [f"     - {form.format(worst[row][corner] * scale)}" for row, _, scale, form, _ in columns]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-crossing table of a block, worst of each row.")
    parser.add_argument("values", help="spec/values.csv of a signoff run of signoff/BLOCK_crossings.toml")
    parser.add_argument("--run", required=True, help="the run named in the table, e.g. 'signoff run ... at commit X'")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="ssf")
    parser.add_argument("--out", help="default: doc/BLOCK_crossings.rst")
    args = parser.parse_args(argv)
    columns, default_out = BLOCKS[args.block]
    args.out = args.out or default_out
    try:
        text = table(worst_by_corner(args.values, columns), args.run, columns)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
