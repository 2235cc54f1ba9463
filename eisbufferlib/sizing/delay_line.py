"""Starving currents, stage delays and tuning of the current-starved delay line, read from the gm table."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from .ssf import (GM_TABLE_PATH, PACKAGE, ROOT, GmTable, OutOfTable, SizingError, field, find_corner, length,
                  limits_path, load_corners, mos_kind, neighbours, read_toml, spec_row, spec_rows, spice_number)

SIZES_PATH = PACKAGE / "delay_line_sizes.toml"
SIGNOFF_PATH = ROOT / "signoff" / "delay_line.toml"

STAGES = 8
DUMMIES = 1
DEVICE_SECTIONS = ("starve_n", "starve_p", "inverter_n", "inverter_p", "replica_n", "diode_p")
# The starving PMOS and the vbp diode must be low-threshold devices, because a pfet_01v8 diode
# pushes the replica into triode at the fast end when cold.
ALLOWED_KINDS = {
    "starve_n": ("nfet_01v8",),
    "starve_p": ("pfet_01v8_lvt",),
    "inverter_n": ("nfet_01v8",),
    "inverter_p": ("pfet_01v8", "pfet_01v8_lvt"),
    "replica_n": ("nfet_01v8",),
    "diode_p": ("pfet_01v8_lvt",),
}

# Tuning row, and the vctrl window below VDD
TUNING_ROW = "tuning"
WINDOW = (0.4, 0.7)

# Inverter |Vds|, half the lowest supply and a row of the gm table
INVERTER_DRAIN = 0.8


# Size table

@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    fingers: int

    @property
    def width(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class LineSizes:
    count: int
    dummies: int
    starve_n: Device
    starve_p: Device
    inverter_n: Device
    inverter_p: Device
    replica_n: Device
    diode_p: Device


def load_sizes(path=SIZES_PATH):
    """The line's size table, each device of an allowed kind and within the kit's minimum sizes."""
    table = read_toml(path, "size table")

    # The pins name eight taps and the line has one dummy, so the table cannot change either count.
    count = field(table, "stages", "count", int, path)
    if count != STAGES:
        raise SizingError(f"{path}: [stages] count = {count} but the line has exactly {STAGES} stages, "
                          f"one for each of the taps t1 to t{STAGES}")
    dummies = field(table, "stages", "dummies", int, path)
    if dummies != DUMMIES:
        raise SizingError(f"{path}: [stages] dummies = {dummies} but the line has exactly {DUMMIES} "
                          f"dummy stage, on t{STAGES}")

    devices = {}
    for section in DEVICE_SECTIONS:
        kind = mos_kind(table, section, path)
        if kind not in ALLOWED_KINDS[section]:
            raise SizingError(f"{path}: [{section}] kind = {kind!r} must be {' or '.join(ALLOWED_KINDS[section])}")
        limits = tech.DEVICES[kind]
        devices[section] = Device(kind, length(table, section, "w", path, limits["min_w"], "difftap.2"),
                                  length(table, section, "l", path, limits["min_l"], "poly.1a"),
                                  field(table, section, "fingers", int, path))
    return LineSizes(count=count, dummies=dummies, **devices)


# Corners and load

def load_tap_load(path=SIGNOFF_PATH):
    """The tap load of the tuning row's at table."""
    path = Path(path)
    config = read_toml(path, "sign-off configuration")
    if "include" not in config:
        raise SizingError(f"{path}: no include of the limits file")
    limits = limits_path(path, config)
    row = spec_row(spec_rows(limits), TUNING_ROW, limits)
    at = row.get("at")
    if not isinstance(at, dict) or "tap_load" not in at:
        raise SizingError(f"{limits}: row {TUNING_ROW} has no tap_load in its at table")
    value = spice_number(at["tap_load"], f"{limits}: row {TUNING_ROW} tap_load")
    if value <= 0:
        raise SizingError(f"{limits}: row {TUNING_ROW} tap_load must be positive")
    return value


# The predicted stage delay must come within this fraction of the simulated one at tt. A model off by a
# factor of 2 either way misses it.
DELAY_TOLERANCE = 0.35


def agrees(predicted, simulated, tolerance=DELAY_TOLERANCE):
    if not (predicted > 0 and simulated > 0):
        raise SizingError(f"delays {predicted!r} and {simulated!r} must both be positive")
    return abs(predicted / simulated - 1) <= tolerance


# Gate capacitance of the 1.8 V devices, from the kit's 4.15 nm gate oxide
OXIDE_CAPACITANCE = 8.3e-3  # F/m^2

# Loop counts
BISECTIONS = 60
BIAS_ITERATIONS = 60


def current_at(table, device, corner, vds, vgs):
    """Current of one finger at the given |Vgs| and |Vds|, found by bisection on the table's current look-up."""
    key = (device.kind, round(device.w, 6), round(device.l, 6), corner.process, round(corner.temp, 6))
    if key not in table.curves:
        raise SizingError(f"{table.source} has no rows for {device.kind} {device.w:g}/{device.l:g} at "
                          f"{corner.process} {corner.temp:g} C")
    curves = table.curves[key]
    grid = list(curves)
    if not grid[0] <= vds <= grid[-1]:
        raise OutOfTable("|Vds|", vds, grid[0], grid[-1], f"{device.kind} {device.w:g}/{device.l:g} at {corner.name}")
    near = [curves[grid[index]] for index in set(neighbours(grid, vds))]
    low = max(rows[0]["id"] for rows in near)
    high = min(rows[-1]["id"] for rows in near)

    def gate(current):
        return table.at_current(device.kind, device.w, device.l, corner.process, corner.temp, vds, current).vgs

    if not gate(low) <= vgs <= gate(high):
        raise OutOfTable("|Vgs|", vgs, gate(low), gate(high), f"{device.kind} {device.w:g}/{device.l:g} at "
                         f"{corner.name}, |Vds| {vds:g} V")
    for _ in range(BISECTIONS):
        middle = (low * high) ** 0.5
        if gate(middle) < vgs:
            low = middle
        else:
            high = middle
    return (low * high) ** 0.5


@dataclass(frozen=True)
class EndPoint:
    corner: object
    below: float
    starving: float
    replica: float
    vbp: float
    margin: float
    pull_up: float
    inverter: float
    load: float
    starved: float
    intrinsic: float

    @property
    def delay(self):
        return self.starved + self.intrinsic

    @property
    def share(self):
        return self.starved / self.delay


def stage_load(sizes, tap_load):
    """The tap load, the next stage's inverter gates and the stage's own inverter drains, taken as equal."""
    gates = sum(device.width * device.l * 1e-12 for device in (sizes.inverter_n, sizes.inverter_p))
    return tap_load + 2 * OXIDE_CAPACITANCE * gates


def end_point(table, sizes, corner, below, tap_load):
    """Starving currents, the replica's margin and the stage delay with the control below VDD by below."""
    vdd = corner.vdd
    vctrl = vdd - below
    label = f"{corner.name}, {below:g} V below VDD"

    # The replica and the diode settle where they carry the same current
    vbp = vdd / 2
    for _ in range(BIAS_ITERATIONS):
        replica = sizes.replica_n.fingers * current_at(table, sizes.replica_n, corner, vbp, vctrl)
        diode = table.at_current(sizes.diode_p.kind, sizes.diode_p.w, sizes.diode_p.l, corner.process,
                                 corner.temp, vdd - vbp, replica / sizes.diode_p.fingers)
        moved = vdd - diode.vgs - vbp
        vbp += moved / 2
        if abs(moved) < 1e-6:
            break
    else:
        raise SizingError(f"{label}: the replica and the diode found no common current")
    replica_bias = table.at_current(sizes.replica_n.kind, sizes.replica_n.w, sizes.replica_n.l, corner.process,
                                    corner.temp, vbp, replica / sizes.replica_n.fingers)

    # Starving devices half way through an edge
    starving = sizes.starve_n.fingers * current_at(table, sizes.starve_n, corner, vdd / 2, vctrl)
    mirror = (sizes.starve_p.width / sizes.starve_p.l) / (sizes.diode_p.width / sizes.diode_p.l)
    pull_up = mirror * replica
    inverter = 2 / (1 / (sizes.inverter_n.fingers * current_at(table, sizes.inverter_n, corner, INVERTER_DRAIN, vdd))
                    + 1 / (sizes.inverter_p.fingers * current_at(table, sizes.inverter_p, corner, INVERTER_DRAIN,
                                                                 vdd)))
    load = stage_load(sizes, tap_load)
    current = 2 / (1 / starving + 1 / pull_up)
    return EndPoint(corner=corner, below=below, starving=starving, replica=replica, vbp=vbp,
                    margin=vbp - replica_bias.vdsat, pull_up=pull_up, inverter=inverter, load=load,
                    starved=load * vdd / (2 * current), intrinsic=load * vdd / (2 * inverter))


@dataclass(frozen=True)
class CornerFigures:
    fast: EndPoint
    slow: EndPoint

    @property
    def current_ratio(self):
        return self.fast.starving / self.slow.starving

    @property
    def tuning(self):
        return self.slow.delay / self.fast.delay


def evaluate(table, sizes, corners, tap_load, names=None):
    near, far = min(WINDOW), max(WINDOW)
    return [CornerFigures(end_point(table, sizes, find_corner(corners, name), near, tap_load),
                          end_point(table, sizes, find_corner(corners, name), far, tap_load))
            for name in names or list(corners)]


def report(rows, sizes, out=sys.stdout):
    print(f"{'corner':<16} {'I_fast':>7} {'I_slow':>7} {'r':>5} {'t_fast':>7} {'t_slow':>7} {'share':>5} "
          f"{'tuning':>6} {'m_fast':>6} {'m_slow':>6} {'fast':>6} {'slow':>6}", file=out)
    print(f"{'':<16} {'uA':>7} {'uA':>7} {'':>5} {'ps':>7} {'ps':>7} {'%':>5} {'':>6} {'mV':>6} {'mV':>6} "
          f"{'ns':>6} {'ns':>6}", file=out)
    for row in rows:
        fast, slow = row.fast, row.slow
        print(f"{fast.corner.name:<16} {fast.starving * 1e6:7.2f} {slow.starving * 1e6:7.2f} "
              f"{row.current_ratio:5.3f} {fast.delay * 1e12:7.1f} {slow.delay * 1e12:7.1f} {100 * fast.share:5.1f} "
              f"{row.tuning:6.3f} {fast.margin * 1e3:6.0f} {slow.margin * 1e3:6.0f} "
              f"{sizes.count * fast.delay * 1e9:6.3f} {sizes.count * slow.delay * 1e9:6.3f}", file=out)
    print(f"I is the starving NMOS current, t the stage delay, share the starved part of it at the fast end, "
          f"m the replica's saturation margin; fast and slow are {sizes.count} stage delays.", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eisbufferlib.sizing.delay_line",
                                     description="Predicted figures of the delay line at every corner.")
    parser.add_argument("--sizes", default=SIZES_PATH, help="size table to read")
    parser.add_argument("--table", default=GM_TABLE_PATH, help="gm table to read")
    parser.add_argument("--config", default=SIGNOFF_PATH,
                        help="sign-off configuration with the corners and the limits file")
    parser.add_argument("--corner", action="append", help="corner to evaluate (default: all)")
    args = parser.parse_args(argv)
    try:
        sizes = load_sizes(args.sizes)
        corners = load_corners(args.config)
        tap_load = load_tap_load(args.config)
        rows = evaluate(GmTable.read(args.table), sizes, corners, tap_load, args.corner)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(rows, sizes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
