"""The current-starved delay line eis_delay_line and its stage eis_dl_stage, written from the size table."""

import argparse
import os
import sys
from pathlib import Path

from .. import tech
from ..netlist import Subckt
from ..sizing.delay_line import DUMMIES, SIZES_PATH, STAGES, load_sizes
from ..sizing.ssf import SizingError

NAME = "eis_delay_line"
STAGE = "eis_dl_stage"
TAPS = tuple(f"t{index}" for index in range(1, STAGES + 1))
PORTS = ("vdd", "vss", "in", "vctrl", *TAPS)
STAGE_PORTS = ("a", "y", "vctrl", "vbp", "vdd", "vss")

# stage inputs and outputs along the line, the dummy last
INPUTS = ("in", *TAPS)
OUTPUTS = (*TAPS, "dummy")

# drain, gate, source and body of each device
STAGE_DEVICES = (
    ("starve_p", ("sp", "vbp", "vdd", "vdd")),
    ("inverter_p", ("y", "a", "sp", "vdd")),
    ("inverter_n", ("y", "a", "sn", "vss")),
    ("starve_n", ("sn", "vctrl", "vss", "vss")),
)
BIAS_DEVICES = (
    ("replica_n", ("vbp", "vctrl", "vss", "vss")),
    ("diode_p", ("vbp", "vbp", "vdd", "vdd")),
)


def _devices(subckt, device, nets):
    """One instance per finger."""
    for _ in range(device.fingers):
        subckt.device(tech.DEVICES[device.kind]["model"], *nets, w=device.w, l=device.l)


def stage_subckt(sizes=None):
    sizes = sizes or load_sizes()
    subckt = Subckt(STAGE, STAGE_PORTS)
    for role, nets in STAGE_DEVICES:
        _devices(subckt, getattr(sizes, role), nets)
    return subckt


def stage_nets(index):
    """The line's nets of the stage at `index` (1 to 9), whose own sp and sn become sp1, sn1 and so on."""
    return {"a": INPUTS[index - 1], "y": OUTPUTS[index - 1], "sp": f"sp{index}", "sn": f"sn{index}"}


def line_subckt(sizes=None):
    """The whole line flat, bias devices first and then the stages from in to the dummy."""
    sizes = sizes or load_sizes()
    subckt = Subckt(NAME, PORTS)
    for role, nets in BIAS_DEVICES:
        _devices(subckt, getattr(sizes, role), nets)
    for index in range(1, sizes.count + sizes.dummies + 1):
        rename = stage_nets(index)
        for role, nets in STAGE_DEVICES:
            _devices(subckt, getattr(sizes, role), [rename.get(net, net) for net in nets])
    return subckt


def write_spice(folder, sizes_path=SIZES_PATH):
    """Write both subcircuits, or neither. A table that fails its checks also takes away the
    files of an earlier run, so that no stale subcircuit is left behind."""
    folder = Path(folder)
    targets = [folder / f"{name}.spice" for name in (NAME, STAGE)]
    try:
        sizes = load_sizes(sizes_path)
    except SizingError:
        for target in targets:
            target.unlink(missing_ok=True)
        raise
    source = Path(sizes_path).name
    texts = {target: f"* {subckt.name}, written by eisbufferlib from {source}\n{subckt.text()}"
             for target, subckt in zip(targets, (line_subckt(sizes), stage_subckt(sizes)))}

    folder.mkdir(parents=True, exist_ok=True)
    staged = {}
    try:
        for target, text in texts.items():
            staged[target] = target.with_name(f".{target.name}.{os.getpid()}")
            staged[target].write_text(text)
        for target, temporary in staged.items():
            os.replace(temporary, target)
    except BaseException:
        for temporary in staged.values():
            temporary.unlink(missing_ok=True)
        for target in targets:
            target.unlink(missing_ok=True)
        raise
    return targets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eisbufferlib.blocks.delay_line",
                                     description="Write the delay line's flat subcircuit and its stage.")
    parser.add_argument("--spice", type=Path, required=True, help="folder for the subcircuits")
    parser.add_argument("--sizes", type=Path, default=SIZES_PATH, help="size table to read")
    args = parser.parse_args(argv)
    try:
        targets = write_spice(args.spice, args.sizes)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error.filename or ''}: {error.strerror or error}", file=sys.stderr)
        return 1
    for target in targets:
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
