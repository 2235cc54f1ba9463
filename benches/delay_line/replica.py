"""Saturation margin and current of the line's replica NMOS at both ends of the control window."""

import os
import re
import subprocess
import sys
from pathlib import Path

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


def statements(text):
    """The netlist's lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def replica_fingers(text):
    """Names and models of every NMOS of the line with its drain on vbp, gate on vctrl and source on vss."""
    fingers, inside, seen = [], False, False
    for line in statements(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
            seen = seen or inside
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword[0] in "xm":
            if len(words) < 6 or "=" in "".join(words[1:6]):
                raise ReplicaError(f"device line without four nets and a model: {line.strip()}")
            if words[1:4] == ["vbp", "vctrl", "vss"] and "nfet" in words[5]:
                fingers.append((keyword, words[5].lower()))
    if not seen:
        raise ReplicaError(f"no subcircuit {CELL} in the netlist")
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
