"""Loop bench of the super source follower: a Tian probe between x and the gates of M2."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# the size table the block in build/ was drawn from, written beside its subcircuit
SIZES = ROOT / "build" / "spice" / "eis_ssf.sizes.toml"
CELL = "eis_ssf"
PROBE_NET = "loop_probe"
WIDTH_TOLERANCE = 0.01
TIMEOUT = 600


class ProbeError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with their '+' continuations joined, comments and blank lines kept."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise ProbeError(f"netlist line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def on_net(net, name):
    """True for the net itself and for the pieces that resistance extraction names NAME__n
    or, in Magic's flat netlists, NAME__ and a location (x__a_1364_2544t15)."""
    net = net.lower()
    return net == name or re.fullmatch(rf"{re.escape(name)}__\w+", net) is not None


def parameters(text, number):
    """key=value pairs of a device line, where a quoted value may hold spaces."""
    found = {}
    for token in re.findall(r"""(?:[^\s'"]+|'[^']*'|"[^"]*")+""", text):
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise ProbeError(f"netlist line {number}: cannot read parameter {token!r}")
        found[key.lower()] = value
    return found


def number_of(text, what, number):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(u|n|m|p)?", text.strip("'\"").lower())
    if not match:
        raise ProbeError(f"netlist line {number}: {what} {text!r} is not a number")
    scale = {None: 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}[match.group(2)]
    return float(match.group(1)) * scale


def device_width(params, number):
    """Drawn width of a device in um, counting its multiplier."""
    if "w" not in params:
        raise ProbeError(f"netlist line {number}: the device has no w")
    width = number_of(params["w"], "w", number)
    if width < 1e-3:
        width *= 1e6  # given in metres
    multipliers = {key: number_of(params[key], key, number) for key in ("m", "mult") if key in params}
    if len(set(multipliers.values())) > 1:
        raise ProbeError(f"netlist line {number}: m and mult differ ({multipliers})")
    return width * next(iter(multipliers.values()), 1.0)


def find_cell(lines, cell=CELL):
    start = end = None
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise ProbeError(f"the netlist has no complete .subckt {cell}")
    return start, end


def feedback_fingers(lines, start, end):
    """Indices and widths of the PMOS devices with gate on x and diffusions on out and vdd."""
    found = []
    for index in range(start + 1, end):
        number, line = lines[index]
        words = line.split(maxsplit=6)
        if not words or words[0].startswith("*") or words[0][0].lower() not in "xm":
            continue
        if len(words) < 6:
            raise ProbeError(f"netlist line {number}: a device needs four nets and a model: {line.strip()!r}")
        drain, gate, source, _body, model = words[1:6]
        if "pfet" not in model.lower():
            continue
        params = parameters(words[6] if len(words) > 6 else "", number)
        diffusions = sorted(("out" if on_net(net, "out") else "vdd" if on_net(net, "vdd") else net.lower())
                            for net in (drain, source))
        if on_net(gate, "x") and diffusions == ["out", "vdd"]:
            found.append((index, device_width(params, number)))
    return found


def planned_width(path=SIZES):
    try:
        table = tomllib.loads(Path(path).read_text())
        m2 = table["m2"]
        return float(m2["w"]) * int(m2["fingers"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ProbeError(f"cannot read M2's width from {path}: {error}") from None


def insert_probe(text, sizes=SIZES):
    """The netlist with M2's gates on PROBE_NET and x and PROBE_NET as two more ports of the cell."""
    lines = logical_lines(text)
    start, end = find_cell(lines)
    fingers = feedback_fingers(lines, start, end)
    if not fingers:
        raise ProbeError("no PMOS has its gate on x and its diffusions on out and vdd")
    total = sum(width for _, width in fingers)
    planned = planned_width(sizes)
    if abs(total / planned - 1) > WIDTH_TOLERANCE:
        raise ProbeError(f"the fingers found add up to {total:g} um, M2 in the size table is {planned:g} um")

    # With wire resistance extracted there is no node x, only its pieces, and each finger's gate
    # sits on a piece of its own. The probe's x side goes to the first finger's piece, which
    # the rest of x reaches through the extracted wires.
    out = [line for _, line in lines]
    gates = [out[index].split()[2] for index, _ in fingers]
    x_node = "x" if "x" in (gate.lower() for gate in gates) else gates[0]
    out[start] = out[start].rstrip() + f" {x_node} {PROBE_NET}"
    for index, _ in fingers:
        words = out[index].split()
        words[2] = PROBE_NET
        out[index] = " ".join(words)
    return "\n".join(out) + "\n", len(fingers), total


DECK = """* Loop gain of the super source follower, Tian probe between x and the gates of M2
.include {header}
.include loop_cells.spice
Vdd vdd 0 {{vdd}}
.include {root}/benches/ssf/reference.inc
Iref vdd ibias {{iref*ibias_scale}}
Xdut vdd 0 in out ibias x {probe} {cell}
Cload out 0 {{cload}}
Vin in 0 dc 0
Vtarget target 0 {{vdd-below_vdd}}
Vprobe {probe} x dc 0 ac 1
Iprobe 0 x dc 0 ac 0
.include {root}/benches/ssf/servo.inc
.control
if $?servo_failed
  quit
end
.endc
.include {root}/benches/ssf/tian.inc
.end
"""


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}


def run(netlist, header, folder, sizes=SIZES):
    text, count, total = insert_probe(Path(netlist).read_text(), sizes)
    folder = Path(folder)
    (folder / "loop_cells.spice").write_text(text)
    (folder / "loop.sp").write_text(DECK.format(header=header, probe=PROBE_NET, cell=CELL, root=ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise ProbeError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ProbeError(f"ngspice did not finish in {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / "loop.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    found = figures(output)
    if result.returncode != 0 or errors or not {"pm", "ugf"} <= found.keys():
        detail = errors[0].strip() if errors else "no pm and ugf printed"
        raise ProbeError(f"the loop simulation failed ({detail}), see {folder / 'loop.log'}")
    return found["pm"], found["ugf"], count, total


def main():
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"probe: {missing} is not set; signoff runs this script", file=sys.stderr)
        return 2
    try:
        margin, crossing, count, total = run(netlist, header, folder)
    except ProbeError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    print(f"pm = {margin:.6g}")
    print(f"ugf = {crossing:.6g}")
    print(f"probe_fingers = {count}")
    print(f"probe_width = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
