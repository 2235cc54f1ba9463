"""ngspice operating points of the kit devices of the super source follower and the delay line, written to gm_table.csv."""

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

from .ssf import (CAPACITOR, GM_COLUMNS, GM_TABLE_PATH, PASSIVE_COLUMNS, PASSIVES_PATH, REFERENCE_PATH, RESISTOR,
                  RESISTOR_WIDTH, SIGNOFF_PATH, SIZES_PATH, GmTable, OutOfTable, Passives, SizingError, load_corners,
                  load_sizes, load_specification, mirror_currents, neighbours, operating_point, size_key)
from . import delay_line

# Steps of 50 mV up to 1 V, where M1, M3 and the quarter-width M2 sit near the edge of saturation
DRAIN_VOLTAGES = tuple(round(0.05 * step, 2) for step in range(1, 21)) + (1.2, 1.4, 1.6, 1.8)
GATE_STOP = 2.0
GATE_STEP = 0.02
GATE_POINTS = round(GATE_STOP / GATE_STEP) + 1

# Half way between the rows, for the grid's own interpolation error
MIDDLE_DRAINS = tuple(round((low + high) / 2, 3) for low, high in zip(DRAIN_VOLTAGES, DRAIN_VOLTAGES[1:]))
MIDDLE_GATE_STEP = GATE_STEP / 2

PASSIVE_SECTIONS = {"low": "ll", "typical": "tt", "high": "hh"}
RESISTOR_BIAS = 0.5
RESISTOR_STEP = 1e-3
PRINTED = ("vgs", "id", "gm", "gds", "vdsat", "vth")
COMMAND = "python -m eisbufferlib.sizing.gm_table"

# The line's devices take a coarser gate step and a few drain voltages each, to keep the table small
LINE_GATE_STEP = 0.04
LINE_STARVING_DRAINS = (0.6, 0.8, 1.0, 1.6)
LINE_DIODE_DRAINS = (0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
LINE_INVERTER_DRAINS = (delay_line.INVERTER_DRAIN,)


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SizingError(f"model library {library} not found")
    return library


def finger_currents(sizes, specification):
    """Lowest and highest current of one finger of each device, M2 at a quarter width too, over the reference scales."""
    quarter = replace(sizes.m2, w=sizes.m2.w / 4)
    bands = {}
    for scale in specification.scales:
        unit, i1, i3 = mirror_currents(sizes, specification.iref * scale)
        for device, current in ((sizes.m1, i1 / sizes.m1.count), (sizes.m2, (i1 + i3) / sizes.m2.count),
                                (quarter, (i1 + i3) / quarter.count), (sizes.unit, unit)):
            key = (device.kind, device.w, device.l)
            low, high = bands.get(key, (current, current))
            bands[key] = (min(low, current), max(high, current))
    return bands


def span(values, low, high):
    """First and last index from the last value at or below low to the first at or above high."""
    start = max((index for index, value in enumerate(values) if value <= low), default=0)
    stop = min((index for index, value in enumerate(values) if value >= high), default=len(values) - 1)
    return start, stop


def bracket(rows, low, high):
    """The rows of a gate sweep from the last at or below low to the first at or above high."""
    start, stop = span([row["id"] for row in rows], low, high)
    return rows[start:stop + 1]


def drain_bands(sizes, corners, specification):
    """Lowest and highest |Vds| at which the sizing code can read each device, before any operating point is known.

    M2 sits across the output window at either width. M1 and the sinks sit between out and x or ground, and x
    lies below out, so none has more across it than the highest VDD less the near end of the window."""
    if not corners:
        raise SizingError("no corners to tabulate")
    near, far = min(specification.window), max(specification.window)
    top = max(corner.vdd for corner in corners.values()) - near
    quarter = replace(sizes.m2, w=sizes.m2.w / 4)
    bands = {}
    for device, low, high in ((sizes.m1, 0.0, top), (sizes.unit, 0.0, top), (sizes.m2, near, far),
                              (quarter, near, far)):
        key = (device.kind, device.w, device.l)
        before = bands.get(key, (low, high))
        bands[key] = (min(before[0], low), max(before[1], high))
    return bands


def kept_drains(low, high, drains=DRAIN_VOLTAGES):
    start, stop = span(drains, low, high)
    return drains[start:stop + 1]


def line_sweeps(sizes, corners):
    """Drain voltages and gate range of each of the line's device sizes, for the look-ups of its sizing code.

    The starving and replica NMOS sit between the two ends of the window below the lowest and highest VDD,
    and the inverter devices fully on. The diode's search for its common current with the replica asks
    it for any gate voltage up to VDD, at 0.4 V of drain and less where the PMOS is fast and hot; the
    rows that no look-up needs are pruned afterwards (prune_line_rows)."""
    if not corners:
        raise SizingError("no corners to tabulate")
    lowest = min(corner.vdd for corner in corners.values())
    highest = max(corner.vdd for corner in corners.values())
    near, far = min(delay_line.WINDOW), max(delay_line.WINDOW)
    margin = 2 * LINE_GATE_STEP
    sweeps = {}
    for device, drains, low, high in (
            (sizes.starve_n, LINE_STARVING_DRAINS, lowest - far - margin, highest - near + margin),
            (sizes.replica_n, LINE_STARVING_DRAINS, lowest - far - margin, highest - near + margin),
            (sizes.starve_p, LINE_DIODE_DRAINS, 0.2, 2.0),
            (sizes.diode_p, LINE_DIODE_DRAINS, 0.2, 2.0),
            (sizes.inverter_n, LINE_INVERTER_DRAINS, lowest - margin, highest + margin),
            (sizes.inverter_p, LINE_INVERTER_DRAINS, lowest - margin, highest + margin)):
        key = (device.kind, device.w, device.l)
        before = sweeps.get(key, (drains, low, high))
        sweeps[key] = (tuple(sorted(set(before[0]) | set(drains))), min(before[1], low), max(before[2], high))
    return sweeps


def line_table(work, library, sizes, corners, known=()):
    """Rows of the line's devices, gate points between the low and high Vgs of each, at the line's corners."""
    sweeps = line_sweeps(sizes, corners)

    # Two sets of rows of one size would interleave in the table's gate sweeps
    for device, w, l in sweeps:
        if any(key[:3] == (device, w, l) for key in known):
            raise SizingError(f"the delay line's {device} {w:g}/{l:g} is a size of the follower too")

    lines = []
    for (device, w, l), (drains, low, high) in sweeps.items():
        for process, temp in process_temps(corners):
            name = f"line_{device}_{w:g}_{l:g}_{process}_{temp:g}".replace(".", "p").replace("-", "m")
            deck = work / f"{name}.sp"
            deck.write_text(fet_deck(library, device, w, l, process, temp, drains, LINE_GATE_STEP))
            kept = 0
            for vds, rows in parse_sweeps(run(deck), deck, drains, LINE_GATE_STEP).items():
                for row in rows:
                    if low <= row["vgs"] <= high and row["id"] > 0:
                        kept += 1
                        lines.append(",".join([device, f"{w:g}", f"{l:g}", process, f"{temp:g}", f"{vds:g}"]
                                              + [number(row[column]) for column in GM_COLUMNS[6:]]))
            print(f"{name}: {kept} points")
    return lines


class _Recorder(GmTable):
    """A gm table that notes the current of every look-up the line's sizing code makes, leaving
    out those inside current_at's bisection, which walk the whole sweep."""

    def __init__(self, rows):
        super().__init__(rows, "the line's rows")
        self.asked = []
        self.inside = False

    def at_current(self, device, w, l, process, temp, vds, current):
        if not self.inside:
            self.asked.append(((*size_key(device, w, l), process, round(temp, 6)), vds, current))
        return super().at_current(device, w, l, process, temp, vds, current)


def _figures(rows):
    return [(point.corner.name, point.below, point.starving, point.replica, point.vbp, point.margin,
             point.delay) for figures in rows for point in (figures.fast, figures.slow)]


def prune_line_rows(lines, sizes, corners, tap_load):
    """Keep of each of the line's gate sweeps only the currents that its sizing code asks of it,
    with one more point on each side, as the follower's sweeps keep theirs. The sizing code's
    figures with the kept rows must equal those with all of them, or SizingError stops the build.

    The sizing code's own bisection in current_at walks each sweep from end to end, so the
    look-ups are taken from current_at's answers, with current_at wrapped for the one run."""
    rows = []
    for number, line in enumerate(lines):
        fields = line.split(",")
        if len(fields) != len(GM_COLUMNS):
            raise SizingError(f"the line's row {line!r} has {len(fields)} fields, not {len(GM_COLUMNS)}")
        row = {"line": number}
        for column, value in zip(GM_COLUMNS, fields):
            try:
                row[column] = value if column in ("device", "process") else float(value)
            except ValueError:
                raise SizingError(f"the line's row {line!r}: {column} = {value!r} is not a number") from None
        rows.append(row)

    table = _Recorder(rows)
    original = delay_line.current_at

    def recorded(table_, device, corner, vds, vgs):
        table_.inside = True
        try:
            current = original(table_, device, corner, vds, vgs)
        finally:
            table_.inside = False
        table_.asked.append(((*size_key(device.kind, device.w, device.l), corner.process, round(corner.temp, 6)),
                             vds, current))
        return current

    delay_line.current_at = recorded
    try:
        before = _figures(delay_line.evaluate(table, sizes, corners, tap_load))
    finally:
        delay_line.current_at = original

    wanted = {}
    for key, vds, current in table.asked:
        grid = list(table.curves[key])
        for index in set(neighbours(grid, vds)):
            low, high = wanted.get((key, grid[index]), (current, current))
            wanted[(key, grid[index])] = (min(low, current), max(high, current))
    # A drain voltage that no look-up falls beside keeps only the ends of its sweep, so that the
    # grid of drain voltages, and with it every interpolation, stays as it was.
    kept = []
    for key, by_vds in table.curves.items():
        for vds, points in by_vds.items():
            kept += bracket(points, *wanted[(key, vds)]) if (key, vds) in wanted else [points[0], points[-1]]
    kept.sort(key=lambda row: row["line"])

    after = _figures(delay_line.evaluate(GmTable(kept, "the line's pruned rows"), sizes, corners, tap_load))
    for old, new in zip(before, after):
        if any(abs(a - b) > 1e-6 * max(abs(a), abs(b), 1e-12) for a, b in zip(old[1:], new[1:])):
            raise SizingError(f"pruning the line's rows moved its figures at {old[0]}: {old[1:]} against {new[1:]}")
    return [lines[row["line"]] for row in kept]


def process_temps(corners):
    return list(dict.fromkeys((corner.process, corner.temp) for corner in corners.values()))


def passive_temps(corners):
    return sorted({corner.temp for corner in corners.values()} | {27.0})


def fet_deck(library, device, w, l, process, temp, drains=DRAIN_VOLTAGES, gate_step=GATE_STEP):
    sign = "-" if device.startswith("pfet") else ""
    instance = f"@m.xm1.msky130_fd_pr__{device}"
    saved = " ".join(f"{instance}[{name}]" for name in ("id", "gm", "gds", "vdsat", "vth"))
    return f"""* {device} {w:g}/{l:g} at {process} {temp:g} C, gate swept at each drain voltage, source and body at 0
.lib {library} {process}
.temp {temp:g}
Vd d 0 dc 0
Vg g 0 dc 0
XM1 d g 0 0 sky130_fd_pr__{device} w={w:g} l={l:g}

.control
set num_threads=1
set width=400
set height=100000
set nobreak
save v(g) {saved}
foreach vds {' '.join(f'{vds:g}' for vds in drains)}
alter vd dc = {sign}$vds
dc vg 0 {sign}{GATE_STOP:g} {sign}{gate_step:g}
let vgs = abs(v(g))
let id = abs({instance}[id])
let gm = abs({instance}[gm])
let gds = abs({instance}[gds])
let vdsat = abs({instance}[vdsat])
let vth = abs({instance}[vth])
echo "vds = $vds"
print {' '.join(PRINTED)}
end
.endc
.end
"""


def passive_deck(library, section, corner, temp, sizes):
    return f"""* Cc and Rz of the size table with {corner} passives at {temp:g} C
.lib {library} {section}
.temp {temp:g}
Vc top 0 dc 0 ac 1
XC top 0 sky130_fd_pr__{CAPACITOR} w={sizes.cc_w:g} l={sizes.cc_l:g}
Va a 0 dc {RESISTOR_BIAS + RESISTOR_STEP:g}
Vb b 0 dc {RESISTOR_BIAS:g}
XR a b 0 sky130_fd_pr__{RESISTOR} l={sizes.rz_l:g}

.control
set num_threads=1
op
let rz = {RESISTOR_STEP:g}/abs(i(Va))
echo "rz = $&rz"
ac lin 1 1meg 1meg
let cc = abs(imag(i(Vc)))/(2*pi*1e6)
echo "cc = $&cc"
.endc
.end
"""


def run(deck_path):
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0:
        raise SizingError(f"ngspice exited with {result.returncode} on {deck_path}, see {log_path}")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise SizingError(f"ngspice reported {errors[0].strip()!r} on {deck_path}, see {log_path}")
    return text


def parse_sweeps(text, source, drains=DRAIN_VOLTAGES, gate_step=GATE_STEP):
    """Rows of each `vds = ...` block printed by a fet deck, keyed by drain voltage."""
    sweeps = {}
    current = None
    header = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("vds = "):
            current = float(line.split("=")[1])
            if current in sweeps:
                raise SizingError(f"{source}: |Vds| {current:g} V printed twice")
            sweeps[current] = []
            header = None
        elif current is not None and words[:1] == ["Index"]:
            header = words
            missing = [name for name in PRINTED if name not in header]
            if missing:
                raise SizingError(f"{source}: printed columns lack {', '.join(missing)}")
        elif current is not None and header and words and words[0].isdigit():
            if len(words) != len(header):
                raise SizingError(f"{source}: row {line.strip()!r} does not match its header")
            try:
                values = dict(zip(header[1:], (float(word) for word in words[1:])))
            except ValueError:
                raise SizingError(f"{source}: row {line.strip()!r} is not numeric") from None
            sweeps[current].append({name: values[name] for name in PRINTED})

    expected = {float(f"{vds:g}") for vds in drains}
    points = round(GATE_STOP / gate_step) + 1
    if set(sweeps) != expected:
        raise SizingError(f"{source}: printed |Vds| {sorted(sweeps)}, expected {sorted(expected)}")
    for vds, rows in sweeps.items():
        if len(rows) != points:
            raise SizingError(f"{source}: {len(rows)} gate points at |Vds| {vds:g} V, expected {points}")
    return sweeps


def parse_values(text, names, source):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in names and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise SizingError(f"{source}: {line.strip()!r} is not numeric") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{source}: ngspice printed no {', '.join(missing)}")
    return values


def number(value):
    return f"{value:.6g}"


def build(work, out, passives_out, sizes_path=SIZES_PATH, config_path=SIGNOFF_PATH, reference_path=REFERENCE_PATH,
          line_sizes_path=None, line_config_path=delay_line.SIGNOFF_PATH):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice not found on PATH")
    library = model_library()
    sizes = load_sizes(sizes_path)
    corners = load_corners(config_path)
    specification = load_specification(config_path, reference_path)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    transistor_lines = transistor_table(work, library, sizes, corners, specification)
    if line_sizes_path:
        known = {(device, w, l, process, temp) for device, w, l in finger_currents(sizes, specification)
                 for process, temp in process_temps(corners)}
        line_sizes, line_corners = delay_line.load_sizes(line_sizes_path), load_corners(line_config_path)
        line_lines = line_table(work, library, line_sizes, line_corners, known)
        transistor_lines += prune_line_rows(line_lines, line_sizes, line_corners,
                                            delay_line.load_tap_load(line_config_path))
    passive_lines = passive_table(work, library, sizes, corners)
    out.write_text("\n".join(transistor_lines) + "\n")
    passives_out.write_text("\n".join(passive_lines) + "\n")
    print(f"wrote {out} and {passives_out}")


def transistor_table(work, library, sizes, corners, specification):
    lines = [f"# Written by `{COMMAND}` from ngspice runs of the sky130A models, magnitudes in SI units",
             "# Each device keeps only the drain voltages, and each gate sweep only the currents, "
             "that the sizing code can ask of it",
             ",".join(GM_COLUMNS)]
    drains = drain_bands(sizes, corners, specification)
    for (device, w, l), (low, high) in finger_currents(sizes, specification).items():
        kept_vds = kept_drains(*drains[(device, w, l)])
        for process, temp in process_temps(corners):
            name = f"{device}_{w:g}_{l:g}_{process}_{temp:g}".replace(".", "p").replace("-", "m")
            deck = work / f"{name}.sp"
            deck.write_text(fet_deck(library, device, w, l, process, temp, kept_vds))
            sweeps = parse_sweeps(run(deck), deck, kept_vds)
            kept = 0
            for vds, rows in sweeps.items():
                for row in bracket(rows, low, high):
                    kept += 1
                    lines.append(",".join([device, f"{w:g}", f"{l:g}", process, f"{temp:g}", f"{vds:g}"]
                                          + [number(row[column]) for column in GM_COLUMNS[6:]]))
            print(f"{name}: {kept} points")
    return lines


def passive_table(work, library, sizes, corners):
    lines = [f"# Written by `{COMMAND}` from ngspice runs of the sky130A models, in F and ohm",
             ",".join(PASSIVE_COLUMNS)]
    for corner, section in PASSIVE_SECTIONS.items():
        for temp in passive_temps(corners):
            name = f"passives_{section}_{temp:g}".replace("-", "m")
            deck = work / f"{name}.sp"
            deck.write_text(passive_deck(library, section, corner, temp, sizes))
            values = parse_values(run(deck), ("cc", "rz"), deck)
            lines.append(",".join([CAPACITOR, f"{sizes.cc_w:g}", f"{sizes.cc_l:g}", corner, f"{temp:g}",
                                   number(values["cc"])]))
            lines.append(",".join([RESISTOR, f"{RESISTOR_WIDTH:g}", f"{sizes.rz_l:g}", corner, f"{temp:g}",
                                   number(values["rz"])]))
            print(f"{name}: cc {values['cc'] * 1e12:.4f} pF, rz {values['rz']:.1f} ohm")
    return lines


def drain_ranges(points, sizes):
    """Lowest and highest |Vds| at which the sizing code reads each device, over the given operating points."""
    ranges = {}
    for point in points:
        for device, vds in ((sizes.m2, point.below), (sizes.m1, point.vsg2 - point.below), (sizes.unit, point.x),
                            (sizes.unit, point.corner.vdd - point.below)):
            key = (device.kind, device.w, device.l)
            low, high = ranges.get(key, (vds, vds))
            ranges[key] = (min(low, vds), max(high, vds))
    return ranges


def grid_error(work, table_path=GM_TABLE_PATH, passives_path=PASSIVES_PATH, sizes_path=SIZES_PATH,
               config_path=SIGNOFF_PATH, reference_path=REFERENCE_PATH):
    """Worst difference between the table's interpolation and ngspice half way between its rows, over the currents
    and drain voltages that the sizing code reads at every corner, window end and reference scale."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice not found on PATH")
    library = model_library()
    sizes = load_sizes(sizes_path)
    corners = load_corners(config_path)
    specification = load_specification(config_path, reference_path)
    table = GmTable.read(table_path)
    passives = Passives.read(passives_path)
    points = [operating_point(table, passives, sizes, specification, corner, below, scale)
              for corner in corners.values() for below in specification.window for scale in specification.scales]
    ranges = drain_ranges(points, sizes)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    worst = {"gm": (0.0, ""), "gds": (0.0, ""), "vgs": (0.0, ""), "vdsat": (0.0, "")}
    count = 0
    for (device, w, l), (low, high) in finger_currents(sizes, specification).items():
        if (device, w, l) not in ranges:
            continue
        first, last = ranges[(device, w, l)]
        drains = tuple(vds for vds in MIDDLE_DRAINS if first - 0.05 <= vds <= last + 0.05)
        for process, temp in process_temps(corners):
            name = f"middle_{device}_{w:g}_{l:g}_{process}_{temp:g}".replace(".", "p").replace("-", "m")
            deck = work / f"{name}.sp"
            deck.write_text(fet_deck(library, device, w, l, process, temp, drains, MIDDLE_GATE_STEP))
            for vds, rows in parse_sweeps(run(deck), deck, drains, MIDDLE_GATE_STEP).items():
                for row in rows:
                    if not low <= row["id"] <= high:
                        continue
                    try:
                        bias = table.at_current(device, w, l, process, temp, vds, row["id"])
                    except OutOfTable:
                        continue
                    count += 1
                    where = f"{device} {w:g}/{l:g} at {process} {temp:g} C, |Vds| {vds:g} V, {row['id'] * 1e6:.3g} uA"
                    for name, error in (("gm", abs(bias.gm / row["gm"] - 1)), ("gds", abs(bias.gds / row["gds"] - 1)),
                                        ("vgs", abs(bias.vgs - row["vgs"])), ("vdsat", abs(bias.vdsat - row["vdsat"]))):
                        if error > worst[name][0]:
                            worst[name] = (error, where)
    if not count:
        raise SizingError("no point half way between rows fell inside the table")
    print(f"{count} points half way between rows, drain voltages the sizing code reads within 50 mV")
    for name, scale, unit in (("gm", 100, "%"), ("gds", 100, "%"), ("vgs", 1000, "mV"), ("vdsat", 1000, "mV")):
        error, where = worst[name]
        print(f"  {name:<6} {error * scale:7.2f} {unit:<3} at {where}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Tabulate kit device operating points with ngspice.")
    parser.add_argument("--out", type=Path, default=GM_TABLE_PATH, help="transistor table to write, or to compare")
    parser.add_argument("--passives", type=Path, default=PASSIVES_PATH, help="Cc and Rz table to write, or to read")
    parser.add_argument("--work", type=Path, default=Path("build/gm_table"), help="folder for decks and logs")
    parser.add_argument("--sizes", type=Path, default=SIZES_PATH, help="size table whose devices are tabulated")
    parser.add_argument("--config", type=Path, default=SIGNOFF_PATH,
                        help="sign-off configuration with the corners and the limits file")
    parser.add_argument("--line-sizes", type=Path,
                        help="the delay line's size table, whose devices are tabulated too (default: none)")
    parser.add_argument("--line-config", type=Path, default=delay_line.SIGNOFF_PATH,
                        help="the delay line's sign-off configuration, with its corners")
    parser.add_argument("--grid-error", action="store_true",
                        help="compare the committed table with ngspice half way between its rows, and write nothing")
    args = parser.parse_args(argv)
    try:
        if args.grid_error:
            grid_error(args.work / "grid_error", args.out, args.passives, args.sizes, args.config)
            return 0
        build(args.work, args.out, args.passives, args.sizes, args.config, line_sizes_path=args.line_sizes,
              line_config_path=args.line_config)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
