"""Write the super source follower's xschem schematic from its size table."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from eisbufferlib.sizing.ssf import SizingError, load_sizes  # noqa: E402

DEFAULT_TABLE = HERE.parent / "eisbufferlib" / "sizing" / "ssf_sizes.toml"
DEFAULT_OUT = HERE / "eis_ssf.sch"

PINS = [("vdd", "iopin"), ("vss", "iopin"), ("in", "ipin"), ("out", "opin"), ("ibias", "ipin")]

PITCH = 240
ROW_M2 = -700
ROW_M1 = -400
ROW_MIRROR = -100
PIN_COLUMN = -400

FET_PARAMETERS = """nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


class SizeTableError(Exception):
    pass


def number(value):
    text = repr(float(value))
    return text.removesuffix(".0")


def read_table(path):
    """The size table as the layout reads it, so a size below the kit's minimum is refused here too."""
    try:
        sizes = load_sizes(Path(path))
    except SizingError as error:
        raise SizeTableError(str(error)) from None
    table = {name: {"w": device.w, "l": device.l, "fingers": device.count}
             for name, device in (("m1", sizes.m1), ("m2", sizes.m2))}
    table["mirror"] = {"w": sizes.unit.w, "l": sizes.unit.l, "reference": sizes.reference_units,
                       "x": sizes.x_units, "out": sizes.out_units}
    for name, device, kind in (("m1", sizes.m1, "pfet_01v8_lvt"), ("m2", sizes.m2, "pfet_01v8"),
                               ("mirror", sizes.unit, "nfet_01v8")):
        if device.kind != kind:
            raise SizeTableError(f"size table {path}: [{name}] kind is {device.kind!r}, the schematic draws {kind}")
    table["cc"] = {"w": sizes.cc_w, "l": sizes.cc_l}
    table["cc_vdd"] = {"w": sizes.cc_vdd_w, "l": sizes.cc_vdd_l}
    table["rz"] = {"l": sizes.rz_l}
    return table


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, x, y, text, size=0.4):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, x, y, net, kind):
        flip = 1 if kind == "opin" else 0
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name=p_{net} lab={net}}}")

    def fet(self, x, y, model, name, w, l, drain, gate, source, body):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"L={number(l)}\nW={number(w)}\n{FET_PARAMETERS}\nmodel={model}\nspiceprefix=X\n}}")
        # Gate to the left, body to the right, drain and source up or down by type
        drain_y, source_y = (y + 30, y - 30) if model.startswith("pfet") else (y - 30, y + 30)
        self.wire(x - 20, y, x - 40, y, gate)
        self.label(x - 40, y, gate)
        self.wire(x + 20, y, x + 50, y, body)
        self.label(x + 50, y, body, flip=1)
        for pin_y, net in ((drain_y, drain), (source_y, source)):
            end_y = pin_y + (20 if pin_y > y else -20)
            self.wire(x + 20, pin_y, x + 20, end_y, net)
            self.label(x + 20, end_y, net, flip=1)


def schematic(sizes, table_name):
    sheet = Sheet()
    sheet.text(PIN_COLUMN, -1000, f"Written by xschem/make_eis_ssf.py from {table_name}; edit the size table, not this file")
    sheet.text(PIN_COLUMN, -940, "eis_ssf  super source follower, one instance per finger or mirror unit", size=0.3)

    # Pins
    for index, (net, kind) in enumerate(PINS):
        sheet.pin(PIN_COLUMN, ROW_M2 + 60 * index, net, kind)

    # M2 feedback
    m2 = sizes["m2"]
    sheet.text(-40, ROW_M2 - 130, f"M2 feedback  pfet_01v8  {m2['fingers']} x {number(m2['w'])} / {number(m2['l'])}", size=0.3)
    for finger in range(m2["fingers"]):
        sheet.fet(finger * PITCH, ROW_M2, "pfet_01v8", f"M2_{finger + 1}", m2["w"], m2["l"],
                  drain="out", gate="x", source="vdd", body="vdd")

    # M1 follower
    m1 = sizes["m1"]
    sheet.text(-40, ROW_M1 - 130, f"M1 follower  pfet_01v8_lvt  {m1['fingers']} x {number(m1['w'])} / {number(m1['l'])}", size=0.3)
    for finger in range(m1["fingers"]):
        sheet.fet(finger * PITCH, ROW_M1, "pfet_01v8_lvt", f"M1_{finger + 1}", m1["w"], m1["l"],
                  drain="x", gate="in", source="out", body="out")

    # NMOS mirror
    mirror = sizes["mirror"]
    units = ([("M5", "ibias")] * mirror["reference"] + [("M3", "x")] * mirror["x"] + [("M4", "out")] * mirror["out"])
    sheet.text(-40, ROW_MIRROR - 130,
               f"mirror  nfet_01v8  units of {number(mirror['w'])} / {number(mirror['l'])}:  "
               f"M5 diode {mirror['reference']},  M3 at x {mirror['x']},  M4 at out {mirror['out']}", size=0.3)
    seen = {}
    for column, (role, drain) in enumerate(units):
        seen[role] = seen.get(role, 0) + 1
        sheet.fet(column * PITCH, ROW_MIRROR, "nfet_01v8", f"{role}_{seen[role]}", mirror["w"], mirror["l"],
                  drain=drain, gate="ibias", source="vss", body="vss")

    # Cc and Rz, x to comp to out
    x = m2["fingers"] * PITCH + 160
    cc, rz = sizes["cc"], sizes["rz"]
    sheet.text(x - 40, ROW_M2 - 130, f"Rz  res_xhigh_po_0p35  L = {number(rz['l'])}", size=0.3)
    sheet.text(x - 40, ROW_M2 - 100, f"Cc  cap_mim_m3_1  {number(cc['w'])} x {number(cc['l'])}", size=0.3)
    sheet.lines.append(f"C {{sky130_fd_pr/res_xhigh_po_0p35.sym}} {x} {ROW_M2} 0 0 {{name=Rz\n"
                       f"L={number(rz['l'])}\nmodel=res_xhigh_po_0p35\nspiceprefix=X\nmult=1\n}}")
    sheet.wire(x, ROW_M2 - 30, x, ROW_M2 - 50, "x")
    sheet.label(x, ROW_M2 - 50, "x", flip=1)
    sheet.wire(x - 20, ROW_M2, x - 40, ROW_M2, "vss")
    sheet.label(x - 40, ROW_M2, "vss")
    sheet.wire(x, ROW_M2 + 30, x, ROW_M2 + 60, "comp")
    sheet.wire(x, ROW_M2 + 60, x, ROW_M2 + 90, "comp")
    sheet.label(x, ROW_M2 + 60, "comp")
    sheet.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {ROW_M2 + 120} 0 0 {{name=Cc\n"
                       f"model=cap_mim_m3_1\nW={number(cc['w'])}\nL={number(cc['l'])}\nMF=1\nspiceprefix=X\n}}")
    sheet.wire(x, ROW_M2 + 150, x, ROW_M2 + 170, "out")
    sheet.label(x, ROW_M2 + 170, "out", flip=1)

    # Cc_vdd, comp to vdd
    cc_vdd = sizes["cc_vdd"]
    sheet.text(x + 60, ROW_M2 - 70, f"Cc_vdd  cap_mim_m3_1  {number(cc_vdd['w'])} x {number(cc_vdd['l'])}", size=0.3)
    sheet.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x + 120} {ROW_M2 + 120} 0 0 {{name=Cc_vdd\n"
                       f"model=cap_mim_m3_1\nW={number(cc_vdd['w'])}\nL={number(cc_vdd['l'])}\nMF=1\nspiceprefix=X\n}}")
    sheet.wire(x + 120, ROW_M2 + 90, x + 120, ROW_M2 + 70, "comp")
    sheet.label(x + 120, ROW_M2 + 70, "comp", flip=1)
    sheet.wire(x + 120, ROW_M2 + 150, x + 120, ROW_M2 + 170, "vdd")
    sheet.label(x + 120, ROW_M2 + 170, "vdd", flip=1)

    header = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the eis_ssf schematic from the SSF size table.")
    parser.add_argument("table", nargs="?", default=DEFAULT_TABLE, type=Path, help="size table (default: the committed one)")
    parser.add_argument("--out", default=DEFAULT_OUT, type=Path, help="schematic to write (default: xschem/eis_ssf.sch)")
    args = parser.parse_args(argv)
    try:
        sizes = read_table(args.table)
    except SizeTableError as error:
        print(f"make_eis_ssf.py: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    try:
        table_name = args.table.resolve().relative_to(HERE.parent).as_posix()
    except ValueError:
        table_name = args.table.name
    args.out.write_text(schematic(sizes, table_name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
