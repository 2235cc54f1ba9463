"""Saturation margin and current of the line's replica NMOS at both ends of the control window."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

# The follower's probe reads a netlist as this script needs: continuations, the cell and the
# pieces that resistance extraction makes of a net (vbp__0).
ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("probe", ROOT / "benches" / "ssf" / "probe.py")
probe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(probe)

CELL = "eis_delay_line"
TIMEOUT = 300
WINDOW = (("fast", 0.4), ("slow", 0.7))

DECK = """* Delay line replica, saturation margin at {below} V below VDD
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {{vdd-{below}}}
Xdut vdd 0 0 vctrl t1 t2 t3 t4 t5 t6 t7 t8 {cell}
.control
set num_threads=1
op
{lets}
.endc
.end
"""


class ReplicaError(Exception):
    pass


def replica_fingers(text):
    """Names and models of every NMOS of the line with its drain on vbp, gate on vctrl and source on vss."""
    try:
        lines = probe.logical_lines(text)
        start, end = probe.find_cell(lines, CELL)
    except probe.ProbeError as error:
        raise ReplicaError(f"no subcircuit {CELL} in the netlist ({error})") from None
    fingers = []
    for _, line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].lower() not in "xm":
            continue
        if len(words) < 6 or "=" in "".join(words[1:6]):
            raise ReplicaError(f"device line without four nets and a model: {line.strip()}")
        drain, gate, source = words[1:4]
        if (probe.on_net(drain, "vbp") and probe.on_net(gate, "vctrl") and probe.on_net(source, "vss")
                and "nfet" in words[5].lower()):
            fingers.append((words[0].lower(), words[5].lower()))
    if not fingers:
        raise ReplicaError("no NMOS of the line has its drain on vbp, gate on vctrl and source on vss")
    return fingers


def margin_lines(fingers):
    lines = []
    for index, (name, model) in enumerate(fingers):
        device = f"@m.xdut.{name}.m{model}" if name.startswith("x") else f"@m.xdut.{name}"
        lines.append(f"let margin{index} = {device}[vds] - {device}[vdsat]")
        lines.append(f'echo "margin = $&margin{index}"')
        lines.append(f"let current{index} = {device}[id]")
        lines.append(f'echo "current = $&current{index}"')
    return "\n".join(lines)


def operating_point(netlist, header, folder, below):
    """Margin of every replica finger and their total current."""
    folder = Path(folder)
    fingers = replica_fingers(Path(netlist).read_text())
    name = f"replica_{str(below).replace('.', 'v')}"
    (folder / f"{name}.sp").write_text(DECK.format(header=header, netlist=netlist, below=below, cell=CELL,
                                                   lets=margin_lines(fingers)))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise ReplicaError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReplicaError(f"ngspice did not finish in {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    found = {key: [float(value) for value in re.findall(rf"^{key} = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)]
             for key in ("margin", "current")}
    if result.returncode != 0 or errors or any(len(values) != len(fingers) for values in found.values()):
        detail = errors[0].strip() if errors else f"{len(found['margin'])} margins for {len(fingers)} fingers"
        raise ReplicaError(f"the operating point failed ({detail}), see {folder / name}.log")
    return found["margin"], sum(found["current"])


def main():
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"replica: {missing} is not set; signoff runs this script", file=sys.stderr)
        return 2
    try:
        found = {window: operating_point(netlist, header, folder, below) for window, below in WINDOW}
    except (ReplicaError, OSError) as error:
        print(f"replica: {error}", file=sys.stderr)
        return 1

    # every finger's margin is printed, and signoff reports the least
    for window, (values, current) in found.items():
        for value in values:
            print(f"{window}_margin = {value:.6g}")
        print(f"{window}_current = {current:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
