import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("paths", ROOT / "benches" / "ssf" / "study" / "psrr" / "paths.py")
paths = importlib.util.module_from_spec(spec)
spec.loader.exec_module(paths)

BLOCK = (CASES / "psrr_paths_block.spice").read_text()


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def with_line(extra):
    return BLOCK.replace(".ends", extra + "\n.ends")


# Splitting the supply

def test_m2_diffusions_and_well_move_in_both_orders():
    text, counts = paths.split(BLOCK)
    assert device(text, "XM2_1")[1:5] == ["out", "x", "m2_source", "m2_well"]
    assert device(text, "X1")[1:5] == ["m2_source", "x__a_1364_2544t17", "out__label1xt2", "m2_well"]
    assert counts == {"m2_fingers": 2, "m1_fingers": 1, "wire_capacitors": 1}
    assert ".subckt eis_ssf vdd vss in out ibias m2_source m2_well vdd_wires" in text


def test_the_rest_of_the_supply_stays():
    text, _ = paths.split(BLOCK)
    assert device(text, "X4")[1:5] == ["vdd__label3xt11", "vdd__label3xt8", "vdd__label3xt10", "vdd__label3xt9"]
    assert device(text, "Rw9")[1:3] == ["vdd", "vdd__label3xt4"]
    assert device(text, "Cw47")[1:3] == ["vdd__label3xn2", "vdd"]
    assert device(text, "XCc")[1:3] == ["comp", "out"]
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in text


def test_a_capacitor_from_vdd_to_another_net_moves_to_the_wires():
    text, _ = paths.split(BLOCK)
    assert device(text, "Cw46")[1:3] == ["out__label1xn332", "vdd_wires"]


def test_the_operating_point_adds_up_every_finger():
    text, _ = paths.split(BLOCK)
    lines = paths.operating_lines(text)
    assert "let gm1 = @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[gm]" in lines
    assert ("let gm2 = @m.xdut.xm2_1.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.x1.msky130_fd_pr__pfet_01v8[gm]"
            in lines)


# What the split refuses

@pytest.mark.parametrize("line, message", [
    ("Xnmos out x vdd vss sky130_fd_pr__nfet_01v8 l=0.5 w=3", "Xnmos .* is not a finger of M2"),
    ("Xstray out x ibias vdd sky130_fd_pr__pfet_01v8 l=0.5 w=3", "Xstray .* is not a finger of M2"),
    ("Xgate out vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=3", "Xgate .* is not a finger of M2"),
    ("Xwell vdd x out out sky130_fd_pr__pfet_01v8 l=0.5 w=3", "Xwell has its well on out"),
    ("XM1_2 x in out vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=5", "XM1_2 has its well on vdd, not out"),
    ("Rleak vdd out 1e6", "no supply path is known for Rleak"),
    ("D1 vss vdd ndiode", "no rule for device D1"),
    ("Xshort vdd out", "cannot find the model of Xshort"),
])
def test_an_unknown_tie_to_the_supply_fails(line, message):
    with pytest.raises(paths.PathsError, match=message):
        paths.split(with_line(line))


def test_a_block_without_m2_fails():
    text = "\n".join(line for line in BLOCK.splitlines()
                     if not line.startswith(("XM2_1", "X1 ", "+ w=3")))
    with pytest.raises(paths.PathsError, match="no finger of M2"):
        paths.split(text)


def test_a_block_without_m1_fails():
    text = "\n".join(line for line in BLOCK.splitlines() if not line.startswith("XM1_1"))
    with pytest.raises(paths.PathsError, match="no finger of M1"):
        paths.split(text)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(Exception, match="no complete .subckt eis_ssf"):
        paths.split(BLOCK.replace(".ends", ""))


def test_a_garbled_continuation_fails():
    with pytest.raises(Exception, match="continuation with nothing to continue"):
        paths.split("+ w=3\n" + BLOCK)


# The run

def test_a_run_that_prints_no_figures_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(BLOCK)
    with pytest.raises(paths.PathsError, match="the paths simulation failed"):
        paths.run(netlist, tmp_path / "no_header.spice", tmp_path)


def test_figures_are_read_by_name():
    found = paths.figures("psrr = 24.889\nnoise\nrest_gain = 0\ngm1 = 8.2359e-05\n")
    assert found == {"psrr": 24.889, "rest_gain": 0.0, "gm1": 8.2359e-05}
