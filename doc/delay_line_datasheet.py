"""Write the tables of the eis_delay_line datasheet from the values of two sign-off runs.

    python doc/delay_line_datasheet.py --commit REV --delay-commit REV [--values FILE] [--delay-values FILE]
"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eisbufferlib.sizing import ssf  # noqa: E402

CONFIG = ROOT / "signoff" / "delay_line_datasheet.toml"
DELAY_CONFIG = ROOT / "signoff" / "delay_line.toml"
VALUES = ROOT / "build" / "signoff" / "delay_line_datasheet" / "spec" / "values.csv"
DELAY_VALUES = ROOT / "build" / "signoff" / "delay_line" / "spec" / "values.csv"
DATASHEET = ROOT / "doc" / "delay_line_datasheet.rst"
COMMAND = "python doc/delay_line_datasheet.py"
RUN_COMMAND = "signoff run signoff/delay_line_datasheet.toml"
DELAY_COMMAND = "signoff run signoff/delay_line.toml --only spec"

COLUMNS = ["row", "where", "value", "unit", "netlist"]
LOAD = "10f"
FAST, MIDDLE, SLOW = "0.4", "0.55", "0.7"
# The gain bench's delay at each end must give back the delay run's figure
AGREEMENT = 0.01


class DatasheetError(Exception):
    pass


# Reading the runs

def read_values(path):
    """Rows of a values.csv as (row, where, value, unit)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise DatasheetError(f"{path}: header is {header}, expected {COLUMNS}")
    rows = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, value, unit, _netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: value {value!r} is not finite")
        rows.append((row, where, number_value, unit))
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def parse_point(where):
    """'tt below_vdd=0.4 tap_load=10f' as ('tt', {'below_vdd': '0.4', 'tap_load': '10f'})."""
    corner, *words = where.split()
    params = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"cannot read {word!r} in the point {where!r}")
        params[key] = value
    return corner, params


def pick(values, row, unit, corner, below=None):
    """The value of one row at one corner and window point, as a list of one. Mismatch samples
    are left out."""
    found = []
    for name, where, value, its_unit in values:
        words = where.split()
        if not words:
            raise DatasheetError(f"row {name} has a value with no point")
        if name != row or words[0] != corner or "sample" in words:
            continue
        _, params = parse_point(where)
        if params.get("tap_load") != LOAD or params.get("below_vdd") != below:
            continue
        if its_unit != unit:
            raise DatasheetError(f"row {row} at {where} is in {its_unit!r}, expected {unit!r}")
        found.append(value)
    point = corner if below is None else f"{corner}, {below} V below VDD"
    if len(found) != 1:
        raise DatasheetError(f"row {row} has {len(found)} values at {point}, expected one")
    return found


def corner_figures(values, delay_values, corner):
    """Every figure of the datasheet at one corner, in SI units."""
    figures = {
        "fast": pick(delay_values, "reach_fast", "s", corner)[0],
        "slow": pick(delay_values, "reach_slow", "s", corner)[0],
        "ratio": pick(delay_values, "tuning", "1", corner)[0],
        "current": pick(values, "supply_current", "A", corner, FAST)[0],
        "capacitance": pick(values, "vctrl_capacitance", "F", corner, FAST)[0],
    }
    for below in (FAST, MIDDLE, SLOW):
        figures[f"gain {below}"] = pick(values, "gain", "s/V", corner, below)[0]
    for below in (FAST, SLOW):
        figures[f"rise {below}"] = pick(values, "rise", "s", corner, below)[0]
        figures[f"fall {below}"] = pick(values, "fall", "s", corner, below)[0]

    for below, name, row in ((FAST, "fast", "reach_fast"), (SLOW, "slow", "reach_slow")):
        for what, delay in (("gain bench's delay", pick(values, "gain_delay", "s", corner, below)[0]),
                            ("delay bench's delay", pick(values, row, "s", corner)[0])):
            if abs(delay / figures[name] - 1) > AGREEMENT:
                raise DatasheetError(f"at {corner} the datasheet run's {what} {below} V below VDD is {delay:.4g} s "
                                     f"against {figures[name]:.4g} s in the delay run; the runs do not agree")
    if not all(figures[f"gain {below}"] < 0 for below in (FAST, MIDDLE, SLOW)):
        raise DatasheetError(f"at {corner} a gain is not negative, so the delay does not fall as vctrl rises")
    for name, value in figures.items():
        if not name.startswith("gain") and value <= 0:
            raise DatasheetError(f"at {corner} the figure {name} is not positive")
    return figures


def corners_of(config):
    try:
        return ssf.load_corners(config)
    except ssf.SizingError as error:
        raise DatasheetError(str(error)) from None


def check_corners(config=CONFIG, delay_config=DELAY_CONFIG):
    """The corners of the datasheet's configuration, which must be those of the line's."""
    corners = corners_of(config)
    expected = corners_of(delay_config)
    if list(corners) != list(expected) or any(vars(corners[name]) != vars(expected[name]) for name in corners):
        raise DatasheetError(f"the corners of {Path(config).name} are not those of {Path(delay_config).name}")
    return corners


# Naming the runs

def committed_hash(commit, path):
    result = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:{path}"], capture_output=True)
    if result.returncode != 0:
        raise DatasheetError(f"commit {commit} has no {path}")
    return hashlib.sha256(result.stdout).hexdigest()


def run_of(report, command, commit):
    """'``COMMAND`` at commit X, which ended SIGNOFF V'. The report does not name a commit, so
    every committed file among its inputs must have at the named commit the hash that the run saw.
    Built files (build/) are not committed and are not compared."""
    try:
        data = json.loads(Path(report).read_text())
    except (OSError, ValueError):
        raise DatasheetError(f"cannot read {report}; run {command} first") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{report} is not a report")
    spec = data.get("checks", {}).get("spec") if isinstance(data.get("checks"), dict) else None
    if not isinstance(spec, dict) or spec.get("status") != "pass":
        raise DatasheetError(f"{report}: the spec check did not pass")
    verdict = data.get("verdict")
    if verdict not in ("PASS", "PARTIAL"):
        raise DatasheetError(f"{report} says {verdict}")
    inputs = data.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{report} lists no inputs")
    sources = [path for path in inputs if not path.startswith("build/")]
    if not sources:
        raise DatasheetError(f"{report} lists no committed input")
    for path in sources:
        if committed_hash(commit, path) != inputs[path]:
            raise DatasheetError(f"{path} at commit {commit} is not the file that the run of {command} read")
    return f"``{command}`` at commit {commit}, which ended SIGNOFF {verdict}"


# Formatting

def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out)


def number(value, scale, digits=4):
    return f"{value * scale:.{digits}g}"


def corner_table(corners):
    lines = [[f"``{corner.name}``", corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C", corner.res, corner.cap]
             for corner in corners.values()]
    return list_table(["corner", "process", "VDD", "temperature", "resistors", "capacitors"], lines)


def delay_table(figures):
    lines = [[f"``{corner}``", number(found["fast"], 1e9), number(found["slow"], 1e9), number(found["ratio"], 1),
              number(found[f"gain {FAST}"], 1e9, 3), number(found[f"gain {MIDDLE}"], 1e9, 3),
              number(found[f"gain {SLOW}"], 1e9, 3)]
             for corner, found in figures.items()]
    return list_table(["corner", "fast (ns)", "slow (ns)", "ratio", f"gain at {FAST} V (ns/V)",
                       f"gain at {MIDDLE} V (ns/V)", f"gain at {SLOW} V (ns/V)"], lines)


def edge_table(figures):
    lines = [[f"``{corner}``"] + [number(found[f"{edge} {below}"], 1e9, 3) for below in (FAST, SLOW)
                                  for edge in ("rise", "fall")]
             for corner, found in figures.items()]
    return list_table(["corner", "rise, fast end (ns)", "fall, fast end (ns)", "rise, slow end (ns)",
                       "fall, slow end (ns)"], lines)


def running_table(figures):
    lines = [[f"``{corner}``", number(found["current"], 1e6, 3), number(found["capacitance"], 1e15, 3)]
             for corner, found in figures.items()]
    return list_table(["corner", "supply current (uA)", "capacitance at vctrl (fF)"], lines)


def tables(values_path, delay_values_path, corners):
    """The datasheet's generated tables, by name, with every figure at every corner."""
    values = read_values(values_path)
    delay_values = read_values(delay_values_path)
    figures = {corner: corner_figures(values, delay_values, corner) for corner in corners}
    return {"corners": corner_table(corners), "delay": delay_table(figures), "edges": edge_table(figures),
            "running": running_table(figures)}


def block_pattern(name):
    start, end = f".. generated {name} begin", f".. generated {name} end"
    return start, end, re.compile(rf"^{re.escape(start)}\n.*?^{re.escape(end)}$", re.MULTILINE | re.DOTALL)


def replace_block(text, name, body):
    """The text with the part between the block's two marker comments replaced."""
    start, end, pattern = block_pattern(name)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"the datasheet needs exactly one block between '{start}' and '{end}'")
    note = f".. Written by {COMMAND}; edit the script, not this block."
    return pattern.sub(lambda _: f"{start}\n{note}\n\n{body}\n\n{end}", text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--commit", required=True, help="commit of the datasheet's run")
    parser.add_argument("--delay-commit", required=True, help="commit of the line's run")
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv of the datasheet's run")
    parser.add_argument("--delay-values", type=Path, default=DELAY_VALUES, help="values.csv of the line's run")
    arguments = parser.parse_args()
    try:
        run = run_of(arguments.values.parent.parent / "report.json", RUN_COMMAND, arguments.commit)
        delay_run = run_of(arguments.delay_values.parent.parent / "report.json", DELAY_COMMAND,
                           arguments.delay_commit)
        blocks = tables(arguments.values, arguments.delay_values, check_corners())
        blocks["delay"] = f"Fast, slow and ratio from {delay_run}; the gains from {run}.\n\n" + blocks["delay"]
        blocks["edges"] = f"From {run}.\n\n" + blocks["edges"]
        blocks["running"] = f"From {run}.\n\n" + blocks["running"]
        blocks["run"] = (f"The tables were written by ``{COMMAND}`` from the ``spec/values.csv`` of two runs: "
                         f"{delay_run}, and {run}.")
        text = DATASHEET.read_text()
        for name, body in blocks.items():
            text = replace_block(text, name, body)
        DATASHEET.write_text(text)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
