"""Write the delay line's and its stage's xschem schematics and symbols from the line's size table."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from eisbufferlib.blocks.delay_line import (  # noqa: E402
    BIAS_DEVICES, INPUTS, NAME, OUTPUTS, PORTS, STAGE, STAGE_DEVICES, STAGE_PORTS, SizingError, load_sizes)
from make_eis_ssf import Sheet, number  # noqa: E402

DEFAULT_TABLE = HERE.parent / "eisbufferlib" / "sizing" / "delay_line_sizes.toml"

HEADER = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
SYMBOL_HEADER = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}"]
PIN_KINDS = {"in": "ipin", "out": "opin", "inout": "iopin"}

PITCH = 240
PIN_COLUMN = -400
STAGE_PITCH = 280
STUB = 20

# Symbol pins: direction, side and place along that side
STAGE_BOX = (-60, -60, 60, 60)
STAGE_PINS = {
    "a": ("in", "left", 0),
    "y": ("out", "right", 0),
    "vctrl": ("in", "bottom", -30),
    "vbp": ("in", "top", -30),
    "vdd": ("inout", "top", 30),
    "vss": ("inout", "bottom", 30),
}
LINE_BOX = (-100, -120, 100, 120)
LINE_PINS = {
    "vdd": ("inout", "top", 0),
    "vss": ("inout", "bottom", 0),
    "in": ("in", "left", -20),
    "vctrl": ("in", "left", 20),
    **{tap: ("out", "right", -70 + 20 * index) for index, tap in enumerate(PORTS[4:])},
}

ROLE_TITLES = {
    "starve_p": "starving PMOS",
    "inverter_p": "inverter PMOS",
    "inverter_n": "inverter NMOS",
    "starve_n": "starving NMOS",
    "replica_n": "replica NMOS",
    "diode_p": "vbp diode",
}


def pin_end(box, side, offset):
    """Where the pin's stub ends outside the box, and where it meets the box."""
    left, top, right, bottom = box
    if side == "left":
        return (left - STUB, offset), (left, offset)
    if side == "right":
        return (right + STUB, offset), (right, offset)
    if side == "top":
        return (offset, top - STUB), (offset, top)
    return (offset, bottom + STUB), (offset, bottom)


def symbol(name, ports, pins, box):
    left, top, right, bottom = box
    lines = list(SYMBOL_HEADER)
    lines += [f"L 4 {left} {top} {right} {top} {{}}", f"L 4 {right} {top} {right} {bottom} {{}}",
              f"L 4 {right} {bottom} {left} {bottom} {{}}", f"L 4 {left} {bottom} {left} {top} {{}}"]
    for port in ports:
        _, side, offset = pins[port]
        (x, y), (edge_x, edge_y) = pin_end(box, side, offset)
        lines.append(f"L 4 {x} {y} {edge_x} {edge_y} {{}}")
    for port in ports:
        direction, side, offset = pins[port]
        (x, y), _ = pin_end(box, side, offset)
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
    lines.append(f"T {{@symname}} {left + 10} -10 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {right + 5} {top - 20} 0 0 0.2 0.2 {{}}")
    for port in ports:
        _, side, offset = pins[port]
        _, (x, y) = pin_end(box, side, offset)
        place = {"left": (x + 5, y - 7, 0), "right": (x - 5, y - 7, 1),
                 "top": (x - 10, y + 5, 0), "bottom": (x - 10, y - 17, 0)}[side]
        lines.append(f"T {{{port}}} {place[0]} {place[1]} 0 {place[2]} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def caption(device, role):
    return (f"{role}  {ROLE_TITLES[role]}  {device.kind}  {device.fingers} x "
            f"{number(device.w)} / {number(device.l)}")


def fet_row(sheet, sizes, role, nets, y):
    device = getattr(sizes, role)
    drain, gate, source, body = nets
    sheet.text(-40, y - 130, caption(device, role), size=0.3)
    for finger in range(device.fingers):
        sheet.fet(finger * PITCH, y, device.kind, f"M{role}_{finger + 1}", device.w, device.l,
                  drain=drain, gate=gate, source=source, body=body)


def pins(sheet, ports, directions, top):
    for index, net in enumerate(ports):
        sheet.pin(PIN_COLUMN, top + 60 * index, net, PIN_KINDS[directions[net][0]])


def stage_schematic(sizes, table_name):
    sheet = Sheet()
    sheet.text(PIN_COLUMN, -1000, f"Written by xschem/make_eis_delay_line.py from {table_name}; "
               "edit the size table, not this file")
    sheet.text(PIN_COLUMN, -940, f"{STAGE}  current-starved inverter, one instance per finger", size=0.3)
    pins(sheet, STAGE_PORTS, STAGE_PINS, -700)
    for row, (role, nets) in enumerate(STAGE_DEVICES):
        fet_row(sheet, sizes, role, nets, -700 + 300 * row)
    return "\n".join(HEADER + sheet.lines) + "\n"


def line_schematic(sizes, table_name):
    sheet = Sheet()
    sheet.text(PIN_COLUMN, -1000, f"Written by xschem/make_eis_delay_line.py from {table_name}; "
               "edit the size table, not this file")
    sheet.text(PIN_COLUMN, -940, f"{NAME}  eight current-starved stages from in to t8, "
               "a dummy ninth stage loading t8", size=0.3)
    pins(sheet, PORTS, LINE_PINS, -700)

    # Stages, the dummy last
    y = -600
    for index, (stage_in, stage_out) in enumerate(zip(INPUTS, OUTPUTS)):
        x = index * STAGE_PITCH
        name = "xdummy" if stage_out == "dummy" else f"x{index + 1}"
        sheet.lines.append(f"C {{{STAGE}.sym}} {x} {y} 0 0 {{name={name}}}")
        nets = {"a": stage_in, "y": stage_out, "vctrl": "vctrl", "vbp": "vbp", "vdd": "vdd", "vss": "vss"}
        for port in STAGE_PORTS:
            _, side, offset = STAGE_PINS[port]
            (pin_x, pin_y), _ = pin_end(STAGE_BOX, side, offset)
            end_x, end_y = pin_x, pin_y
            if side in ("left", "right"):
                end_x += STUB if side == "right" else -STUB
            else:
                end_y += STUB if side == "bottom" else -STUB
            sheet.wire(x + pin_x, y + pin_y, x + end_x, y + end_y, nets[port])
            sheet.label(x + end_x, y + end_y, nets[port], flip=1 if side == "right" else 0)

    # Replica and diode set vbp
    for row, (role, nets) in enumerate(BIAS_DEVICES):
        fet_row(sheet, sizes, role, nets, -250 + 300 * row)
    return "\n".join(HEADER + sheet.lines) + "\n"


def views(sizes, table_name):
    return {
        f"{STAGE}.sch": stage_schematic(sizes, table_name),
        f"{STAGE}.sym": symbol(STAGE, STAGE_PORTS, STAGE_PINS, STAGE_BOX),
        f"{NAME}.sch": line_schematic(sizes, table_name),
        f"{NAME}.sym": symbol(NAME, PORTS, LINE_PINS, LINE_BOX),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the delay line's schematics and symbols from its size table.")
    parser.add_argument("table", nargs="?", default=DEFAULT_TABLE, type=Path, help="size table (default: the committed one)")
    parser.add_argument("--out", default=HERE, type=Path, help="folder to write to (default: xschem/)")
    args = parser.parse_args(argv)
    try:
        sizes = load_sizes(args.table)
    except SizingError as error:
        print(f"make_eis_delay_line.py: {error}", file=sys.stderr)
        return 1
    try:
        table_name = args.table.resolve().relative_to(HERE.parent).as_posix()
    except ValueError:
        table_name = args.table.name
    texts = views(sizes, table_name)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (args.out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
