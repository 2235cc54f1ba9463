import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tables import write_table

ROOT = Path(__file__).parent.parent
GENERATOR = ROOT / "xschem" / "make_eis_ssf.py"
TABLE = ROOT / "eisbufferlib" / "sizing" / "ssf_sizes.toml"
PORTS = ["vdd", "vss", "in", "out", "ibias"]
PIN_DIRECTIONS = {"iopin": "inout", "ipin": "in", "opin": "out"}

MOS_NETS = {
    "M1": ["x", "in", "out", "out"],
    "M2": ["out", "x", "vdd", "vdd"],
    "M3": ["x", "ibias", "vss", "vss"],
    "M4": ["out", "ibias", "vss", "vss"],
    "M5": ["ibias", "ibias", "vss", "vss"],
}


def generate(table, out):
    return subprocess.run([sys.executable, str(GENERATOR), str(table), "--out", str(out)],
                          capture_output=True, text=True, timeout=60)


def make_netlist(tmp_path, table=TABLE, env=None, *options):
    target = tmp_path / "spice" / "eis_ssf.spice"
    variables = {"SSF_SIZES": table, "SCHEMATIC_BUILD": tmp_path / "xschem", "SSF_NETLIST": target,
                 "PYTHON": sys.executable}
    command = ["make", "-C", str(ROOT), *options, *(f"{name}={value}" for name, value in variables.items()), str(target)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=env), target


def built_netlist(tmp_path, table=TABLE):
    run, target = make_netlist(tmp_path, table)
    assert run.returncode == 0, run.stdout + run.stderr
    return target.read_text()


def parse_netlist(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            assert lines, f"continuation with nothing before it: {line}"
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    header, devices, ends = None, [], 0
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith(".subckt"):
            assert header is None, "second .subckt line"
            header = line.split()
        elif line == ".ends":
            ends += 1
        elif line.startswith("X"):
            tokens = shlex.split(line)
            model = next(index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__"))
            parameters = dict(token.split("=", 1) for token in tokens[model + 1:])
            devices.append({"name": tokens[0], "nets": tokens[1:model], "model": tokens[model],
                            "parameters": parameters})
        else:
            raise AssertionError(f"unparsed netlist line: {line}")
    assert header is not None and ends == 1, "netlist is not one .subckt ... .ends"
    return header, devices


def by_role(devices):
    roles = {}
    for device in devices:
        match = re.fullmatch(r"X(M[1-5]|Cc_vdd|Cc|Rz)(?:_\d+)?", device["name"])
        assert match, f"device {device['name']} belongs to no role"
        roles.setdefault(match.group(1), []).append(device)
    return roles


def check_netlist(text, table):
    sizes = tomllib.loads(Path(table).read_text())
    header, devices = parse_netlist(text)
    assert header == [".subckt", "eis_ssf", *PORTS]
    roles = by_role(devices)

    mirror = sizes["mirror"]
    expected = {
        "M1": (sizes["m1"]["fingers"], "pfet_01v8_lvt", sizes["m1"]),
        "M2": (sizes["m2"]["fingers"], "pfet_01v8", sizes["m2"]),
        "M3": (mirror["x"], "nfet_01v8", mirror),
        "M4": (mirror["out"], "nfet_01v8", mirror),
        "M5": (mirror["reference"], "nfet_01v8", mirror),
    }
    assert sorted(roles) == sorted([*expected, "Cc", "Cc_vdd", "Rz"])
    for role, (count, model, size) in expected.items():
        assert len(roles[role]) == count, role
        for device in roles[role]:
            assert device["model"] == f"sky130_fd_pr__{model}"
            assert device["nets"] == MOS_NETS[role], device["name"]
            assert float(device["parameters"]["W"]) == pytest.approx(size["w"]), device["name"]
            assert float(device["parameters"]["L"]) == pytest.approx(size["l"]), device["name"]
            assert (device["parameters"]["nf"], device["parameters"]["mult"], device["parameters"]["m"]) == ("1", "1", "1")

    for role, section, nets in (("Cc", "cc", ["comp", "out"]), ("Cc_vdd", "cc_vdd", ["comp", "vdd"])):
        [cc] = roles[role]
        assert cc["model"] == "sky130_fd_pr__cap_mim_m3_1"
        assert cc["nets"] == nets, role
        assert float(cc["parameters"]["W"]) == pytest.approx(sizes[section]["w"])
        assert float(cc["parameters"]["L"]) == pytest.approx(sizes[section]["l"])
        assert (cc["parameters"]["MF"], cc["parameters"]["m"]) == ("1", "1")

    [rz] = roles["Rz"]
    assert rz["model"] == "sky130_fd_pr__res_xhigh_po_0p35"
    assert sorted(rz["nets"][:2]) == ["comp", "x"] and rz["nets"][2] == "vss"
    assert float(rz["parameters"]["L"]) == pytest.approx(sizes["rz"]["l"])
    assert (rz["parameters"]["mult"], rz["parameters"]["m"]) == ("1", "1")
    return roles


def patched_table(tmp_path, change):
    sizes = tomllib.loads(TABLE.read_text())
    change(sizes)
    return write_table(tmp_path / "ssf_sizes.toml", sizes)


# Committed schematic

def test_committed_schematic_is_generator_output(tmp_path):
    run = generate(TABLE, tmp_path / "eis_ssf.sch")
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "eis_ssf.sch").read_text() == (ROOT / "xschem" / "eis_ssf.sch").read_text()


def test_schematic_names_its_generator():
    first_text = next(line for line in (ROOT / "xschem" / "eis_ssf.sch").read_text().splitlines() if line.startswith("T "))
    assert "Written by xschem/make_eis_ssf.py" in first_text


def test_symbol_pins_equal_schematic_pins():
    symbol = (ROOT / "xschem" / "eis_ssf.sym").read_text()
    symbol_pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$", symbol, re.MULTILINE)
    schematic = (ROOT / "xschem" / "eis_ssf.sch").read_text()
    schematic_pins = [(net, PIN_DIRECTIONS[kind]) for kind, net in
                      re.findall(r"^C \{devices/(ipin|opin|iopin)\.sym\} .*lab=(\S+)\}$", schematic, re.MULTILINE)]
    assert [name for name, _ in symbol_pins] == PORTS
    assert symbol_pins == schematic_pins


# Netlist from make

def test_netlist_has_the_size_table_devices(tmp_path):
    check_netlist(built_netlist(tmp_path), TABLE)


def test_netlist_follows_a_patched_table(tmp_path):
    table = patched_table(tmp_path, lambda sizes: sizes["m2"].update(w=0.75))
    roles = check_netlist(built_netlist(tmp_path, table), table)
    assert {device["parameters"]["W"] for device in roles["M2"]} == {"0.75"}


def test_netlist_takes_the_smallest_counts(tmp_path):
    table = patched_table(tmp_path, lambda sizes: (sizes["m1"].update(fingers=1), sizes["mirror"].update(reference=1)))
    roles = check_netlist(built_netlist(tmp_path, table), table)
    assert len(roles["M1"]) == 1 and len(roles["M5"]) == 1


@pytest.mark.parametrize("prerequisite", ["table", "xschem/make_eis_ssf.py", "xschem/eis_ssf.sym"])
def test_netlist_rebuilds_when_a_prerequisite_changes(tmp_path, prerequisite):
    built_netlist(tmp_path)
    run, _ = make_netlist(tmp_path, TABLE, None, "-q")
    assert run.returncode == 0, "netlist not up to date after a build"
    changed = str(TABLE) if prerequisite == "table" else prerequisite
    run, _ = make_netlist(tmp_path, TABLE, None, "-q", "-W", changed)
    assert run.returncode == 1, f"netlist not rebuilt when {prerequisite} changes"


# Failed xschem runs

def fake_xschem(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "xschem"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


def stale_netlist(target):
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(".subckt eis_ssf vdd vss in out ibias\n.ends\n")
    os.utime(target, (0, 0))


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", ""),
    ("exit 0\n", "xschem wrote no netlist"),
    ('for last; do :; done\nfolder=$(dirname "$last")\n'
     'printf "%s\\n" ".subckt eis_ssf vdd vss in out ibias" "*  Cc -  cap_mim_m3_1  IS MISSING !!!!" ".ends" > "$folder/eis_ssf.spice"\n',
     "xschem did not find these symbols"),
    ('for last; do :; done\nfolder=$(dirname "$last")\n'
     'printf "%s\\n" ".subckt eis_ssf vss vdd in out ibias" ".ends" > "$folder/eis_ssf.spice"\n',
     "netlist has no .subckt eis_ssf vdd vss in out ibias line"),
    ('for last; do :; done\nfolder=$(dirname "$last")\n'
     'printf "%s\\n" ".subckt eis_ssf vdd vss in out ibias" > "$folder/eis_ssf.spice"\n',
     "netlist has no .ends line"),
])
def test_failed_xschem_run_fails_make(tmp_path, script, message):
    env = fake_xschem(tmp_path, script)
    stale_netlist(tmp_path / "spice" / "eis_ssf.spice")
    run, target = make_netlist(tmp_path, TABLE, env)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not target.exists()


def test_missing_kit_fails_make(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    run, target = make_netlist(tmp_path, TABLE, env)
    assert run.returncode != 0
    assert "xschemrc not found" in run.stdout + run.stderr
    assert not target.exists()


def test_garbled_table_fails_make(tmp_path):
    table = tmp_path / "ssf_sizes.toml"
    table.write_text("[m1\nw = 5.0\n")
    run, target = make_netlist(tmp_path, table)
    assert run.returncode != 0
    assert "is not valid TOML" in run.stderr
    assert not target.exists()


# Generator input checks

@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("m2"), "no [m2] section"),
    (lambda sizes: sizes["m1"].update(kind="nfet_01v8"), "[m1] kind is 'nfet_01v8', the schematic draws pfet_01v8_lvt"),
    (lambda sizes: sizes["m1"].pop("w"), "[m1] has no w"),
    (lambda sizes: sizes["m1"].update(w="5.0"), "[m1] w = '5.0' is not a number"),
    (lambda sizes: sizes["m2"].update(l=0.0), "[m2] l = 0.0 must be positive"),
    (lambda sizes: sizes["m2"].update(fingers=0), "[m2] fingers = 0 must be positive"),
    (lambda sizes: sizes["m1"].update(fingers=8.0), "[m1] fingers = 8.0 is not an integer"),
    (lambda sizes: sizes["m1"].update(fingers=2.5), "[m1] fingers = 2.5 is not an integer"),
    (lambda sizes: sizes["m1"].update(fingers=True), "[m1] fingers = True is not an integer"),
    (lambda sizes: sizes["mirror"].update(reference=0), "[mirror] reference = 0 must be positive"),
    (lambda sizes: sizes["mirror"].pop("out"), "[mirror] has no out"),
    (lambda sizes: sizes["cc"].update(w=-16.0), "[cc] w = -16.0 must be positive"),
    (lambda sizes: sizes["rz"].pop("l"), "[rz] has no l"),
    # the kit's limits, as the generators hold them
    (lambda sizes: sizes["m2"].update(l=0.145), "[m2] l = 0.145 um is below the minimum of 0.15 um"),
    (lambda sizes: sizes["m1"].update(l=0.345), "[m1] l = 0.345 um is below the minimum of 0.35 um"),
    (lambda sizes: sizes["mirror"].update(w=0.415), "[mirror] w = 0.415 um is below the minimum of 0.42 um"),
    (lambda sizes: sizes["rz"].update(l=0.5), "[rz] l = 0.5 um is below the minimum of 0.51 um"),
    (lambda sizes: sizes["cc"].update(l=1.995), "[cc] l = 1.995 um is below the minimum of 2 um"),
    (lambda sizes: sizes["cc"].update(w=30.005), "[cc] w = 30.005 um is above the maximum of 30 um"),
    (lambda sizes: sizes["m2"].update(w=3.001), "[m2] w = 3.001 um is off the 0.005 um grid"),
])
def test_generator_rejects_a_bad_table(tmp_path, change, message):
    table = patched_table(tmp_path, change)
    run = generate(table, tmp_path / "eis_ssf.sch")
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "eis_ssf.sch").exists()


def test_generator_rejects_a_garbled_table(tmp_path):
    table = tmp_path / "ssf_sizes.toml"
    table.write_text("[m1]\nw = = 5\n")
    run = generate(table, tmp_path / "eis_ssf.sch")
    assert run.returncode != 0
    assert f"size table {table} is not valid TOML" in run.stderr
    assert not (tmp_path / "eis_ssf.sch").exists()


def test_generator_rejects_a_missing_table(tmp_path):
    run = generate(tmp_path / "absent.toml", tmp_path / "eis_ssf.sch")
    assert run.returncode != 0
    assert f"size table {tmp_path / 'absent.toml'} not found" in run.stderr
    assert not (tmp_path / "eis_ssf.sch").exists()
