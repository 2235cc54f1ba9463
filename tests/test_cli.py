import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from eisbufferlib import __main__ as cli
from eisbufferlib import cells, views
from eisbufferlib.primitives import mim_array, resistor_string
from eisbufferlib.checks import rings

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SECOND_TABLE = CASES / "ssf_sizes_m2_six_fingers.toml"
TABLE = ROOT / "eisbufferlib" / "sizing" / "ssf_sizes.toml"

sys.path.insert(0, str(ROOT / "benches" / "ssf"))
import probe  # noqa: E402


def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "eisbufferlib", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env=env)


def outputs(tmp_path):
    return ["--gds", tmp_path / "gds", "--spice", tmp_path / "spice"]


def files(tmp_path):
    """What a run wrote, the size tables of the test left out."""
    found = (path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    return sorted(name for name in found if not name.startswith("tables/"))


def error_lines(result, count=1):
    lines = result.stderr.splitlines()
    assert len(lines) == count and all(line.startswith("error: ") for line in lines), result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    return lines


def one_error_line(result):
    return error_lines(result)[0]


def main(capsys, *arguments):
    """The command line in this process, which is quicker than a new one."""
    code = cli.main(list(map(str, arguments)))
    captured = capsys.readouterr()
    return SimpleNamespace(returncode=code, stdout=captured.out, stderr=captured.err)


def table_with(tmp_path, section, key, value):
    """The committed size table with one entry changed."""
    text, count = re.subn(rf"(\[{section}\][^\[]*?^{key} = )[^\n]*", rf"\g<1>{value}", TABLE.read_text(), flags=re.M)
    assert count == 1
    path = tmp_path / "tables" / "sizes.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(text)
    return path


# Errors on one line

def test_bad_size_table_stops_only_the_cells_that_read_it(tmp_path):
    table = table_with(tmp_path, "m1", "fingers", "2.5")
    result = run(*outputs(tmp_path), "--sizes", table, "eis_nfet_min", "eis_m1_follower")
    assert result.returncode != 0
    line = one_error_line(result)
    assert "eis_m1_follower" in line and "[m1] fingers = 2.5 is not an integer" in line
    assert files(tmp_path) == ["gds/eis_nfet_min.gds", "gds/eis_nfet_min.rings.json", "spice/eis_nfet_min.spice"]


def test_size_below_the_kit_minimum_names_the_limit(tmp_path):
    table = table_with(tmp_path, "rz", "l", "0.5")
    result = run(*outputs(tmp_path), "--sizes", table, "eis_ssf_rz")
    assert result.returncode != 0
    assert "[rz] l = 0.5 um is below the minimum of 0.51 um" in one_error_line(result)
    assert files(tmp_path) == []


def test_help_and_list_run_with_a_bad_size_table(tmp_path):
    table = tmp_path / "tables" / "garbled.toml"
    table.parent.mkdir()
    table.write_text("[m1\n")
    assert run("--sizes", table, "--help").returncode == 0
    listed = run("--sizes", table, "--list")
    assert listed.returncode == 0
    assert [line.split()[0] for line in listed.stdout.splitlines()] == cells.CELLS + cells.BLOCKS


def test_design_rule_error_on_one_line(tmp_path):
    result = run("array", "dut", "--kind", "nfet_01v8", "--w", "0.4", "--l", "0.15", *outputs(tmp_path))
    assert result.returncode != 0
    assert "difftap.2" in one_error_line(result) and "0.42 um" in result.stderr
    assert files(tmp_path) == []


def test_unset_kit_root_stops_the_passives_only(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(*outputs(tmp_path), "eis_nfet_min", "eis_mim_2x2", env=env)
    assert result.returncode != 0
    assert "eis_mim_2x2" in one_error_line(result) and "PDK_ROOT is not set" in result.stderr
    assert "gds/eis_nfet_min.gds" in files(tmp_path)
    assert not any("eis_mim_2x2" in name for name in files(tmp_path))


def test_output_under_a_regular_file(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    result = run("--gds", blocker / "gds", "--spice", tmp_path / "spice", "eis_nfet_min")
    assert result.returncode != 0
    assert "cannot make the output folder" in one_error_line(result)
    assert files(tmp_path) == ["file"]


@pytest.mark.parametrize("option", ["--gds", "--spice"])
def test_empty_output_folder_is_refused(tmp_path, option):
    result = run(option, "", "eis_nfet_min")
    assert result.returncode != 0
    assert "an output folder must be named" in one_error_line(result)


def test_missing_output_folders_are_made(tmp_path):
    result = run("--gds", tmp_path / "a" / "b" / "gds", "--spice", tmp_path / "c" / "spice", "eis_pnp")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "a" / "b" / "gds" / "eis_pnp.gds").is_file()
    assert (tmp_path / "c" / "spice" / "eis_pnp.spice").is_file()


def test_garbled_number_is_refused(tmp_path):
    result = run("mim", "dut", "--w", "ten", "--l", "10", *outputs(tmp_path))
    assert result.returncode == 2
    assert "'ten' is not a number" in one_error_line(result)


def test_unknown_kit(tmp_path):
    result = run("pnp", "dut", "--kit", "nokit", *outputs(tmp_path))
    assert result.returncode != 0
    assert "nokit" in one_error_line(result)


# Cell names

ARRAY = ["--kind", "nfet_01v8", "--w", "1", "--l", "0.5"]
LONGEST = "long_name_" + "x" * (views.NAME_LIMIT - 10)
BAD_NAMES = ["has space", "", "../escape", "a/b", "1st", LONGEST + "x"]


@pytest.mark.parametrize("name", BAD_NAMES)
def test_bad_cell_name_is_refused_before_anything_is_written(tmp_path, capsys, name):
    out = tmp_path / "out"
    result = main(capsys, "array", name, *ARRAY, "--gds", out / "gds", "--spice", out / "spice")
    assert result.returncode == 2
    assert one_error_line(result) == f"error: {name!r}: a cell name is {views.NAME_RULE}"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind", ["array", "rings"])
def test_longest_name_is_drawn_and_read_back(tmp_path, capsys, kind):
    assert len(LONGEST) == views.NAME_LIMIT
    result = main(capsys, kind, LONGEST, *outputs(tmp_path), *PRIMITIVE_CASES[kind])
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{LONGEST}.gds"))
    names = [cell.name for cell in layout.each_cell()]
    assert LONGEST in names and len(names) == 2
    assert max(map(len, names)) <= 32
    assert f".subckt {LONGEST} " in (tmp_path / "spice" / f"{LONGEST}.spice").read_text()


@pytest.mark.parametrize("name", BAD_NAMES)
def test_write_refuses_a_bad_name(tmp_path, name):
    gds, spice = tmp_path / "out" / "gds", tmp_path / "out" / "spice"
    gds.mkdir(parents=True)
    spice.mkdir()
    drawn = views.PRIMITIVES["pnp"]("dut")
    drawn.name = name
    with pytest.raises(views.CellNameError):
        views.write(drawn, gds, spice)
    assert files(tmp_path) == []


def test_write_refuses_a_bad_name_inside_the_gds(tmp_path):
    drawn = views.PRIMITIVES["pnp"]("has space")
    drawn.name = "dut"
    with pytest.raises(views.CellNameError, match="'has space'"):
        views.write(drawn, tmp_path, tmp_path)
    assert files(tmp_path) == []


@pytest.mark.parametrize("build, parameters", [
    (mim_array.build, dict(w=10, l=10)),
    (resistor_string.build, dict(w=0.35, l=5)),
])
def test_passive_builders_refuse_a_bad_name(tmp_path, build, parameters):
    with pytest.raises(views.CellNameError, match="'has space'"):
        build("has space", tmp_path / "dut.gds", tmp_path / "dut.spice", tmp_path / "dut.param", **parameters)
    assert files(tmp_path) == []


def test_remove_refuses_a_name_outside_the_folder(tmp_path):
    (tmp_path / "gds").mkdir()
    above = tmp_path / "escape.gds"
    above.write_text("")
    with pytest.raises(views.CellNameError):
        views.remove("../escape", tmp_path / "gds", tmp_path / "gds")
    assert above.exists()


@pytest.mark.parametrize("arguments", [["nokit", "x1", "--w", "1"], ["mirrors", "x", "--ratios", "1,2"]])
def test_unknown_sub_command_lists_the_known_ones(tmp_path, capsys, arguments):
    result = main(capsys, *arguments, *outputs(tmp_path))
    assert result.returncode == 2
    line = one_error_line(result)
    assert line.startswith(f"error: {arguments[0]}: unknown sub-command ")
    assert all(kind in line for kind in views.PRIMITIVES)
    assert list(tmp_path.iterdir()) == []


def test_sub_command_after_an_option_is_refused(tmp_path, capsys):
    result = main(capsys, *outputs(tmp_path), "pnp", "dut")
    assert result.returncode == 2
    assert one_error_line(result) == "error: pnp: the sub-command must come first"


@pytest.mark.parametrize("names, message", [
    (["eis_nfet_mi"], "error: eis_nfet_mi: unknown cell or sub-command "),
    (["eis_nfet_min", "../escape"], "error: '../escape': unknown cell "),
])
def test_unknown_cell_writes_nothing(tmp_path, capsys, names, message):
    out = tmp_path / "out"
    result = main(capsys, "--gds", out / "gds", "--spice", out / "spice", *names)
    assert result.returncode == 2
    assert one_error_line(result).startswith(message)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind", [None, *views.PRIMITIVES])
def test_help_gives_every_default(capsys, kind):
    with pytest.raises(SystemExit) as exit:
        cli.main([kind, "--help"] if kind else ["--help"])
    assert exit.value.code == 0
    text = capsys.readouterr().out
    assert not re.search(r"\ba [aeio]", text)
    entries = re.split(r"\n  (?=-)", text.split("\noptions:\n")[1])
    options = [" ".join(entry.split()) for entry in entries if not entry.lstrip().startswith("-h")]
    assert len(options) >= 3
    for option in options:
        assert "(default: " in option or option.endswith("(required)"), option


# No partial or mixed output

def test_failure_after_the_first_cell_leaves_no_view_of_the_failed_cell(tmp_path):
    first = run(*outputs(tmp_path), "eis_nfet_min", "eis_m2_feedback", "eis_ssf")
    assert first.returncode == 0, first.stderr
    table = table_with(tmp_path, "rz", "l", "0.5")
    second = run(*outputs(tmp_path), "--sizes", table, "eis_nfet_min", "eis_m2_feedback", "eis_ssf")
    assert second.returncode != 0
    failed = error_lines(second, 2)
    assert failed[0].startswith("error: eis_m2_feedback: ") and failed[1].startswith("error: eis_ssf: ")
    built = files(tmp_path)
    assert "gds/eis_nfet_min.gds" in built
    assert not [name for name in built if "eis_ssf" in name or "eis_m2_feedback" in name]


def test_a_failed_write_leaves_no_view_new_or_old(tmp_path, monkeypatch):
    gds, spice = tmp_path / "gds", tmp_path / "spice"
    gds.mkdir()
    spice.mkdir()
    views.write(cells.views("eis_ssf_cc"), gds, spice)
    assert len(files(tmp_path)) == 4

    def broken(*arguments):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(views, "write_gds", broken)
    with pytest.raises(OSError):
        views.write(cells.views("eis_ssf_cc"), gds, spice)
    assert files(tmp_path) == []


def test_every_view_of_a_cell_names_the_same_size_table(tmp_path):
    """A make run with a second size table reaches the layout, both subcircuits, the schematic and the probe."""
    build = tmp_path / "build"
    result = subprocess.run(["make", "-C", str(ROOT), f"BUILD={build}", f"SSF_SIZES={SECOND_TABLE}",
                             f"PYTHON={sys.executable}", "all"], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # layout and subcircuit, drawn again here from the second table
    expected = cells.views("eis_ssf", SECOND_TABLE)
    scratch = tmp_path / "expected"
    scratch.mkdir()
    views.write(expected, scratch, scratch)
    assert (build / "gds" / "eis_ssf.gds").read_bytes() == (scratch / "eis_ssf.gds").read_bytes()
    assert (build / "spice" / "eis_ssf.spice").read_text() == (scratch / "eis_ssf.spice").read_text()
    default = cells.views("eis_ssf")
    assert default.spice != expected.spice

    def feedback_fingers(text):
        devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
        return sum(1 for words in devices if words[2] == "x" and {words[1], words[3]} == {"out", "vdd"})

    assert feedback_fingers((build / "spice" / "eis_ssf.spice").read_text()) == 6
    cell = (build / "spice" / "eis_m2_feedback.spice").read_text()
    assert sum(1 for line in cell.splitlines() if line.split()[2:3] == ["g"]) == 6

    # schematic and probe
    schematic = (build / "schematic" / "eis_ssf.spice").read_text()
    assert sum(1 for line in schematic.splitlines() if line.startswith("XM2_")) == 6
    assert probe.planned_width(build / "spice" / "eis_ssf.sizes.toml") == pytest.approx(18.0)
    assert (build / "spice" / "eis_ssf.sizes.toml").read_text() == SECOND_TABLE.read_text()

    # the ring check reads the plan written with the block
    assert rings.main(["--gds", str(build / "gds"), "eis_ssf"]) == 0


# Primitives at any size

PRIMITIVE_CASES = {
    "array": ["--kind", "pfet_01v8_lvt", "--w", "1", "--l", "0.5", "--units", "2", "--fingers", "2"],
    "mirror": ["--kind", "nfet_01v8", "--w", "1", "--l", "1", "--ratios", "1,3"],
    "diffpair": ["--kind", "nfet_01v8", "--w", "1", "--l", "0.5"],
    "matched-pair": ["--kind", "pfet_01v8", "--w", "1", "--l", "0.5", "--units", "1"],
    "rings": ["--width", "3", "--height", "4", "--gap", "0.5", "--device", "pfet_01v8,1,0.5,2"],
    "mim": ["--w", "5", "--l", "4", "--rows", "1", "--columns", "2"],
    "resistor": ["--w", "0.69", "--l", "2", "--segments", "2"],
    "pnp": ["--emitter", "3.4"],
}


def test_every_primitive_has_a_case():
    assert sorted(PRIMITIVE_CASES) == sorted(views.PRIMITIVES)


@pytest.mark.parametrize("kind", sorted(PRIMITIVE_CASES))
def test_primitive_from_the_command_line(tmp_path, kind, capsys):
    name = "dut_" + kind.replace("-", "_")
    assert cli.main([kind, name, *map(str, outputs(tmp_path)), *PRIMITIVE_CASES[kind]]) == 0
    assert (tmp_path / "gds" / f"{name}.gds").is_file()
    subckt = (tmp_path / "spice" / f"{name}.spice").read_text()
    assert f".subckt {name} " in subckt
    assert (tmp_path / "spice" / f"{name}.param").is_file() is (kind in ("mim", "resistor"))
    capsys.readouterr()
    assert rings.main(["--gds", str(tmp_path / "gds"), name]) == 0
    report = capsys.readouterr().out
    assert ("NONE" in report) is (kind == "mim")


def test_ring_check_refuses_a_primitive_without_its_plan(tmp_path, capsys):
    assert cli.main(["pnp", "dut", *map(str, outputs(tmp_path))]) == 0
    (tmp_path / "gds" / "dut.rings.json").unlink()
    capsys.readouterr()
    assert rings.main(["--gds", str(tmp_path / "gds"), "dut"]) == 1
    assert "no ring plan" in capsys.readouterr().out


def test_list_prints_the_shipped_cells(capsys):
    assert cli.main(["--list"]) == 0
    names = [line.split()[0] for line in capsys.readouterr().out.splitlines()]
    assert names == cells.CELLS + cells.BLOCKS
