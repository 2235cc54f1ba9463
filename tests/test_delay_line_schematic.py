import os
import re
import shlex
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from tables import write_table

from eisbufferlib import tech
from eisbufferlib.blocks.delay_line import line_subckt, load_sizes, stage_subckt
from eisbufferlib.sizing.ssf import SizingError

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "xschem" / "make_eis_delay_line.py"
TABLE = ROOT / "eisbufferlib" / "sizing" / "delay_line_sizes.toml"
VIEWS = ("eis_dl_stage.sch", "eis_dl_stage.sym", "eis_delay_line.sch", "eis_delay_line.sym")
SPICE = ("eis_delay_line.spice", "eis_dl_stage.spice")
TAPS = [f"t{index}" for index in range(1, 9)]
LINE_PORTS = ["vdd", "vss", "in", "vctrl", *TAPS]
STAGE_PORTS = ["a", "y", "vctrl", "vbp", "vdd", "vss"]
PIN_DIRECTIONS = {"iopin": "inout", "ipin": "in", "opin": "out"}

# The fixed interface: drain, gate, source and body of each device
STAGE_NETS = {
    "starve_p": ("sp", "vbp", "vdd", "vdd"),
    "inverter_p": ("y", "a", "sp", "vdd"),
    "inverter_n": ("y", "a", "sn", "vss"),
    "starve_n": ("sn", "vctrl", "vss", "vss"),
}
BIAS_NETS = {
    "replica_n": ("vbp", "vctrl", "vss", "vss"),
    "diode_p": ("vbp", "vbp", "vdd", "vdd"),
}


# Netlists

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            assert lines, f"continuation with nothing before it: {line}"
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def read_subckts(text):
    """Every .subckt of a netlist as its ports and its element lines, split into words."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = shlex.split(line)
        if words[0].lower() == ".subckt":
            assert current is None, f"nested .subckt: {line}"
            current = words[1]
            assert current not in subckts, f"second .subckt {current}"
            subckts[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            assert current is not None, ".ends outside a .subckt"
            current = None
        else:
            assert current is not None, f"element outside a .subckt: {line}"
            subckts[current][1].append(words)
    assert current is None, f".subckt {current} has no .ends"
    return subckts


def device(words, nets=lambda net: net):
    """(model, drain, gate, source, body, w and l in nm) of one device line."""
    model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
    assert model == 5, f"not a four-terminal device: {' '.join(words)}"
    parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[model + 1:])}
    for multiplier in ("m", "mult", "nf"):
        assert parameters.get(multiplier, "1") == "1", f"{words[0]} has {multiplier}={parameters[multiplier]}"
    return (words[model], *(nets(net) for net in words[1:5]),
            round(float(parameters["w"]) * 1000), round(float(parameters["l"]) * 1000))


def stage_position(nets):
    """A stage's place along the line, from its input: 1 on in, k + 1 on tk (9 for the dummy)."""
    return 1 if nets["a"] == "in" else int(nets["a"].removeprefix("t")) + 1


def flatten(subckts, top):
    """The top subcircuit's ports and devices, every stage instance expanded. A stage's own
    nets are named as the flat subcircuit names them, sp and sn with the stage's position."""
    ports, elements = subckts[top]
    devices = Counter()
    for words in elements:
        if words[-1] in subckts:
            stage_ports, stage_elements = subckts[words[-1]]
            assert len(words) == len(stage_ports) + 2, f"{words[0]} does not match {words[-1]}'s pins"
            nets = dict(zip(stage_ports, words[1:-1]))
            position = stage_position(nets)
            for inner in stage_elements:
                assert inner[-1] not in subckts, "a stage holds no instance"
                devices[device(inner, lambda net: nets.get(net, f"{net}{position}"))] += 1
        else:
            devices[device(words)] += 1
    return ports, devices


def working(devices):
    """The devices that carry the line's current: a dummy finger has its drain on its source."""
    return Counter({key: count for key, count in devices.items() if key[1] != key[3]})


def dummies(devices):
    return Counter({key: count for key, count in devices.items() if key[1] == key[3]})


def expected_devices(sizes):
    """The line's devices straight from the table and the interface."""
    def key(role, nets):
        entry = sizes[role]
        return (tech.DEVICES[entry["kind"]]["model"], *nets, round(entry["w"] * 1000), round(entry["l"] * 1000))

    devices = Counter()
    for role, nets in BIAS_NETS.items():
        devices[key(role, nets)] += sizes[role]["fingers"]
    inputs, outputs = ["in", *TAPS], [*TAPS, "dummy"]
    for position, (stage_in, stage_out) in enumerate(zip(inputs, outputs), 1):
        rename = {"a": stage_in, "y": stage_out, "sp": f"sp{position}", "sn": f"sn{position}"}
        for role, nets in STAGE_NETS.items():
            devices[key(role, [rename.get(net, net) for net in nets])] += sizes[role]["fingers"]
    return devices


# Tables

def patched_table(tmp_path, change):
    sizes = tomllib.loads(TABLE.read_text())
    change(sizes)
    return write_table(tmp_path / "delay_line_sizes.toml", sizes)


def smallest(sizes):
    for role in (*STAGE_NETS, *BIAS_NETS):
        limits = tech.DEVICES[sizes[role]["kind"]]
        sizes[role].update(w=limits["min_w"], l=limits["min_l"], fingers=1)


def larger(sizes):
    """Larger devices. The replica and the diode stay the devices they stand beside in the layout."""
    sizes["inverter_p"]["fingers"] += 1
    sizes["starve_n"]["w"] = round(sizes["starve_n"]["w"] + 0.5, 3)
    sizes["starve_n"]["fingers"] += 2
    sizes["starve_p"]["l"] = round(sizes["starve_p"]["l"] + 0.25, 3)
    sizes["replica_n"] = dict(sizes["starve_n"])
    sizes["diode_p"] = dict(sizes["starve_p"])


# Tools

def generate(table, out):
    return subprocess.run([sys.executable, str(GENERATOR), str(table), "--out", str(out)],
                          capture_output=True, text=True, timeout=60)


def write_spice(table, out):
    """Build the line and its stage from a table with the cells command, both views into out."""
    return subprocess.run([sys.executable, "-m", "eisbufferlib", "--gds", str(out), "--spice", str(out),
                           "--line-sizes", str(table), "eis_delay_line", "eis_dl_stage"],
                          capture_output=True, text=True, timeout=120, cwd=ROOT)


def make(tmp_path, target, table=TABLE, env=None, *options):
    variables = {"DL_SIZES": table, "SCHEMATIC_BUILD": tmp_path / "xschem",
                 "DL_NETLIST": tmp_path / "schematic" / "eis_delay_line.spice",
                 "BUILD": tmp_path / "build", "STAMP": tmp_path / "build" / "cells.stamp",
                 "PYTHON": sys.executable}
    path = variables[target]
    command = ["make", "-C", str(ROOT), *options,
               *(f"{name}={value}" for name, value in variables.items() if name != "STAMP"), str(path)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=env), path


def built(tmp_path, target, table=TABLE):
    run, path = make(tmp_path, target, table)
    assert run.returncode == 0, run.stdout + run.stderr
    return path.read_text()


# The flat subcircuit

def test_flat_subcircuit_holds_the_table_devices():
    sizes = tomllib.loads(TABLE.read_text())
    ports, devices = flatten(read_subckts(line_subckt(load_sizes(TABLE)).text()), "eis_delay_line")
    assert ports == LINE_PORTS
    assert working(devices) == expected_devices(sizes)


def test_flat_subcircuit_has_two_dummies_in_every_row():
    """The layout draws each device of each column in its own row, with a dummy finger at each
    end on the array's rail: 4 rows in each of the 9 stage columns and 2 in the bias column."""
    _, devices = flatten(read_subckts(line_subckt(load_sizes(TABLE)).text()), "eis_delay_line")
    extra = dummies(devices)
    assert sum(extra.values()) == 2 * (4 * 9 + 2)
    for model, drain, gate, source, body, _, _ in extra:
        assert gate == body == ("vdd" if "pfet" in model else "vss")


def test_flat_subcircuit_follows_a_patched_table(tmp_path):
    table = patched_table(tmp_path, larger)
    _, devices = flatten(read_subckts(line_subckt(load_sizes(table)).text()), "eis_delay_line")
    assert working(devices) == expected_devices(tomllib.loads(table.read_text()))


def test_stage_subcircuit_holds_one_stage():
    sizes = tomllib.loads(TABLE.read_text())
    subckts = read_subckts(stage_subckt(load_sizes(TABLE)).text())
    ports, elements = subckts["eis_dl_stage"]
    assert ports == STAGE_PORTS
    expected = Counter()
    for role, nets in STAGE_NETS.items():
        entry = sizes[role]
        expected[(tech.DEVICES[entry["kind"]]["model"], *nets, round(entry["w"] * 1000),
                  round(entry["l"] * 1000))] += entry["fingers"]
    assert working(Counter(device(words) for words in elements)) == expected


def test_flat_subcircuit_has_no_multiplier():
    for line in line_subckt(load_sizes(TABLE)).lines:
        assert not re.search(r"\b(m|mult|nf)=", line, re.IGNORECASE), line


def test_cells_command_writes_the_stage(tmp_path):
    """The stage as it is laid out, with its dummies, beside the line."""
    run = write_spice(TABLE, tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "eis_dl_stage.spice").read_text().endswith(stage_subckt(load_sizes(TABLE)).text())
    assert (tmp_path / "eis_dl_stage.gds").stat().st_size > 0


def test_make_writes_the_line_and_the_stage_from_dl_sizes(tmp_path):
    table = patched_table(tmp_path, larger)
    built(tmp_path, "STAMP", table)
    sizes = load_sizes(table)
    spice = tmp_path / "build" / "spice"
    assert (spice / "eis_delay_line.spice").read_text().endswith(line_subckt(sizes).text())
    assert (spice / "eis_dl_stage.spice").read_text().endswith(stage_subckt(sizes).text())


def test_cells_command_writes_the_line_from_its_table(tmp_path):
    table = patched_table(tmp_path, larger)
    run = subprocess.run([sys.executable, "-m", "eisbufferlib", "--gds", str(tmp_path / "gds"), "--spice",
                          str(tmp_path / "spice"), "--line-sizes", str(table), "eis_delay_line"],
                         capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "spice" / "eis_delay_line.spice").read_text()
    assert text.endswith(line_subckt(load_sizes(table)).text())
    assert (tmp_path / "spice" / "eis_delay_line.sizes.toml").read_text() == table.read_text()
    assert (tmp_path / "gds" / "eis_delay_line.gds").stat().st_size > 0
    assert (tmp_path / "gds" / "eis_delay_line.rings.json").exists()


@pytest.mark.parametrize("change, message", [(lambda sizes: sizes["starve_n"].update(w=0.415), "below the minimum"),
                                             (lambda sizes: sizes.pop("diode_p"), "no [diode_p] section")])
def test_cells_command_refuses_a_bad_line_table_and_clears_old_views(tmp_path, change, message):
    outputs = ["--gds", str(tmp_path / "gds"), "--spice", str(tmp_path / "spice")]
    command = [sys.executable, "-m", "eisbufferlib", *outputs, "eis_delay_line", "--line-sizes"]
    assert subprocess.run(command + [str(TABLE)], capture_output=True, timeout=120, cwd=ROOT).returncode == 0
    run = subprocess.run(command + [str(patched_table(tmp_path, change))], capture_output=True, text=True,
                         timeout=120, cwd=ROOT)
    assert run.returncode != 0
    assert message in run.stderr
    assert not any((tmp_path / "gds").iterdir()) and not any((tmp_path / "spice").iterdir())


# Committed schematics and symbols

def test_committed_views_are_generator_output(tmp_path):
    run = generate(TABLE, tmp_path)
    assert run.returncode == 0, run.stderr
    for name in VIEWS:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


@pytest.mark.parametrize("name", ["eis_dl_stage.sch", "eis_delay_line.sch"])
def test_schematic_names_its_generator(name):
    first_text = next(line for line in (ROOT / "xschem" / name).read_text().splitlines() if line.startswith("T "))
    assert "Written by xschem/make_eis_delay_line.py" in first_text


@pytest.mark.parametrize("cell, ports", [("eis_dl_stage", STAGE_PORTS), ("eis_delay_line", LINE_PORTS)])
def test_symbol_pins_equal_schematic_pins(cell, ports):
    symbol = (ROOT / "xschem" / f"{cell}.sym").read_text()
    symbol_pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$", symbol, re.MULTILINE)
    schematic = (ROOT / "xschem" / f"{cell}.sch").read_text()
    schematic_pins = [(net, PIN_DIRECTIONS[kind]) for kind, net in
                      re.findall(r"^C \{devices/(ipin|opin|iopin)\.sym\} .*lab=(\S+)\}$", schematic, re.MULTILINE)]
    assert [name for name, _ in symbol_pins] == ports
    assert symbol_pins == schematic_pins


def test_line_schematic_places_nine_stages():
    schematic = (ROOT / "xschem" / "eis_delay_line.sch").read_text()
    assert len(re.findall(r"^C \{eis_dl_stage\.sym\} ", schematic, re.MULTILINE)) == 9


# The xschem netlist against the flat subcircuit

def test_netlist_equals_the_flat_subcircuit(tmp_path):
    subckts = read_subckts(built(tmp_path, "DL_NETLIST"))
    assert sorted(subckts) == ["eis_delay_line", "eis_dl_stage"]
    assert subckts["eis_dl_stage"][0] == STAGE_PORTS
    ports, devices = flatten(subckts, "eis_delay_line")
    assert ports == LINE_PORTS
    assert devices == working(flatten(read_subckts(line_subckt(load_sizes(TABLE)).text()), "eis_delay_line")[1])


@pytest.mark.parametrize("change", [larger, smallest,
                                    lambda sizes: sizes["inverter_p"].update(kind="pfet_01v8_lvt", l=0.35)],
                         ids=["larger", "smallest", "lvt_inverter"])
def test_netlist_follows_a_patched_table(tmp_path, change):
    table = patched_table(tmp_path, change)
    ports, devices = flatten(read_subckts(built(tmp_path, "DL_NETLIST", table)), "eis_delay_line")
    assert devices == working(flatten(read_subckts(line_subckt(load_sizes(table)).text()), "eis_delay_line")[1])
    assert devices == expected_devices(tomllib.loads(table.read_text()))


def test_flattening_tells_a_moved_device_apart():
    """A device on the wrong net, or one finger short, must show in the comparison."""
    text = line_subckt(load_sizes(TABLE)).text()
    reference = flatten(read_subckts(text), "eis_delay_line")[1]
    moved = text.replace(" sn3 vctrl vss vss ", " sn3 vbp vss vss ", 1)
    assert moved != text
    assert flatten(read_subckts(moved), "eis_delay_line")[1] != reference
    short = "\n".join(line for line in text.splitlines() if not line.startswith("XM0 "))
    assert flatten(read_subckts(short), "eis_delay_line")[1] != reference


@pytest.mark.parametrize("target", ["table", "xschem/make_eis_delay_line.py", "eisbufferlib/blocks/delay_line.py"])
def test_netlist_rebuilds_when_a_prerequisite_changes(tmp_path, target):
    built(tmp_path, "DL_NETLIST")
    run, _ = make(tmp_path, "DL_NETLIST", TABLE, None, "-q")
    assert run.returncode == 0, "netlist not up to date after a build"
    changed = str(TABLE) if target == "table" else target
    run, _ = make(tmp_path, "DL_NETLIST", TABLE, None, "-q", "-W", changed)
    assert run.returncode == 1, f"netlist not rebuilt when {target} changes"


# Failed builds

def fake_xschem(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "xschem"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


def netlist_script(*lines):
    quoted = " ".join(shlex.quote(line) for line in lines)
    return f'printf "%s\\n" {quoted} > eis_delay_line.spice\n'


LINE_HEADER = ".subckt eis_delay_line vdd vss in vctrl t1 t2 t3 t4 t5 t6 t7 t8"
STAGE_HEADER = ".subckt eis_dl_stage a y vctrl vbp vdd vss"


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", ""),
    ("exit 0\n", "xschem wrote no netlist"),
    (netlist_script(LINE_HEADER, "*  x1 -  eis_dl_stage  IS MISSING !!!!", ".ends", STAGE_HEADER, ".ends"),
     "xschem did not find these symbols"),
    (netlist_script(".subckt eis_delay_line vss vdd in vctrl t1 t2 t3 t4 t5 t6 t7 t8", ".ends", STAGE_HEADER, ".ends"),
     "netlist has no .subckt eis_delay_line vdd vss in vctrl t1 t2 t3 t4 t5 t6 t7 t8 line"),
    (netlist_script(LINE_HEADER, ".ends", ".subckt eis_dl_stage y a vctrl vbp vdd vss", ".ends"),
     "netlist has no .subckt eis_dl_stage a y vctrl vbp vdd vss line"),
    (netlist_script(LINE_HEADER, ".ends", STAGE_HEADER), "netlist does not end both subcircuits"),
])
def test_failed_xschem_run_fails_make(tmp_path, script, message):
    env = fake_xschem(tmp_path, script)
    stale = tmp_path / "schematic" / "eis_delay_line.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(f"{LINE_HEADER}\n.ends\n")
    os.utime(stale, (0, 0))
    run, target = make(tmp_path, "DL_NETLIST", TABLE, env)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not target.exists()


def test_missing_kit_fails_make(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    run, target = make(tmp_path, "DL_NETLIST", TABLE, env)
    assert run.returncode != 0
    assert "xschemrc not found" in run.stdout + run.stderr
    assert not target.exists()


@pytest.mark.parametrize("target", ["DL_NETLIST", "STAMP"])
def test_garbled_table_fails_make(tmp_path, target):
    table = tmp_path / "delay_line_sizes.toml"
    table.write_text("[stages\ncount = 8\n")
    run, path = make(tmp_path, target, table)
    assert run.returncode != 0
    assert "is not valid TOML" in run.stderr
    assert not path.exists()


# Tables that every reader refuses

BAD_TABLES = [
    # the fixed pins
    (lambda sizes: sizes["stages"].update(count=7), "[stages] count = 7 but the line has exactly 8 stages"),
    (lambda sizes: sizes["stages"].update(count=9), "[stages] count = 9 but the line has exactly 8 stages"),
    (lambda sizes: sizes["stages"].update(dummies=2), "[stages] dummies = 2 but the line has exactly 1 dummy stage"),
    (lambda sizes: sizes["stages"].update(dummies=0), "[stages] dummies = 0 must be positive"),
    (lambda sizes: sizes["stages"].pop("count"), "[stages] has no count"),
    (lambda sizes: sizes.pop("stages"), "no [stages] section"),
    # the kit's limits, just past each
    (lambda sizes: sizes["starve_n"].update(w=0.415), "[starve_n] w = 0.415 um is below the minimum of 0.42 um"),
    (lambda sizes: sizes["inverter_n"].update(l=0.145), "[inverter_n] l = 0.145 um is below the minimum of 0.15 um"),
    (lambda sizes: sizes["inverter_p"].update(w=0.415), "[inverter_p] w = 0.415 um is below the minimum of 0.42 um"),
    (lambda sizes: sizes["inverter_p"].update(kind="pfet_01v8", l=0.145),
     "[inverter_p] l = 0.145 um is below the minimum of 0.15 um"),
    (lambda sizes: sizes["inverter_p"].update(kind="pfet_01v8_lvt", l=0.345),
     "[inverter_p] l = 0.345 um is below the minimum of 0.35 um"),
    (lambda sizes: sizes["starve_p"].update(l=0.345), "[starve_p] l = 0.345 um is below the minimum of 0.35 um"),
    (lambda sizes: sizes["diode_p"].update(w=0.415), "[diode_p] w = 0.415 um is below the minimum of 0.42 um"),
    (lambda sizes: sizes["replica_n"].update(l=0.145), "[replica_n] l = 0.145 um is below the minimum of 0.15 um"),
    (lambda sizes: sizes["starve_n"].update(w=1.001), "[starve_n] w = 1.001 um is off the 0.005 um grid"),
    # kinds
    (lambda sizes: sizes["starve_p"].update(kind="pfet_01v8"), "[starve_p] kind = 'pfet_01v8' must be pfet_01v8_lvt"),
    (lambda sizes: sizes["diode_p"].update(kind="pfet_01v8"), "[diode_p] kind = 'pfet_01v8' must be pfet_01v8_lvt"),
    (lambda sizes: sizes["starve_n"].update(kind="pfet_01v8_lvt"),
     "[starve_n] kind = 'pfet_01v8_lvt' must be nfet_01v8"),
    (lambda sizes: sizes["inverter_p"].update(kind="nfet_01v8"),
     "[inverter_p] kind = 'nfet_01v8' must be pfet_01v8 or pfet_01v8_lvt"),
    (lambda sizes: sizes["replica_n"].update(kind="nokit_fet"), "[replica_n] kind = 'nokit_fet' is not one of"),
    # garbled entries
    (lambda sizes: sizes.pop("diode_p"), "no [diode_p] section"),
    (lambda sizes: sizes["inverter_n"].pop("fingers"), "[inverter_n] has no fingers"),
    (lambda sizes: sizes["starve_n"].update(fingers=0), "[starve_n] fingers = 0 must be positive"),
    (lambda sizes: sizes["starve_n"].update(fingers=1.5), "[starve_n] fingers = 1.5 is not an integer"),
    (lambda sizes: sizes["starve_n"].update(fingers=True), "[starve_n] fingers = True is not an integer"),
    (lambda sizes: sizes["starve_p"].update(w="2.0"), "[starve_p] w = '2.0' is not a number"),
]


@pytest.mark.parametrize("change, message", BAD_TABLES)
def test_load_sizes_refuses_a_bad_table(tmp_path, change, message):
    table = patched_table(tmp_path, change)
    with pytest.raises(SizingError) as error:
        load_sizes(table)
    assert message in str(error.value)


@pytest.mark.parametrize("change, message", BAD_TABLES)
def test_generator_refuses_a_bad_table(tmp_path, change, message):
    table = patched_table(tmp_path, change)
    run = generate(table, tmp_path / "views")
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "views").exists()


@pytest.mark.parametrize("change, message", BAD_TABLES[::4])
def test_command_line_refuses_a_bad_table_and_clears_old_files(tmp_path, change, message):
    assert write_spice(TABLE, tmp_path / "spice").returncode == 0
    table = patched_table(tmp_path, change)
    run = write_spice(table, tmp_path / "spice")
    assert run.returncode != 0
    assert message in run.stderr
    assert not any((tmp_path / "spice" / name).exists() for name in SPICE)


GARBLED = ["[stages]\ncount = = 8\n", "[starve_n\nw = 1.0\n", ""]


@pytest.mark.parametrize("text", GARBLED, ids=["value", "section", "empty"])
def test_every_reader_refuses_a_garbled_table(tmp_path, text):
    table = tmp_path / "delay_line_sizes.toml"
    table.write_text(text)
    with pytest.raises(SizingError):
        load_sizes(table)
    run = generate(table, tmp_path / "views")
    assert run.returncode != 0 and str(table) in run.stderr
    assert not (tmp_path / "views").exists()
    run = write_spice(table, tmp_path / "spice")
    assert run.returncode != 0 and str(table) in run.stderr
    assert not (tmp_path / "spice").exists() or not any((tmp_path / "spice").iterdir())


def test_every_reader_refuses_a_missing_table(tmp_path):
    table = tmp_path / "absent.toml"
    with pytest.raises(SizingError, match="not found"):
        load_sizes(table)
    run = generate(table, tmp_path / "views")
    assert run.returncode != 0 and f"size table {table} not found" in run.stderr
    assert not (tmp_path / "views").exists()
    run = write_spice(table, tmp_path / "spice")
    assert run.returncode != 0 and f"size table {table} not found" in run.stderr
