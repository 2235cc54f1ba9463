"""Write the tables of the eis_ssf datasheet from a sign-off run, and draw its plots from the extracted netlist.

    python doc/ssf_datasheet.py --commit COMMIT [--run build/signoff/ssf] [--tables-only]
"""

import argparse
import csv
import hashlib
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eisbufferlib.sizing import ssf  # noqa: E402

CONFIG = ROOT / "signoff" / "ssf.toml"
SIGNOFF_OUT = ROOT / "build" / "signoff" / "ssf"
VALUES = Path("spec") / "values.csv"
NETLIST = Path("netlists") / "eis_ssf.spice"
REPORT = Path("report.json")
DATASHEET = ROOT / "doc" / "ssf_datasheet.rst"
WORK = ROOT / "build" / "doc" / "datasheet"
COMMAND = "python doc/ssf_datasheet.py"
SIGNOFF_COMMAND = "signoff run signoff/ssf.toml"

COLUMNS = ["row", "where", "value", "unit", "netlist"]
# Shown in a handier unit than the one the benches print
DISPLAY = {"A": ("uA", 1e6), "Hz": ("MHz", 1e-6), "s": ("us", 1e6), "F": ("fF", 1e15), "S": ("uS", 1e6)}
# Printed rows shown per corner and point in their own table
INPUT_ROWS = ("cin", "gin")
# Files whose change would change a figure, for naming the run
DESIGN_PATHS = ["eisbufferlib", "benches/ssf", "signoff/ssf.toml", "signoff/ssf.limits.toml"]
# A plot is of the signed-off run only if its bench gives the signed-off figure back
AGREEMENT = 0.01


class DatasheetError(Exception):
    pass


# Reading the run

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


def all_spec_rows(config=CONFIG):
    """Every [[spec]] row of the limits file and then of the configuration, in that order. A row
    without a limit must be a stretch row, which signoff only prints."""
    config = Path(config)
    table = ssf.read_toml(config, "sign-off configuration")
    rows = []
    if "include" in table:
        rows += ssf.read_toml(ssf.limits_path(config, table), "limits file").get("spec", [])
    rows += table.get("spec", [])
    for row in rows:
        if "name" not in row or not ({"min", "max"} & row.keys() or row.get("stretch")):
            raise DatasheetError(f"{config}: spec row {row.get('name', '?')} has no name or no limit")
        if "statistic" in row:
            raise DatasheetError(f"{config}: spec row {row['name']} judges a statistic, which the table cannot show")
    return rows


def spec_rows(config=CONFIG):
    """The rows with a limit, for the specification table."""
    return [row for row in all_spec_rows(config) if {"min", "max"} & row.keys()]


def printed_rows(config=CONFIG):
    """The rows without a limit, by name."""
    return {row["name"]: row for row in all_spec_rows(config) if not {"min", "max"} & row.keys()}


def worst(row, values):
    """(value, where, least, greatest) of one row; the least against a min, the greatest against a max."""
    found = [(value, where) for name, where, value, _ in values if name == row["name"]]
    if not found:
        raise DatasheetError(f"the run has no value of row {row['name']}")
    least = min(found, key=lambda item: item[0])
    greatest = max(found, key=lambda item: item[0])
    if "min" in row and "max" in row:
        low_room = (least[0] - row["min"]) / abs(row["min"] or 1)
        high_room = (row["max"] - greatest[0]) / abs(row["max"] or 1)
        pick = least if low_room <= high_room else greatest
    else:
        pick = least if "min" in row else greatest
    return pick[0], pick[1], least[0], greatest[0]


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# Formatting

def shown(value, unit):
    label, scale = DISPLAY.get(unit, (unit, 1.0))
    return f"{value * scale:.4g}", label


def point(where, load=None):
    """'fs_hot_1v62_rhigh below_vdd=0.7 cload=2p ibias_scale=0.8 sample 23' in words, leaving out the
    load when it is the one every row is run with."""
    words = where.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"cannot read the point {where!r}")
    if where.startswith("the "):
        return "", where
    corner, parts = words[0], []
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        key, equals, value = word.partition("=")
        if key == "sample" and not equals and rest:
            parts.append(f"sample {rest.pop(0)}")
        elif key == "below_vdd" and equals:
            parts.append(f"{value} V below VDD")
        elif key == "ibias_scale" and equals:
            parts.append(f"{value} of the reference")
        elif key == "cload" and equals:
            if value != load:
                parts.append(f"{value}F load")
        elif equals:
            parts.append(f"{key} {value}")
        else:
            raise DatasheetError(f"cannot read {word!r} in the point {where!r}")
    return corner, ", ".join(parts)


def list_table(header, lines, title=""):
    out = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out)


def limit_text(row):
    unit = row.get("unit", "")
    limits = []
    if "min" in row:
        limits.append("at least {} {}".format(*shown(row["min"], unit)))
    if "max" in row:
        limits.append("at most {} {}".format(*shown(row["max"], unit)))
    return " and ".join(limits)


def common_load(rows):
    loads = {str(row.get("at", {}).get("cload")) for row in rows if "cload" in row.get("at", {})}
    return loads.pop() if len(loads) == 1 else None


def specification_table(rows, values):
    load = common_load(rows)
    lines = []
    for row in rows:
        value, where, _, _ = worst(row, values)
        unit = row.get("unit", "")
        status = "met" if met(row, value) else "missed"
        if row.get("stretch"):
            status += " (stretch row)"
        corner, conditions = point(where, load)
        lines.append([row.get("about", row["name"]), limit_text(row), " ".join(shown(value, unit)).strip(),
                      f"``{corner}``" if corner else "", conditions, status])
    return list_table(["figure", "limit", "worst", "corner", "point", "status"], lines)


def corner_table(corners):
    lines = [[f"``{corner.name}``", corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C", corner.res, corner.cap]
             for corner in corners.values()]
    return list_table(["corner", "process", "VDD", "temperature", "resistors", "capacitors"], lines)


def block_pattern(name):
    start, end = f".. generated {name} begin", f".. generated {name} end"
    return start, end, re.compile(rf"^{re.escape(start)}\n.*?^{re.escape(end)}$", re.MULTILINE | re.DOTALL)


def read_block(text, name):
    """The body of a generated block, without its markers and note."""
    start, end, pattern = block_pattern(name)
    found = pattern.findall(text)
    if len(found) != 1:
        raise DatasheetError(f"the datasheet needs exactly one block between '{start}' and '{end}'")
    return "\n".join(found[0].splitlines()[3:-2])


def replace_block(text, name, body):
    """The text with the part between the block's two marker comments replaced."""
    start, end, pattern = block_pattern(name)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"the datasheet needs exactly one block between '{start}' and '{end}'")
    note = f".. Written by {COMMAND}; edit the script, not this block."
    return pattern.sub(lambda _: f"{start}\n{note}\n\n{body}\n\n{end}", text)


def input_values(row, values, corners):
    """The row's value at every corner, window end and reference level of its conditions, as
    {(corner, below_vdd, ibias_scale): value}. A point the run lacks fails."""
    at = row.get("at", {})
    windows = [float(value) for value in listed(at.get("below_vdd"))]
    scales = [float(value) for value in listed(at.get("ibias_scale"))]
    if not windows or not scales:
        raise DatasheetError(f"row {row['name']} names no window or no reference level")
    found = {}
    for name, where, value, _ in values:
        if name != row["name"]:
            continue
        words = where.split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(params) != len(words) - 1 or not {"below_vdd", "ibias_scale"} <= params.keys():
            raise DatasheetError(f"row {row['name']}: cannot read the point {where!r}")
        key = (words[0], float(params["below_vdd"]), float(params["ibias_scale"]))
        if key in found:
            raise DatasheetError(f"row {row['name']} has two values at {where!r}")
        found[key] = value
    for corner in corners:
        for below in windows:
            for scale in scales:
                if (corner, below, scale) not in found:
                    raise DatasheetError(f"the run has no value of row {row['name']} at {corner}, "
                                         f"{below:g} V below VDD, {scale:g} of the reference")
    return found, windows, scales


def listed(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]


def input_table(row, values, corners):
    """One line per corner, one column per window end and reference level."""
    found, windows, scales = input_values(row, values, corners)
    unit = shown(0.0, row.get("unit", ""))[1]
    header = ["corner"] + [f"{below:g} V below VDD, {scale:g} of the reference ({unit})"
                           for below in windows for scale in scales]
    lines = [[f"``{corner}``"] + [shown(found[(corner, below, scale)], row.get("unit", ""))[0]
                                  for below in windows for scale in scales]
             for corner in corners]
    about = row.get("about", row["name"])
    return list_table(header, lines, about[:1].upper() + about[1:])


def tables(values_path, config=CONFIG):
    """The datasheet's generated blocks, by name."""
    values = read_values(values_path)
    rows = spec_rows(config)
    printed = printed_rows(config)
    names = {row["name"] for row in rows} | printed.keys()
    stray = sorted({name for name, _, _, _ in values} - names)
    if stray:
        raise DatasheetError(f"{values_path} has rows the configuration lacks: {', '.join(stray)}")
    missing = [name for name in INPUT_ROWS if name not in printed]
    if missing:
        raise DatasheetError(f"{config} has no printed row {', '.join(missing)}")
    corners = ssf.load_corners(config)
    return {"corners": corner_table(corners),
            "specification": specification_table(rows, values),
            "input": "\n\n".join(input_table(printed[name], values, corners) for name in INPUT_ROWS)}


# Naming the run

def git(*words):
    try:
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"git {' '.join(words)} failed") from None


def committed_digest(commit, path):
    """SHA-256 of a file as the commit holds it, or None when the commit lacks it."""
    try:
        found = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:{path}"], capture_output=True)
    except OSError:
        raise DatasheetError("cannot run git") from None
    return hashlib.sha256(found.stdout).hexdigest() if found.returncode == 0 else None


def check_inputs(commit, report):
    """Every committed input that the run's report lists must have the same SHA-256 at the commit.
    Built files are not committed, so only those under build/ are passed over."""
    try:
        inputs = json.loads(Path(report).read_text())["inputs"]
    except (OSError, ValueError, KeyError, TypeError):
        raise DatasheetError(f"no inputs in {report}") from None
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"no inputs in {report}")
    differ = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        if committed_digest(commit, path) != digest:
            differ.append(path)
    if differ:
        raise DatasheetError(f"the run read other files than commit {commit} holds: {', '.join(differ)}")


def run_name(commit, report):
    """'commit 7d8a469' for the commit that the run was made at. The run's committed inputs and the
    checkout's design files must be those of that commit, and the run must be younger than it."""
    short = git("rev-parse", "--short", "--verify", f"{commit}^{{commit}}")
    check_inputs(commit, report)
    changed = git("diff", "--name-only", commit, "--", *DESIGN_PATHS)
    untracked = git("ls-files", "--others", "--exclude-standard", "--", *DESIGN_PATHS)
    if changed or untracked:
        raise DatasheetError(f"the design files differ from commit {short}: "
                             f"{', '.join((changed + chr(10) + untracked).split())}")
    committed = int(git("show", "-s", "--format=%ct", commit))
    try:
        made = Path(report).stat().st_mtime
    except OSError:
        raise DatasheetError(f"no report {report}; run {SIGNOFF_COMMAND} first") from None
    if made < committed:
        raise DatasheetError(f"{report} is older than commit {short}, so the run was not made at it")
    return f"commit {short}"


def check_report(path):
    try:
        verdict = json.loads(Path(path).read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError):
        raise DatasheetError(f"no verdict in {path}; run {SIGNOFF_COMMAND} first") from None
    if verdict != "PASS":
        raise DatasheetError(f"{path} says {verdict}; the datasheet shows a signed-off run only")


# Bench runs on the extracted netlist

def model_section(corner):
    """The kit's section of the corner's process, with the corner's passives in place of the nominal ones."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    match = re.search(rf"^\.lib {corner.process}\n(.*?)^\.endl {corner.process}$", library.read_text(),
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise DatasheetError(f"{library} has no section {corner.process}")
    nominal = {"low": "low", "typical": "nom", "high": "high"}
    body = match.group(1).replace("parameters_res_nom", f"parameters_res_{nominal[corner.res]}")
    body = body.replace("parameters_cap_nom", f"parameters_cap_{nominal[corner.cap]}")
    body = body.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return re.sub(r"^\.include (\S+)", lambda line: f".include {library.parent / line.group(1)}", body,
                  flags=re.MULTILINE)


def header(corner, below, scale, cload):
    return (f"* {corner.name}\n" + model_section(corner) + f".temp {corner.temp:g}\n"
            + f".param vdd={corner.vdd:g} below_vdd={below} ibias_scale={scale} cload={cload}\n")


def bench_text(bench, body_change, corner, below, scale, cload, netlist):
    title, *body = (ROOT / "benches" / "ssf" / f"{bench}.sp").read_text().splitlines()
    text = "\n".join([title, header(corner, below, scale, cload).rstrip(), f".include {netlist}"] + body) + "\n"
    return body_change(text.replace("$ROOT", str(ROOT)))


def before_endc(lines):
    def change(text):
        if text.count("\n.endc") < 1:
            raise DatasheetError("the bench has no .endc")
        head, _, tail = text.rpartition("\n.endc")
        return head + "\n" + lines + "\n.endc" + tail
    return change


def simulate(folder, text, name="run"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=900)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.MULTILINE | re.IGNORECASE):
        raise DatasheetError(f"ngspice failed in {folder}, see {name}.log")
    return {key: float(value) for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}


def columns(path, count):
    """wrdata output: the x column and every count-th y column."""
    data = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if not data:
        raise DatasheetError(f"{path} holds no points")
    return [[line[0] for line in data]] + [[line[2 * index + 1] for line in data] for index in range(count)]


def ac_run(folder, corner, below, scale, cload, netlist):
    change = before_endc("let magnitude = vm(out)\nlet phase = cph(v(out)) * 180 / pi\n"
                         "wrdata ac.dat magnitude phase")
    found = simulate(folder, bench_text("ac", change, corner, below, scale, cload, netlist))
    return found, columns(folder / "ac.dat", 2)


def zout_run(folder, corner, below, scale, cload, netlist):
    def change(text):
        if text.count("ac lin 1 100k 100k") != 1:
            raise DatasheetError("benches/ssf/zout.sp no longer has its one 'ac lin 1 100k 100k' line")
        text = text.replace("ac lin 1 100k 100k", "ac dec 20 1k 1g\nmeas ac rout find vm(out) at=100k")
        text = text.replace('echo "rout = $&impedance"', 'echo "rout = $&rout"')
        return before_endc("wrdata zout.dat impedance")(text)
    found = simulate(folder, bench_text("zout", change, corner, below, scale, cload, netlist))
    return found, columns(folder / "zout.dat", 1)


def loop_run(folder, corner, below, scale, cload, netlist):
    spec = importlib.util.spec_from_file_location("probe", ROOT / "benches" / "ssf" / "probe.py")
    probe = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(probe)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text, _, _ = probe.insert_probe(Path(netlist).read_text())
    except probe.ProbeError as error:
        raise DatasheetError(f"probe: {error}") from None
    (folder / "loop_cells.spice").write_text(text)
    (folder / "header.spice").write_text(header(corner, below, scale, cload))
    tian = (ROOT / "benches" / "ssf" / "tian.inc").read_text()
    tian = before_endc("wrdata loop.dat loop_magnitude loop_phase")(tian)
    deck = probe.DECK.format(header="header.spice", probe=probe.PROBE_NET, cell=probe.CELL, root=ROOT)
    include = f".include {ROOT}/benches/ssf/tian.inc"
    if deck.count(include) != 1:
        raise DatasheetError("the probe's deck no longer includes tian.inc once")
    found = simulate(folder, deck.replace(include, tian), "loop")
    return found, columns(folder / "loop.dat", 2)


def transfer_run(folder, corner, below, scale, cload, netlist):
    def change(text):
        head, _, _ = text.partition(".include " + str(ROOT / "benches" / "ssf" / "servo.inc"))
        return head + f".control\nset num_threads=1\ndc Vin 0 {corner.vdd:g} 0.005\nwrdata transfer.dat v(out)\n.endc\n.end\n"
    found = simulate(folder, bench_text("op", change, corner, below, scale, cload, netlist))
    return found, columns(folder / "transfer.dat", 1)


def agrees(found, signed_off, tolerance=AGREEMENT):
    """True when a figure of a plot's run is within tolerance of the signed-off one."""
    if not (math.isfinite(found) and math.isfinite(signed_off)) or signed_off == 0:
        return False
    return abs(found / signed_off - 1) <= tolerance


PLOTS = [
    # name, signed-off row, bench figure, run
    ("ac", "bw", "bw", ac_run),
    ("zout", "rout_corners", "rout", zout_run),
    ("loop", "pm", "pm", loop_run),
    ("transfer", "input_level", None, transfer_run),
]


def parse_point(where):
    words = where.split()
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], float(params["below_vdd"]), float(params["ibias_scale"]), params["cload"]


def plot_runs(values, rows, corners, netlist):
    """Each plot's runs at tt and at its row's worst corner, at the worst point's window and reference."""
    by_name = {row["name"]: row for row in rows}
    jobs = []
    for name, row_name, figure, run in PLOTS:
        _, where, _, _ = worst(by_name[row_name], values)
        corner_name, below, scale, cload = parse_point(where)
        for label in dict.fromkeys(["tt", corner_name]):
            signed = next((value for row, at, value, _ in values if row == row_name
                           and at == where.replace(corner_name, label, 1)), None)
            jobs.append((name, label, figure, signed, run, (WORK / f"{name}_{label}", ssf.find_corner(corners, label),
                                                             below, scale, cload, netlist), (below, scale)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(job[4], *job[5]) for job in jobs]
        results = [future.result() for future in futures]
    runs = {}
    for job, (found, data) in zip(jobs, results):
        name, label, figure, signed = job[:4]
        if figure is not None:
            if signed is None or figure not in found or not agrees(found[figure], signed):
                raise DatasheetError(f"{name} at {label}: {figure} = {found.get(figure)} against {signed} "
                                     f"in the sign-off run; the plot would not show that run")
        runs.setdefault(name, []).append((label, job[6], data, found))
    return runs


# Plots

def figure_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(pyplot, figure, name, run):
    figure.text(0.99, 0.01, f"{run}, {COMMAND}", ha="right", va="bottom", fontsize=6, color="0.4")
    path = ROOT / "doc" / f"ssf_datasheet_{name}.png"
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    return path.name


def point_label(label, below, scale):
    return f"{label}, {below:g} V below VDD, {scale:g} of the reference"


def draw(runs, values, rows, corners, run):
    pyplot = figure_setup()
    by_name = {row["name"]: row for row in rows}
    names = {}

    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for label, (below, scale), (frequency, gain, angle), _ in runs["ac"]:
        magnitude.semilogx(frequency, [20 * math.log10(value) for value in gain], label=point_label(label, below, scale))
        phase.semilogx(frequency, angle)
    for axis in (magnitude, phase):
        axis.axvline(by_name["bw"]["min"], color="0.5", linestyle=":")
    magnitude.axhline(-3, color="0.5", linestyle=":")
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-15, 1)
    magnitude.legend(loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    names["ac"] = save(pyplot, figure, "ac", run)

    figure, axis = pyplot.subplots(figsize=(6.4, 3.2))
    for label, (below, scale), (frequency, impedance), _ in runs["zout"]:
        axis.loglog(frequency, impedance, label=point_label(label, below, scale))
    axis.plot([100e3], [by_name["rout_corners"]["max"]], "v", color="0.3", label="limit at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zout| (ohm)")
    axis.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    names["zout"] = save(pyplot, figure, "zout", run)

    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for index, (label, (below, scale), (frequency, size, margin), found) in enumerate(runs["loop"]):
        line, = magnitude.semilogx(frequency, [20 * math.log10(value) for value in size],
                                   label=point_label(label, below, scale))
        phase.semilogx(frequency, [value - 180 for value in margin], color=line.get_color())
        crossing, pm = found["ugf"], found["pm"]
        phase.annotate(f"PM {pm:.1f} deg", (crossing, pm - 180), xytext=(10, 14 + 14 * index),
                       textcoords="offset points", color=line.get_color(), arrowprops={"arrowstyle": "-"})
        phase.plot([crossing] * 2, [-180, pm - 180], color=line.get_color(), linestyle=":")
    magnitude.axhline(0, color="0.5", linestyle=":")
    phase.axhline(-180, color="0.5", linestyle=":")
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    names["loop"] = save(pyplot, figure, "loop", run)

    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    for label, (below, scale), (vin, vout), _ in runs["transfer"]:
        vdd = ssf.find_corner(corners, label).vdd
        line, = axis.plot(vin, vout, label=point_label(label, below, scale).replace(f", {below:g} V below VDD", ""))
        window = [vdd - max(by_name["gain"]["at"]["below_vdd"]), vdd - min(by_name["gain"]["at"]["below_vdd"])]
        axis.axhspan(*window, color=line.get_color(), alpha=0.12)
    axis.set_xlabel("in (V)")
    axis.set_ylabel("out (V)")
    axis.legend(loc="lower right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    names["transfer"] = save(pyplot, figure, "transfer", run)

    figure, axis = pyplot.subplots(figsize=(6.4, 3.4))
    order = list(corners)
    points = sorted({where.split(" ", 1)[1] for row, where, _, _ in values if row == "idd_corners"})
    for offset, rest in enumerate(points):
        xs, ys = [], []
        for index, name in enumerate(order):
            found = [value for row, where, value, _ in values if row == "idd_corners" and where == f"{name} {rest}"]
            if found:
                xs.append(index + (offset - (len(points) - 1) / 2) * 0.12)
                ys.append(found[0] * 1e6)
        _, conditions = point("x " + rest, common_load(rows))
        axis.plot(xs, ys, "o", markersize=4, label=conditions)
    axis.axhline(by_name["idd_corners"]["max"] * 1e6, color="0.5", linestyle=":")
    axis.set_ylim(0, 110)
    axis.set_xticks(range(len(order)), order, rotation=35, ha="right")
    axis.set_ylabel("supply current (uA)")
    axis.legend(loc="lower left", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    names["idd"] = save(pyplot, figure, "idd", run)
    return names


def figures_block(run):
    parts = []
    for name, caption in (
            ("ac", "Gain and phase from ``in`` to ``out``, at tt and at the corner with the least bandwidth. "
                   "The dotted lines are -3 dB and the bandwidth limit."),
            ("zout", "Output impedance, at tt and at the corner with the highest output impedance at 100 kHz."),
            ("loop", "Loop gain seen by the probe at M2's gates, at tt and at the corner with the least "
                     "phase margin, with the margin marked at the crossing."),
            ("transfer", "Output against input, at tt and at the corner with the lowest input level. The band "
                         "of each curve is its output window."),
            ("idd", "Supply current with the reference, at every corner and window point. The dotted line "
                    "is the limit.")):
        parts.append(f".. figure:: ssf_datasheet_{name}.png\n   :alt: {caption.split(',')[0]}\n\n   {caption}")
    parts.append(f"The plots were drawn by ``{COMMAND}`` for the sign-off run of ``{SIGNOFF_COMMAND}`` at {run}. "
                 "The first four are bench runs of the extracted netlist that the run left, and each of them except "
                 f"the input sweep gives back the sign-off figure at its point within {AGREEMENT * 100:g} %, or the "
                 "script stops. The supply current is plotted from the run's own figures.")
    return "\n\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=SIGNOFF_OUT, help="the sign-off run's folder")
    parser.add_argument("--commit", required=True, help="the commit that the run was made at")
    parser.add_argument("--tables-only", action="store_true", help="write the tables and leave the plots")
    arguments = parser.parse_args()
    values_path, netlist = arguments.run / VALUES, arguments.run / NETLIST
    try:
        check_report(arguments.run / REPORT)
        run = run_name(arguments.commit, arguments.run / REPORT)
        text = DATASHEET.read_text()
        blocks = tables(values_path)
        blocks["run"] = (f"The tables were written by ``{COMMAND}`` from the ``spec/values.csv`` of "
                         f"``{SIGNOFF_COMMAND}`` at {run}, which ended SIGNOFF PASS.")
        if not arguments.tables_only:
            values = read_values(values_path)
            rows = spec_rows()
            corners = ssf.load_corners(CONFIG)
            runs = plot_runs(values, rows, corners, netlist.resolve())
            draw(runs, values, rows, corners, run)
            blocks["figures"] = figures_block(run)
        for name, body in blocks.items():
            text = replace_block(text, name, body)
        DATASHEET.write_text(text)
    except (DatasheetError, ssf.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
