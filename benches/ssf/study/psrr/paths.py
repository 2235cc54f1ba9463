"""Supply rejection of the super source follower at 1 MHz, one supply path at a time."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[4]
_spec = importlib.util.spec_from_file_location("probe", ROOT / "benches" / "ssf" / "probe.py")
probe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(probe)

CELL = "eis_ssf"
PORTS = ("m2_source", "m2_well", "vdd_wires")
FIGURES = ("psrr", "psrr_m2_source", "psrr_m2_well", "rest_gain", "ref_transresistance", "paths_sum_error",
           "gm1", "gm2", "gds2", "gmbs2")
TIMEOUT = 600


class PathsError(Exception):
    pass


def nets_and_model(words, number):
    """Terminals and model of a device line, by its element letter."""
    letter = words[0][0].lower()
    if letter in "cr":
        if len(words) < 4:
            raise PathsError(f"netlist line {number}: a two-terminal device needs two nets and a value")
        return words[1:3], None
    if letter in "xm":
        model_index = next((index for index, word in enumerate(words[1:], 1) if "=" in word), len(words)) - 1
        if model_index < 3:
            raise PathsError(f"netlist line {number}: cannot find the model of {words[0]}")
        return words[1:model_index], words[model_index].lower()
    raise PathsError(f"netlist line {number}: no rule for device {words[0]}")


def split(text):
    """The cell with M2's diffusions on m2_source, M2's well on m2_well and the capacitors from vdd
    to any other net on vdd_wires, as three more ports. Counts of what was moved come with it."""
    lines = probe.logical_lines(text)
    start, end = probe.find_cell(lines)
    out = [line for _, line in lines]
    counts = {"m2_fingers": 0, "m1_fingers": 0, "wire_capacitors": 0}
    on_vdd = lambda net: probe.on_net(net, "vdd")

    for index in range(start + 1, end):
        number, line = lines[index]
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        nets, model = nets_and_model(words, number)
        touched = [net for net in nets if on_vdd(net)]

        # MOS devices
        if model and "fet" in model:
            if len(nets) != 4:
                raise PathsError(f"netlist line {number}: {words[0]} has {len(nets)} nets, not four")
            drain, gate, source, body = nets
            if model.endswith("pfet_01v8_lvt"):
                if not probe.on_net(body, "out"):
                    raise PathsError(f"netlist line {number}: M1 device {words[0]} has its well on {body}, not out")
                if probe.on_net(gate, "in"):
                    counts["m1_fingers"] += 1
            if not touched or len(touched) == 4:
                continue
            finger = (model.endswith("pfet_01v8") and probe.on_net(gate, "x")
                      and (on_vdd(drain) or on_vdd(source)) and not (on_vdd(drain) and on_vdd(source)))
            if not finger:
                raise PathsError(f"netlist line {number}: {words[0]} ({model}) touches vdd and is not a finger of M2")
            if not on_vdd(body):
                raise PathsError(f"netlist line {number}: M2 finger {words[0]} has its well on {body}, not vdd")
            words[1] = "m2_source" if on_vdd(drain) else drain
            words[3] = "m2_source" if on_vdd(source) else source
            words[4] = "m2_well"
            counts["m2_fingers"] += 1

        # capacitors and resistors
        elif touched:
            capacitor = words[0][0].lower() == "c" or (model is not None and "cap" in model)
            resistor = words[0][0].lower() == "r" or (model is not None and "res" in model)
            if capacitor and len(nets) == 2 and len(touched) == 1:
                words[1 + [on_vdd(net) for net in nets].index(True)] = "vdd_wires"
                counts["wire_capacitors"] += 1
            elif not (resistor and all(on_vdd(net) for net in nets[:2])) and not (capacitor and len(touched) == 2):
                raise PathsError(f"netlist line {number}: no supply path is known for {words[0]} on vdd")
        else:
            continue
        out[index] = " ".join(words)

    if counts["m2_fingers"] == 0:
        raise PathsError("no finger of M2 (pfet_01v8, gate on x, a diffusion on vdd) was found")
    if counts["m1_fingers"] == 0:
        raise PathsError("no finger of M1 (pfet_01v8_lvt, gate on in) was found")
    out[start] = out[start].rstrip() + " " + " ".join(PORTS)
    return "\n".join(out) + "\n", counts


def operating_lines(text):
    """Deck lines that add up gm1, gm2, gds2 and gmbs2 over the fingers of the split cell."""
    sums = {"gm1": [], "gm2": [], "gds2": [], "gmbs2": []}
    lines = probe.logical_lines(text)
    start, end = probe.find_cell(lines)
    for index in range(start + 1, end):
        words = lines[index][1].split()
        if not words or words[0][0].lower() not in "xm" or len(words) < 6 or "fet" not in words[5].lower():
            continue
        model = words[5].lower().split("__")[-1]
        name = words[0].lower()
        device = f"@m.xdut.{name}.msky130_fd_pr__{model}" if name[0] == "x" else f"@{name}"
        if model == "pfet_01v8_lvt" and probe.on_net(words[2], "in"):
            sums["gm1"].append(f"{device}[gm]")
        elif model == "pfet_01v8" and "m2_source" in (words[1], words[3]):
            sums["gm2"].append(f"{device}[gm]")
            sums["gds2"].append(f"{device}[gds]")
            sums["gmbs2"].append(f"{device}[gmbs]")
    return [f"let {name} = {' + '.join(terms)}" for name, terms in sums.items() if terms]


DECK = """* Super source follower, supply rejection at 1 MHz through each supply path
.include {header}
.include paths_cells.spice
Vdd vdd 0 dc {{vdd}} ac 0
Vm2_source m2_source 0 dc {{vdd}} ac 0
Vm2_well m2_well 0 dc {{vdd}} ac 0
Vvdd_wires vdd_wires 0 dc {{vdd}} ac 0
.include {root}/benches/ssf/reference.inc
Iref vdd ibias dc {{iref*ibias_scale}} ac 0
Xdut vdd 0 in out ibias m2_source m2_well vdd_wires {cell}
Cload out 0 {{cload}}
Vin in 0 dc 0
Vtarget target 0 {{vdd-below_vdd}}
.include {root}/benches/ssf/servo.inc
.control
if $?servo_failed
  quit
end
{operating}
echo "gm1 = $&gm1"
echo "gm2 = $&gm2"
echo "gds2 = $&gds2"
echo "gmbs2 = $&gmbs2"

* every supply terminal together, as the psrr bench
alter Vdd acmag = 1
alter Vm2_source acmag = 1
alter Vm2_well acmag = 1
alter Vvdd_wires acmag = 1
ac lin 1 1meg 1meg
let all_re = real(v(out))
let all_im = imag(v(out))
set all_re = "$&all_re"
set all_im = "$&all_im"
let rejection = -20 * log10(vm(out))
echo "psrr = $&rejection"

* one path at a time
alter Vdd acmag = 0
alter Vm2_well acmag = 0
alter Vvdd_wires acmag = 0
ac lin 1 1meg 1meg
let source_re = real(v(out))
let source_im = imag(v(out))
set source_re = "$&source_re"
set source_im = "$&source_im"
let rejection = -20 * log10(vm(out))
echo "psrr_m2_source = $&rejection"

alter Vm2_source acmag = 0
alter Vm2_well acmag = 1
ac lin 1 1meg 1meg
let well_re = real(v(out))
let well_im = imag(v(out))
set well_re = "$&well_re"
set well_im = "$&well_im"
let rejection = -20 * log10(vm(out))
echo "psrr_m2_well = $&rejection"

alter Vm2_well acmag = 0
alter Vdd acmag = 1
alter Vvdd_wires acmag = 1
ac lin 1 1meg 1meg
let rest_re = real(v(out))
let rest_im = imag(v(out))
let rest_gain = vm(out)
echo "rest_gain = $&rest_gain"

* the parts must add up to the whole
let sum_re = $source_re + $well_re + rest_re
let sum_im = $source_im + $well_im + rest_im
let sum_error = sqrt((sum_re - $all_re)^2 + (sum_im - $all_im)^2) / sqrt($all_re^2 + $all_im^2)
echo "paths_sum_error = $&sum_error"

* the reference current itself
alter Vdd acmag = 0
alter Vvdd_wires acmag = 0
alter Iref acmag = 1
ac lin 1 1meg 1meg
let transresistance = vm(out)
echo "ref_transresistance = $&transresistance"
.endc
.end
"""


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)}


def run(netlist, header, folder):
    text, counts = split(Path(netlist).read_text())
    folder = Path(folder)
    (folder / "paths_cells.spice").write_text(text)
    deck = DECK.format(header=header, cell=CELL, root=ROOT, operating="\n".join(operating_lines(text)))
    (folder / "paths.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "paths.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise PathsError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathsError(f"ngspice did not finish in {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / "paths.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    found = figures(output)
    missing = [name for name in FIGURES if name not in found]
    if result.returncode != 0 or errors or missing:
        detail = errors[0].strip() if errors else f"{', '.join(missing)} not printed" if missing else "ngspice failed"
        raise PathsError(f"the paths simulation failed ({detail}), see {folder / 'paths.log'}")
    return {**{name: found[name] for name in FIGURES}, **counts}


def main():
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"paths: {missing} is not set; signoff runs this script", file=sys.stderr)
        return 2
    try:
        found = run(netlist, header, folder)
    except PathsError as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
