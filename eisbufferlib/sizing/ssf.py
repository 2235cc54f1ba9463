"""Operating points and small-signal figures of the super source follower, read from the gm table."""

import argparse
import bisect
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .. import tech
from ..errors import DesignRuleError

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parents[1]
SIZES_PATH = PACKAGE / "ssf_sizes.toml"
GM_TABLE_PATH = PACKAGE / "gm_table.csv"
PASSIVES_PATH = PACKAGE / "passives.csv"
SIGNOFF_PATH = ROOT / "signoff" / "ssf.toml"
REFERENCE_PATH = ROOT / "benches" / "ssf" / "reference.inc"

# Compensation ratio that the first design review set for Cc (finding F6). It is our own
# choice, not a row of the specification, so it stays here.
RATIO_RANGE = (1.5, 2.2)

# Rows whose conditions the sizing code evaluates, and the rows that give its two limits
PREDICTED_ROWS = ("gain", "rout", "pm", "bw", "idd", "input_level")
ROUT_ROW = "rout"
INPUT_ROW = "input_level"

GM_COLUMNS = ("device", "w", "l", "process", "temp", "vds", "id", "vgs", "gm", "gds", "vdsat", "vth")
PASSIVE_COLUMNS = ("device", "w", "l", "corner", "temp", "value")
TEXT_COLUMNS = {"device", "process", "corner"}
PASSIVE_CORNERS = ("low", "typical", "high")
# Each kit section sets both device types, so a section name is all a table row needs. In sky130
# sf is the fast NMOS with the slow PMOS, and fs the other way round.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

CAPACITOR = "cap_mim_m3_1"
RESISTOR = "res_xhigh_po_0p35"
RESISTOR_WIDTH = 0.35


class SizingError(Exception):
    """An input of the sizing is missing, garbled or does not cover the point asked for."""


class OutOfTable(SizingError):
    """A look-up falls outside the rows of the gm table."""

    def __init__(self, quantity, value, low, high, what):
        self.quantity = quantity
        self.value = value
        self.low = low
        self.high = high
        super().__init__(f"{what}: {quantity} {value:.4g} is outside the table's {low:.4g} to {high:.4g}")


class NoOperatingPoint(SizingError):
    """The devices cannot carry their currents with the output at the asked level."""


# Design constants of the size table

SIZES_HEADER = (
    "# Super source follower size table, written by `python -m eisbufferlib.sizing.ssf --write`.\n"
    "# The xschem schematic and the layout both read it. Widths are per finger or unit, in um.\n"
)

DESIGN = {
    "m1": {"kind": "pfet_01v8_lvt", "w": 7.0, "l": 1.5, "fingers": 20},
    "m2": {"kind": "pfet_01v8", "w": 3.0, "l": 0.5, "fingers": 4},
    "mirror": {"kind": "nfet_01v8", "w": 4.0, "l": 2.0, "reference": 1, "x": 2, "out": 10},
    "cc": {"kind": CAPACITOR, "w": 22.0, "l": 5.3},
    "cc_vdd": {"kind": CAPACITOR, "w": 22.0, "l": 11.0},
    "rz": {"kind": RESISTOR, "l": 1.5},
}


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def sizes_text(design=DESIGN):
    text = SIZES_HEADER
    for section, values in design.items():
        text += f"\n[{section}]\n"
        text += "".join(f"{key} = {toml_value(value)}\n" for key, value in values.items())
    return text


# Size table

@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    count: int


@dataclass(frozen=True)
class Sizes:
    m1: Device
    m2: Device
    unit: Device
    reference_units: int
    x_units: int
    out_units: int
    cc_w: float
    cc_l: float
    rz_l: float
    cc_vdd_w: float
    cc_vdd_l: float


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{what} {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{what} {path} is not valid TOML: {error}") from None


KIND_NAMES = {int: "an integer", float: "a number", str: "a string"}


def field(table, section, key, kind, path):
    if section not in table or not isinstance(table[section], dict):
        raise SizingError(f"{path}: no [{section}] section")
    values = table[section]
    if key not in values:
        raise SizingError(f"{path}: [{section}] has no {key}")
    value = values[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SizingError(f"{path}: [{section}] {key} = {value!r} is not {KIND_NAMES[kind]}")
    if kind in (int, float) and value <= 0:
        raise SizingError(f"{path}: [{section}] {key} = {value!r} must be positive")
    return value


def length(table, section, key, path, minimum, rule, maximum=None):
    """A length in um, on the grid and within the kit's limits, as the generators check it."""
    value = field(table, section, key, float, path)
    try:
        tech.nm(value, f"[{section}] {key}")
    except DesignRuleError:
        raise SizingError(f"{path}: [{section}] {key} = {value:g} um is off the {tech.GRID} um grid") from None
    if round(value * 1000) < round(minimum * 1000):
        raise SizingError(f"{path}: [{section}] {key} = {value:g} um is below the minimum of {minimum:g} um ({rule})")
    if maximum is not None and round(value * 1000) > round(maximum * 1000):
        raise SizingError(f"{path}: [{section}] {key} = {value:g} um is above the maximum of {maximum:g} um ({rule})")
    return value


def mos_kind(table, section, path):
    kind = field(table, section, "kind", str, path)
    if kind not in tech.DEVICES:
        raise SizingError(f"{path}: [{section}] kind = {kind!r} is not one of {', '.join(tech.DEVICES)}")
    return kind


def load_sizes(path=SIZES_PATH):
    """The size table, every size checked against the kit's minimum before anything is drawn."""
    table = read_toml(path, "size table")

    def device(section, count_key):
        kind = mos_kind(table, section, path)
        limits = tech.DEVICES[kind]
        return Device(kind, length(table, section, "w", path, limits["min_w"], "difftap.2"),
                      length(table, section, "l", path, limits["min_l"], "poly.1a"),
                      field(table, section, count_key, int, path) if count_key else 1)

    for section, kind in (("cc", CAPACITOR), ("cc_vdd", CAPACITOR), ("rz", RESISTOR)):
        if field(table, section, "kind", str, path) != kind:
            raise SizingError(f"{path}: [{section}] kind must be {kind}")
    return Sizes(
        m1=device("m1", "fingers"),
        m2=device("m2", "fingers"),
        unit=device("mirror", None),
        reference_units=field(table, "mirror", "reference", int, path),
        x_units=field(table, "mirror", "x", int, path),
        out_units=field(table, "mirror", "out", int, path),
        cc_w=length(table, "cc", "w", path, tech.MIM_MIN_SIDE, "cap_mim_m3_1 side", tech.MIM_MAX_SIDE),
        cc_l=length(table, "cc", "l", path, tech.MIM_MIN_SIDE, "cap_mim_m3_1 side", tech.MIM_MAX_SIDE),
        rz_l=length(table, "rz", "l", path, tech.XHIGH_PO_DRAWN_MIN_L, "P+ poly.1a on the body Magic reads"),
        cc_vdd_w=length(table, "cc_vdd", "w", path, tech.MIM_MIN_SIDE, "cap_mim_m3_1 side", tech.MIM_MAX_SIDE),
        cc_vdd_l=length(table, "cc_vdd", "l", path, tech.MIM_MIN_SIDE, "cap_mim_m3_1 side", tech.MIM_MAX_SIDE),
    )


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def corner_from(entry, path):
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise SizingError(f"{path}: a [[corner]] has no {key}")
    name = entry["name"]
    if entry["process"] not in PROCESSES:
        raise SizingError(f"{path}: corner {name} has process {entry['process']!r}, not one of {PROCESSES}")

    # A corner without res or cap runs on the nominal passives of its model section.
    res = entry.get("res", "typical")
    cap = entry.get("cap", "typical")
    for key, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE_CORNERS:
            raise SizingError(f"{path}: corner {name} has {key} = {value!r}, not one of {PASSIVE_CORNERS}")
    return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), res, cap)


def limits_path(path, config):
    # The include is relative to the checkout, one level above signoff/.
    return path.parent.parent / config["include"]


def load_corners(path=SIGNOFF_PATH):
    path = Path(path)
    config = read_toml(path, "sign-off configuration")
    entries = []
    if "include" in config:
        limits = limits_path(path, config)
        entries += [(entry, limits) for entry in read_toml(limits, "limits file").get("corner", [])]
    entries += [(entry, path) for entry in config.get("corner", [])]
    if not entries:
        raise SizingError(f"{path}: no [[corner]] entries")

    corners = {}
    for entry, source in entries:
        corner = corner_from(entry, source)
        if corner.name in corners:
            raise SizingError(f"{source}: corner {corner.name} is listed twice")
        corners[corner.name] = corner
    return corners


def find_corner(corners, name):
    if name not in corners:
        raise SizingError(f"unknown corner {name!r}; known corners are {', '.join(corners)}")
    return corners[name]


# Specification

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def spice_number(text, what):
    """A SPICE number such as 2p or 5u, with no unit letters after the suffix."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = SPICE_NUMBER.fullmatch(text.strip()) if isinstance(text, str) else None
    if not match:
        raise SizingError(f"{what} = {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise SizingError(f"{what} = {text!r} is not finite")
    return value


def read_reference(path=REFERENCE_PATH):
    """The reference current of the benches, from its one `.param iref = ...` line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"reference file {path} not found") from None
    found = [(number, line) for number, line in enumerate(lines, 1)
             if re.match(r"\s*\.param\s+iref\b", line, re.IGNORECASE)]
    if len(found) != 1:
        raise SizingError(f"{path}: {len(found)} lines set iref, expected one `.param iref = value`")
    number, line = found[0]
    match = re.fullmatch(r"\s*\.param\s+iref\s*=\s*(\S+)\s*", line, re.IGNORECASE)
    if not match:
        raise SizingError(f"{path} line {number}: {line.strip()!r} is not `.param iref = value`")
    value = spice_number(match.group(1), f"{path} line {number}: iref")
    if value <= 0:
        raise SizingError(f"{path} line {number}: iref must be positive")
    return value


@dataclass(frozen=True)
class Specification:
    iref: float
    window: tuple
    scales: tuple
    cload: float
    input_floor: float
    rout_limit: float


def spec_rows(path):
    rows = {}
    for entry in read_toml(path, "limits file").get("spec", []):
        if not isinstance(entry, dict) or "name" not in entry:
            raise SizingError(f"{path}: a [[spec]] has no name")
        rows[entry["name"]] = entry
    return rows


def spec_row(rows, name, path):
    if name not in rows:
        raise SizingError(f"{path}: no [[spec]] row {name}")
    return rows[name]


def spec_bound(rows, name, key, path):
    row = spec_row(rows, name, path)
    if key not in row:
        raise SizingError(f"{path}: row {name} has no {key}")
    return spice_number(row[key], f"{path}: row {name} {key}")


def condition(rows, key, path):
    """The values of one `at` key, the same in every row that the sizing code evaluates."""
    found = {}
    for name in PREDICTED_ROWS:
        at = spec_row(rows, name, path).get("at")
        if not isinstance(at, dict) or key not in at:
            raise SizingError(f"{path}: row {name} has no {key} in its at table")
        values = at[key] if isinstance(at[key], list) else [at[key]]
        if not values:
            raise SizingError(f"{path}: row {name} has an empty {key}")
        found[name] = tuple(spice_number(value, f"{path}: row {name} {key}") for value in values)
    first = found[PREDICTED_ROWS[0]]
    for name, values in found.items():
        if values != first:
            raise SizingError(f"{path}: rows {PREDICTED_ROWS[0]} and {name} differ in {key}")
    return first


def load_specification(path=SIGNOFF_PATH, reference=REFERENCE_PATH):
    """Reference current, window, reference scales, load and limits, each from the file that sets it."""
    path = Path(path)
    config = read_toml(path, "sign-off configuration")
    if "include" not in config:
        raise SizingError(f"{path}: no include of the limits file")
    limits = limits_path(path, config)
    rows = spec_rows(limits)
    loads = condition(rows, "cload", limits)
    if len(loads) != 1:
        raise SizingError(f"{limits}: the sizing code takes one cload, the rows give {len(loads)}")
    return Specification(
        iref=read_reference(reference),
        window=condition(rows, "below_vdd", limits),
        scales=condition(rows, "ibias_scale", limits),
        cload=loads[0],
        input_floor=spec_bound(rows, INPUT_ROW, "min", limits),
        rout_limit=spec_bound(rows, ROUT_ROW, "max", limits),
    )


# CSV tables

def read_rows(path, columns, what):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{what} {path} not found; write it with `python -m eisbufferlib.sizing.gm_table`") from None

    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [item.strip() for item in line.split(",")]
        if header is None:
            header = fields
            missing = [column for column in columns if column not in header]
            if missing:
                raise SizingError(f"{path}: no column {', '.join(missing)} in the header on line {number}")
            continue
        if len(fields) != len(header):
            raise SizingError(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
        row = {"line": number}
        for column, value in zip(header, fields):
            if column in TEXT_COLUMNS:
                row[column] = value
                continue
            try:
                row[column] = float(value)
            except ValueError:
                raise SizingError(f"{path} line {number}: {column} = {value!r} is not a number") from None
            if not math.isfinite(row[column]):
                raise SizingError(f"{path} line {number}: {column} = {value!r} is not finite")
        rows.append(row)
    if not rows:
        raise SizingError(f"{path}: no rows")
    return rows


def size_key(device, w, l):
    return (device, round(w, 6), round(l, 6))


def describe(key):
    device, w, l, process, temp = key
    return f"{device} {w:g}/{l:g} at {process} {temp:g} C"


@dataclass(frozen=True)
class Bias:
    vgs: float
    gm: float
    gds: float
    vdsat: float
    vth: float


def neighbours(grid, value):
    """Indices of the grid values on either side of value, the same index twice on a grid point."""
    index = bisect.bisect_left(grid, value)
    if index < len(grid) and grid[index] == value:
        return index, index
    return index - 1, index


def blend(low, high, t, logarithmic):
    if logarithmic:
        return math.exp(math.log(low) + t * (math.log(high) - math.log(low)))
    return low + t * (high - low)


class GmTable:
    """Gate sweeps of each device size, process and temperature, one for each drain voltage."""

    # gm and gds follow powers of the current and fall off exponentially with |Vds| near the edge of
    # saturation, so both are interpolated on log scales
    LOGARITHMIC = {"vgs": False, "gm": True, "gds": True, "vdsat": False, "vth": False}

    def __init__(self, rows, source="gm table"):
        self.source = source
        curves = {}
        for row in rows:
            for column in ("id", "gm", "gds"):
                if row[column] <= 0:
                    raise SizingError(f"{source} line {row.get('line', '?')}: {column} = {row[column]:g} "
                                      f"must be positive")
            key = (*size_key(row["device"], row["w"], row["l"]), row["process"], round(row["temp"], 6))
            curves.setdefault(key, {}).setdefault(round(row["vds"], 6), []).append(row)

        self.curves = {}
        for key, by_vds in curves.items():
            for vds, points in by_vds.items():
                points.sort(key=lambda row: row["id"])
                for before, after in zip(points, points[1:]):
                    if after["id"] == before["id"] or after["vgs"] <= before["vgs"]:
                        raise SizingError(f"{source} line {after.get('line', '?')}: {describe(key)} at |Vds| "
                                          f"{vds:g} V has a current that does not rise with Vgs")
            self.curves[key] = {vds: by_vds[vds] for vds in sorted(by_vds)}

    @classmethod
    def read(cls, path=GM_TABLE_PATH):
        return cls(read_rows(path, GM_COLUMNS, "gm table"), str(path))

    def at_current(self, device, w, l, process, temp, vds, current):
        """Bias of one finger carrying current at |Vds| = vds."""
        key = (*size_key(device, w, l), process, round(temp, 6))
        if key not in self.curves:
            raise SizingError(f"{self.source} has no rows for {describe(key)}")
        by_vds = self.curves[key]
        grid = list(by_vds)
        if not grid[0] <= vds <= grid[-1]:
            raise OutOfTable("|Vds|", vds, grid[0], grid[-1], describe(key))
        low, high = neighbours(grid, vds)
        below = self.on_curve(by_vds[grid[low]], current, f"{describe(key)} at |Vds| {grid[low]:g} V")
        if low == high:
            return below
        above = self.on_curve(by_vds[grid[high]], current, f"{describe(key)} at |Vds| {grid[high]:g} V")
        t = (vds - grid[low]) / (grid[high] - grid[low])
        return Bias(**{name: blend(getattr(below, name), getattr(above, name), t, logarithmic)
                       for name, logarithmic in self.LOGARITHMIC.items()})

    @classmethod
    def on_curve(cls, points, current, what):
        currents = [row["id"] for row in points]
        if not currents[0] <= current <= currents[-1]:
            raise OutOfTable("current", current, currents[0], currents[-1], what)
        low, high = neighbours(currents, current)
        if low == high:
            return Bias(**{name: points[low][name] for name in cls.LOGARITHMIC})
        t = math.log(current / currents[low]) / math.log(currents[high] / currents[low])
        return Bias(**{name: blend(points[low][name], points[high][name], t, logarithmic)
                       for name, logarithmic in cls.LOGARITHMIC.items()})


class Passives:
    def __init__(self, rows, source="passive table"):
        self.source = source
        self.values = {}
        for row in rows:
            if row["corner"] not in PASSIVE_CORNERS:
                raise SizingError(f"{source} line {row.get('line', '?')}: corner {row['corner']!r} "
                                  f"is not one of {PASSIVE_CORNERS}")
            if row["value"] <= 0:
                raise SizingError(f"{source} line {row.get('line', '?')}: value {row['value']:g} must be positive")
            key = (*size_key(row["device"], row["w"], row["l"]), row["corner"], round(row["temp"], 6))
            self.values[key] = row["value"]

    @classmethod
    def read(cls, path=PASSIVES_PATH):
        return cls(read_rows(path, PASSIVE_COLUMNS, "passive table"), str(path))

    def value(self, device, w, l, corner, temp):
        key = (*size_key(device, w, l), corner, round(temp, 6))
        if key not in self.values:
            raise SizingError(f"{self.source} has no {device} {w:g}/{l:g} with {corner} passives at {temp:g} C")
        return self.values[key]

    def capacitance(self, sizes, corner, temp):
        return self.value(CAPACITOR, sizes.cc_w, sizes.cc_l, corner, temp)

    def resistance(self, sizes, corner, temp):
        return self.value(RESISTOR, RESISTOR_WIDTH, sizes.rz_l, corner, temp)


# Small-signal relations, numbered as in "Design and Analysis of Super Source Follower"

def gain_eq5(gm1, ro1, gm2, ro2):
    return gm1 * ro1 / (1 / (gm2 * ro2) + 1 + gm1 * ro1)


def rout_eq8(gm1, ro1, gm2, ro2):
    return 1 / (1 / ro2 + gm2 + gm1 * gm2 * ro1)


def solve_nodes(matrix, rhs):
    (a, b), (c, d) = matrix
    det = a * d - b * c
    if det == 0:
        raise SizingError("the node equations are singular")
    return (rhs[0] * d - b * rhs[1]) / det, (a * rhs[1] - c * rhs[0]) / det


def node_matrix(gm1, gds1, gm2, gds2, g_x, g_out):
    """Node admittances of (out, x), each row summing the currents that leave its node.

    g_x is the sink at x (our M3, r_o4 of the paper) and g_out the sink at out (our M4, its r_o3).
    The sum of the two rows is the paper's (3), the second row its (4)."""
    return ((g_out + gm1 + gds1 + gds2, gm2 - gds1),
            (-(gm1 + gds1), g_x + gds1))


def gain_nodal(gm1, gds1, gm2, gds2, g_x=0.0, g_out=0.0):
    out, _ = solve_nodes(node_matrix(gm1, gds1, gm2, gds2, g_x, g_out), (gm1, -gm1))
    return out


def rout_nodal(gm1, gds1, gm2, gds2, g_x=0.0, g_out=0.0):
    out, _ = solve_nodes(node_matrix(gm1, gds1, gm2, gds2, g_x, g_out), (1.0, 0.0))
    return out


# Compensation

def bandwidth_factor(ratio):
    """x where (1 - x^2/r)^2 + x^2 = 2, the -3 dB frequency of the two-pole loop over gm1 / (2 pi Cc)."""
    b = 1 - 2 / ratio
    u = ratio * ratio / 2 * (math.sqrt(b * b + 4 / (ratio * ratio)) - b)
    return math.sqrt(u)


@dataclass(frozen=True)
class Compensation:
    ratio: float
    pm: float
    ugf: float
    bw: float


def compensation(gm1, gm2, cc, cl):
    ratio = gm2 * cc / (gm1 * cl)
    ugf = gm1 / (2 * math.pi * cc)
    return Compensation(ratio, math.degrees(math.atan(ratio)), ugf, bandwidth_factor(ratio) * ugf)


def cc_range(points, passives, sizes, cl, low=RATIO_RANGE[0], high=RATIO_RANGE[1]):
    """Typical Cc (27 C) that holds gm2 Cc / (gm1 CL) within low to high at every point."""
    typical = passives.capacitance(sizes, "typical", 27)
    smallest, largest = 0.0, math.inf
    for point in points:
        ratio_per_farad = point.gm2 / (point.gm1 * cl) * point.cc / typical
        smallest = max(smallest, low / ratio_per_farad)
        largest = min(largest, high / ratio_per_farad)
    return smallest, largest, typical


# Headroom

def input_margin(input_level, floor):
    return input_level - floor


def m1_margin(vsg2, below, vdsat1):
    return vsg2 - below - vdsat1


def sink_margin(vsg2, vdd, vdsat3):
    return vdd - vdsat3 - vsg2


# Operating point

@dataclass(frozen=True)
class Point:
    corner: Corner
    below: float
    scale: float
    m2_width: float
    iref: float
    i1: float
    i3: float
    vsg2: float
    x: float
    vsg1: float
    input_level: float
    gm1: float
    gds1: float
    vdsat1: float
    gm2: float
    gds2: float
    gds3: float
    vdsat3: float
    gds4: float
    cc: float
    rz: float
    cload: float


def lookup(table, device, corner, vds, current):
    return table.at_current(device.kind, device.w, device.l, corner.process, corner.temp, vds, current)


def mirror_currents(sizes, iref):
    """Currents of one sink unit, of M1 (the sink at x) and of the sink at out."""
    unit_current = iref / sizes.reference_units
    return unit_current, sizes.x_units * unit_current, sizes.out_units * unit_current


def operating_point(table, passives, sizes, specification, corner, below, scale, m2_width=None):
    m2 = sizes.m2 if m2_width is None else replace(sizes.m2, w=m2_width)
    iref = specification.iref * scale
    unit_current, i1, i3 = mirror_currents(sizes, iref)
    label = f"{corner.name}, {below:g} V below VDD, {scale:g} of the reference, M2 {m2.w:g}/{m2.l:g}"

    # M2 sets x
    try:
        feedback = lookup(table, m2, corner, below, (i1 + i3) / m2.count)
    except OutOfTable as error:
        if error.quantity == "current" and error.value > error.high:
            raise NoOperatingPoint(f"{label}: M2 cannot carry {(i1 + i3) * 1e6:.1f} uA within "
                                   f"the table's gate sweep") from None
        raise
    x = corner.vdd - feedback.vgs
    if x <= 0:
        raise NoOperatingPoint(f"{label}: M2 needs Vsg {feedback.vgs:.3f} V, above VDD")
    if feedback.vgs <= below:
        raise NoOperatingPoint(f"{label}: Vsg2 {feedback.vgs:.3f} V leaves M1 no drain voltage")

    # M1 and the sinks
    follower = lookup(table, sizes.m1, corner, feedback.vgs - below, i1 / sizes.m1.count)
    try:
        sink_x = lookup(table, sizes.unit, corner, x, unit_current)
    except OutOfTable as error:
        if error.quantity == "|Vds|" and error.value < error.low:
            raise NoOperatingPoint(f"{label}: x at {x:.3f} V is below the table's {error.low:g} V, "
                                   f"so the sink at x is in triode") from None
        raise
    sink_out = lookup(table, sizes.unit, corner, corner.vdd - below, unit_current)

    return Point(
        corner=corner, below=below, scale=scale, m2_width=m2.w, iref=iref, i1=i1, i3=i3,
        vsg2=feedback.vgs, x=x, vsg1=follower.vgs, input_level=corner.vdd - below - follower.vgs,
        gm1=sizes.m1.count * follower.gm, gds1=sizes.m1.count * follower.gds, vdsat1=follower.vdsat,
        gm2=m2.count * feedback.gm, gds2=m2.count * feedback.gds,
        gds3=sizes.x_units * sink_x.gds, vdsat3=sink_x.vdsat, gds4=sizes.out_units * sink_out.gds,
        cc=passives.capacitance(sizes, corner.cap, corner.temp),
        rz=passives.resistance(sizes, corner.res, corner.temp),
        cload=specification.cload,
    )


@dataclass(frozen=True)
class Figures:
    point: Point
    input_margin: float
    m1_margin: float
    sink_margin: float
    gain_ideal: float
    gain_sinks: float
    rout_ideal: float
    rout_sinks: float
    compensation: Compensation
    idd: float


def figures(point, specification):
    p = point
    return Figures(
        point=p,
        input_margin=input_margin(p.input_level, specification.input_floor),
        m1_margin=m1_margin(p.vsg2, p.below, p.vdsat1),
        sink_margin=sink_margin(p.vsg2, p.corner.vdd, p.vdsat3),
        gain_ideal=gain_eq5(p.gm1, 1 / p.gds1, p.gm2, 1 / p.gds2),
        gain_sinks=gain_nodal(p.gm1, p.gds1, p.gm2, p.gds2, p.gds3, p.gds4),
        rout_ideal=rout_eq8(p.gm1, 1 / p.gds1, p.gm2, 1 / p.gds2),
        rout_sinks=rout_nodal(p.gm1, p.gds1, p.gm2, p.gds2, p.gds3, p.gds4),
        compensation=compensation(p.gm1, p.gm2, p.cc, p.cload),
        idd=p.i1 + p.i3 + p.iref,
    )


@dataclass(frozen=True)
class Row:
    nominal: Figures
    quarter: object


def evaluate(table, passives, sizes, specification, corners, names=None):
    rows = []
    for name in names or list(corners):
        corner = find_corner(corners, name)
        for below in specification.window:
            for scale in specification.scales:
                nominal = figures(operating_point(table, passives, sizes, specification, corner, below, scale),
                                  specification)
                try:
                    quarter = figures(operating_point(table, passives, sizes, specification, corner, below, scale,
                                                      m2_width=sizes.m2.w / 4), specification)
                except NoOperatingPoint as error:
                    quarter = error
                rows.append(Row(nominal, quarter))
    return rows


def worst(items, value, lowest=True):
    """The first item with the lowest value, or the highest when lowest is false."""
    if not items:
        raise SizingError("no points to pick from")
    pick = items[0]
    for item in items[1:]:
        if (value(item) < value(pick)) if lowest else (value(item) > value(pick)):
            pick = item
    return pick


# Report

COLUMNS = (
    ("corner", "", 16, lambda f: f.point.corner.name),
    ("below", "V", 5, lambda f: f"{f.point.below:.1f}"),
    ("iref", "", 4, lambda f: f"{f.point.scale:.1f}"),
    ("x", "V", 6, lambda f: f"{f.point.x:.3f}"),
    ("vin", "V", 6, lambda f: f"{f.point.input_level:.3f}"),
    ("m_in", "V", 6, lambda f: f"{f.input_margin:.3f}"),
    ("m_m1", "V", 6, lambda f: f"{f.m1_margin:.3f}"),
    ("m_x", "V", 6, lambda f: f"{f.sink_margin:.3f}"),
    ("gain", "", 6, lambda f: f"{f.gain_ideal:.4f}"),
    ("gain_s", "", 6, lambda f: f"{f.gain_sinks:.4f}"),
    ("rout", "ohm", 6, lambda f: f"{f.rout_ideal:.1f}"),
    ("rout_s", "ohm", 6, lambda f: f"{f.rout_sinks:.1f}"),
    ("r", "", 5, lambda f: f"{f.compensation.ratio:.2f}"),
    ("pm", "deg", 5, lambda f: f"{f.compensation.pm:.1f}"),
    ("bw", "MHz", 6, lambda f: f"{f.compensation.bw / 1e6:.1f}"),
    ("idd", "uA", 5, lambda f: f"{f.idd * 1e6:.1f}"),
)
QUARTER_COLUMN = ("rout_q", "ohm", 7)

LEGEND = """\
gain and rout follow equations (5) and (8), gain_s and rout_s keep the output conductance of the sinks.
m_in, m_m1 and m_x are the margins of the input level, of M1's saturation and of the sink at x.
rout_q is rout_s with M2 at a quarter of its width, none where that has no operating point."""


def table_line(cells):
    widths = [width for _, _, width, _ in COLUMNS] + [QUARTER_COLUMN[2]]
    return "  ".join(cell.rjust(width) if index else cell.ljust(width)
                     for index, (cell, width) in enumerate(zip(cells, widths)))


def quarter_text(quarter):
    return "none" if isinstance(quarter, NoOperatingPoint) else f"{quarter.rout_sinks:.1f}"


def report(rows, passives, sizes, specification, out=sys.stdout):
    print(table_line([name for name, _, _, _ in COLUMNS] + [QUARTER_COLUMN[0]]), file=out)
    print(table_line([unit for _, unit, _, _ in COLUMNS] + [QUARTER_COLUMN[1]]), file=out)
    for row in rows:
        print(table_line([text(row.nominal) for _, _, _, text in COLUMNS] + [quarter_text(row.quarter)]), file=out)
    print(LEGEND, file=out)

    nominal = [row.nominal for row in rows]
    print("\nWorst points", file=out)
    picks = (
        ("input level", lambda f: f.point.input_level, True, "V", 1),
        ("input margin", lambda f: f.input_margin, True, "V", 1),
        ("M1 saturation margin", lambda f: f.m1_margin, True, "V", 1),
        ("sink at x margin", lambda f: f.sink_margin, True, "V", 1),
        ("gain with sinks", lambda f: f.gain_sinks, True, "", 1),
        ("rout with sinks", lambda f: f.rout_sinks, False, "ohm", 1),
        ("phase margin", lambda f: f.compensation.pm, True, "deg", 1),
        ("bandwidth", lambda f: f.compensation.bw, True, "MHz", 1e-6),
        ("supply current", lambda f: f.idd, False, "uA", 1e6),
    )
    for label, value, lowest, unit, factor in picks:
        pick = worst(nominal, value, lowest)
        p = pick.point
        print(f"  {label:<22} {value(pick) * factor:10.4g} {unit:<4} at {p.corner.name}, "
              f"{p.below:g} V below VDD, {p.scale:g} of the reference", file=out)

    smallest, largest, typical = cc_range([f.point for f in nominal], passives, sizes, specification.cload)
    low, high = RATIO_RANGE
    if smallest <= largest:
        print(f"\nCc for r within {low:g} to {high:g} at every point: {smallest * 1e12:.3f} pF to "
              f"{largest * 1e12:.3f} pF typical", file=out)
    else:
        print(f"\nNo Cc holds r within {low:g} to {high:g} at every point: r reaches {low:g} everywhere from "
              f"{smallest * 1e12:.3f} pF typical and stays under {high:g} everywhere below {largest * 1e12:.3f} pF",
              file=out)
    inside = smallest <= typical <= largest
    print(f"Cc of {sizes.cc_w:g} x {sizes.cc_l:g} um is {typical * 1e12:.3f} pF typical, "
          f"{'inside' if inside else 'outside'} that range", file=out)
    rz = [f.point.rz for f in nominal]
    inverse_gm2 = [1 / f.point.gm2 for f in nominal]
    print(f"Rz {min(rz) / 1e3:.2f} to {max(rz) / 1e3:.2f} kohm against 1/gm2 "
          f"{min(inverse_gm2) / 1e3:.2f} to {max(inverse_gm2) / 1e3:.2f} kohm", file=out)

    quarters = [row.quarter for row in rows]
    failed = [q for q in quarters if isinstance(q, NoOperatingPoint)]
    solved = [q for q in quarters if not isinstance(q, NoOperatingPoint)]
    limit = specification.rout_limit
    over = [q for q in solved if q.rout_sinks > limit]
    print(f"\nM2 at a quarter width ({sizes.m2.w / 4:g} um a finger): rout above {limit:g} ohm at "
          f"{len(over)} of {len(quarters)} points, no operating point at {len(failed)}", file=out)
    if solved:
        pick = worst(solved, lambda f: f.rout_sinks, lowest=False)
        p = pick.point
        print(f"  highest rout {pick.rout_sinks:.1f} ohm at {p.corner.name}, {p.below:g} V below VDD, "
              f"{p.scale:g} of the reference (x at {p.x:.3f} V)", file=out)
    for error in failed:
        print(f"  {error}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eisbufferlib.sizing.ssf",
                                     description="Predicted figures of the super source follower at every corner.")
    parser.add_argument("--sizes", default=SIZES_PATH, help="size table to read")
    parser.add_argument("--table", default=GM_TABLE_PATH, help="gm table to read")
    parser.add_argument("--passives", default=PASSIVES_PATH, help="passive table to read")
    parser.add_argument("--config", default=SIGNOFF_PATH,
                        help="sign-off configuration with the corners and the limits file")
    parser.add_argument("--reference", default=REFERENCE_PATH, help="bench file that sets the reference current")
    parser.add_argument("--corner", action="append", help="corner to evaluate (default: all)")
    parser.add_argument("--write", nargs="?", const=SIZES_PATH, metavar="PATH",
                        help="write the size table from the design constants and stop")
    args = parser.parse_args(argv)

    if args.write:
        Path(args.write).write_text(sizes_text())
        print(f"wrote {args.write}")
        return 0

    try:
        sizes = load_sizes(args.sizes)
        corners = load_corners(args.config)
        specification = load_specification(args.config, args.reference)
        table = GmTable.read(args.table)
        passives = Passives.read(args.passives)
        rows = evaluate(table, passives, sizes, specification, corners, args.corner)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(rows, passives, sizes, specification)
    return 0


if __name__ == "__main__":
    sys.exit(main())
