import re
import shlex
import tomllib
from collections import Counter
from pathlib import Path

import pytest

import decks
from eisbufferlib import views
from eisbufferlib.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
CONFIG = ROOT / "signoff" / "sizes.toml"
TARGET = "$(BUILD)/sizes.stamp"


class ReadError(Exception):
    pass


def sizes_rule(text):
    """The sizes rule's commands, as (primitive, cell, options), in recipe order."""
    lines = text.replace("\\\n", " ").splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(TARGET + ":")]
    if len(starts) != 1:
        raise ReadError(f"the Makefile has {len(starts)} rules for {TARGET}")
    commands = []
    for line in lines[starts[0] + 1:]:
        if not line.startswith("\t"):
            break
        words = shlex.split(line.strip())
        if words in (["rm", "-f", "$@"], ["touch", "$@"]):
            continue
        if len(words) < 5 or words[:3] != ["$(PYTHON)", "-m", "eisbufferlib"] or words[5:6] != ["$(SIZE_OUTPUTS)"]:
            raise ReadError(f"not a primitive command: {line.strip()}")
        primitive, cell = words[3], words[4]
        if primitive not in views.PRIMITIVES:
            raise ReadError(f"{cell}: no primitive {primitive!r}")
        commands.append((primitive, cell, words[6:]))
    if not commands:
        raise ReadError(f"the rule for {TARGET} builds no cell")
    return commands


def make_variable(text, name):
    found = re.findall(rf"(?m)^{name} :?= (.*)$", text.replace("\\\n", " "))
    if len(found) != 1:
        raise ReadError(f"the Makefile sets {name} {len(found)} times")
    return found[0].split()


def config_cells(text):
    try:
        cells = tomllib.loads(text)["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReadError(f"no [library] cells: {error}") from None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ReadError(f"[library] cells is {cells!r}")
    return cells


def differences(built, listed):
    """Cells built and not listed, and listed and not built, or repeated in either."""
    found = [f"built, not listed: {cell}" for cell in built if cell not in listed]
    found += [f"listed, not built: {cell}" for cell in listed if cell not in built]
    for cells in (built, listed):
        found += [f"twice: {cell}" for cell, count in Counter(cells).items() if count > 1]
    return found


def size_counts(commands):
    return Counter(primitive for primitive, _, _ in commands)


EXPECTED_COUNTS = {primitive: 1 if primitive == "pnp" else 2 for primitive in views.PRIMITIVES}


def commands():
    return sizes_rule(MAKEFILE.read_text())


def command(cell):
    return next(found for found in commands() if found[1] == cell)


# The two files agree

def test_config_lists_exactly_the_built_cells():
    built = [cell for _, cell, _ in commands()]
    assert differences(built, config_cells(CONFIG.read_text())) == []


def test_ring_check_names_exactly_the_built_cells():
    built = [cell for _, cell, _ in commands()]
    assert differences(built, make_variable(MAKEFILE.read_text(), "SIZE_CELLS")) == []


def test_every_primitive_at_two_sizes_and_the_pnp_at_one():
    assert size_counts(commands()) == EXPECTED_COUNTS


def test_every_command_builds(tmp_path):
    for primitive, cell, options in commands():
        assert main([primitive, cell, "--gds", str(tmp_path), "--spice", str(tmp_path)] + options) == 0, cell
        assert (tmp_path / f"{cell}.gds").is_file()


# A cell in one file only

@pytest.mark.parametrize("built, listed, says", [
    (["a", "b", "c"], ["a", "b"], ["built, not listed: c"]),
    (["a", "b"], ["a", "b", "c"], ["listed, not built: c"]),
    (["a", "b", "b"], ["a", "b"], ["twice: b"]),
    (["a", "b"], ["a", "b", "a"], ["twice: a"]),
])
def test_differences_are_found(built, listed, says):
    assert differences(built, listed) == says


def test_a_primitive_at_one_size_too_few_or_many_is_found():
    fewer = [found for found in commands() if found[1] != "eis_mirror_large"]
    assert size_counts(fewer) != EXPECTED_COUNTS
    more = commands() + [("pnp", "eis_pnp_small", ["--emitter", "0.68"])]
    assert size_counts(more) != EXPECTED_COUNTS


# Missing and garbled files

RULE = (f"{TARGET}: $(SOURCES)\n\trm -f $@\n"
        "\t$(PYTHON) -m eisbufferlib pnp eis_pnp_large $(SIZE_OUTPUTS) --emitter 3.4\n\ttouch $@\n")


def test_a_rule_of_one_cell_reads():
    assert sizes_rule(RULE) == [("pnp", "eis_pnp_large", ["--emitter", "3.4"])]


@pytest.mark.parametrize("text, says", [
    ("all: x\n", "0 rules"),
    (RULE + RULE, "2 rules"),
    (f"{TARGET}: $(SOURCES)\n\trm -f $@\n\ttouch $@\n", "builds no cell"),
    (RULE.replace("eisbufferlib pnp", "eisbufferlib transistor"), "no primitive 'transistor'"),
    (RULE.replace(" $(SIZE_OUTPUTS)", ""), "not a primitive command"),
    (RULE.replace("$(PYTHON) -m ", "python3 "), "not a primitive command"),
])
def test_garbled_makefile_fails(text, says):
    with pytest.raises(ReadError, match=re.escape(says)):
        sizes_rule(text)


def test_missing_variable_fails():
    with pytest.raises(ReadError, match="sets SIZE_CELLS 0 times"):
        make_variable(RULE, "SIZE_CELLS")


@pytest.mark.parametrize("text", ["", "[library]\nlayout = 'x'\n", "[library]\ncells = 'a'\n",
                                  "[library]\ncells = [1]\n", "[library\ncells = ['a']\n"])
def test_garbled_config_fails(text):
    with pytest.raises(ReadError):
        config_cells(text)


# Benches of the sizes run, on cells of known ratio, offset, voltage or value

def fingers(prefix, drain, gate, source, body, model, w, l, count):
    return [f"X{prefix}{index} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={w} l={l}"
            for index in range(1, count + 1)]


def cell_file(tmp_path, name, ports, lines):
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([f".subckt {name} {ports}"] + lines + [".ends"]) + "\n")
    return path


def measure(tmp_path, bench, cells, param_folder=None):
    text = decks.deck(f"sizes/{bench}.sp", cells, "tt", 27, dict(vdd=1.8))
    if param_folder is not None:
        place = f"{decks.ROOT}/build/spice/"
        assert place in text
        text = text.replace(place, f"{param_folder}/")
    return decks.run(tmp_path / "run", text)


def test_mirror_bench_reads_one_finger_too_many(tmp_path):
    lines = (fingers("R", "ref", "ref", "s", "vss", "nfet_01v8", 5, 4, 2)
             + fingers("A", "out1", "ref", "s", "vss", "nfet_01v8", 5, 4, 8)
             + fingers("B", "out2", "ref", "s", "vss", "nfet_01v8", 5, 4, 17))
    found = measure(tmp_path, "mirror", cell_file(tmp_path, "eis_mirror_large", "ref out1 out2 s vss", lines))
    assert found["ratio"] == [pytest.approx(8.5, rel=1e-4)]
    assert found["ratio_out1"] == [pytest.approx(4, rel=1e-4)]
    assert found["ratio_error"][0] == pytest.approx(0, abs=1e-6)
    assert found["ratio_error"][1] == pytest.approx(0.0625, rel=1e-3)


@pytest.mark.parametrize("shift, offset", [("2m", -2e-3), ("-2m", 2e-3)])
def test_pair_bench_reads_a_known_gate_shift(tmp_path, shift, offset):
    lines = ([f"Vshift inner ga dc {shift}"]
             + fingers("A", "da", "inner", "s", "vss", "nfet_01v8", 5, 2, 8)
             + fingers("B", "db", "gb", "s", "vss", "nfet_01v8", 5, 2, 8))
    found = measure(tmp_path, "pair", cell_file(tmp_path, "eis_matched_pair_large", "ga gb da db s vss", lines))
    assert found["offset"] == [pytest.approx(offset, rel=0.02)]


def test_pnp_bench_reads_the_emitter_to_base_voltage(tmp_path):
    found = measure(tmp_path, "pnp", cell_file(tmp_path, "eis_pnp_large", "c b e", ["R1 e b 700k"]))
    assert found["vbe"] == [pytest.approx(0.7, rel=1e-6)]


def design_value(tmp_path, cell, name):
    primitive, _, options = command(cell)
    assert main([primitive, cell, "--gds", str(tmp_path), "--spice", str(tmp_path)] + options) == 0
    return float(re.search(rf"(?m)^\.param {name} = (\S+)$", (tmp_path / f"{cell}.param").read_text())[1])


@pytest.mark.parametrize("factor", [1.049, 1.051, 0.951, 0.949])
def test_mim_bench_reads_a_known_error(tmp_path, factor):
    design = design_value(tmp_path, "eis_mim_large", "c_design_eis_mim_large")
    cells = cell_file(tmp_path, "cells", "top bottom", [])
    cells.write_text(f".subckt eis_mim_large top bottom\nC1 top bottom {factor * design:.12g}\n.ends\n")
    found = measure(tmp_path, "mim", cells, tmp_path)
    assert found["cap_error"] == [pytest.approx(factor - 1, abs=1e-6)]


@pytest.mark.parametrize("error", [0.0499, 0.0501, -0.0499, -0.0501])
def test_res_bench_reads_a_known_error(tmp_path, error):
    design = design_value(tmp_path, "eis_resistor_large", "r_design_eis_resistor_large")
    nets = ["a", "t1", "t2", "t3", "t4", "t5", "b"]
    lines = [f"R{index} {nets[index]} {nets[index + 1]} {design * (1 + error) / 6:.12g}" for index in range(6)]
    found = measure(tmp_path, "res", cell_file(tmp_path, "eis_resistor_large", "a b t1 t2 t3 t4 t5 vss", lines),
                    tmp_path)
    assert found["r_error"] == [pytest.approx(error, abs=1e-7)]


@pytest.mark.parametrize("bench, cell, ports, line", [
    ("mim", "eis_mim_large", "top bottom", "C1 top bottom 29p"),
    ("res", "eis_resistor_large", "a b t1 t2 t3 t4 t5 vss", "R1 a b 21k"),
])
def test_passive_bench_without_its_design_value_fails(tmp_path, bench, cell, ports, line):
    with pytest.raises(AssertionError):
        measure(tmp_path, bench, cell_file(tmp_path, cell, ports, [line]), tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="is not there"):
        measure(tmp_path, "pnp", tmp_path / "nothing.spice")
