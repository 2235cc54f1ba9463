import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

from eisbufferlib import DesignRuleError, cells, tech
from eisbufferlib.devices import mos
from eisbufferlib.netlist import Subckt
from eisbufferlib.primitives import device_array

from conftest import labels

CASES = Path(__file__).parent / "cases"
METAL_LABELS = (tech.MET1_LABEL, tech.MET2_LABEL, tech.MET3_LABEL, tech.MET4_LABEL)
METAL_PINS = (tech.MET1_PIN, tech.MET2_PIN, tech.MET3_PIN, tech.MET4_PIN)


def test_subckt_matches_hand_written_case():
    _, _, _, text = cells.generate("eis_m2_feedback")
    assert text == (CASES / "eis_m2_feedback.spice").read_text()


@pytest.mark.parametrize("name, total_w, fingers", [("eis_m1_follower", 140, 20), ("eis_m2_feedback", 12, 4)])
def test_feedback_and_follower_sizes(name, total_w, fingers):
    plan = cells.plan(name)
    active = [gate for gate in plan.row.gates if gate is not None]
    assert len(active) == fingers
    assert len(active) * plan.row.w == pytest.approx(total_w)
    assert plan.row.gates[0] is None and plan.row.gates[-1] is None


def test_array_netlist_has_each_unit():
    plan = device_array.plan_array("dut", "nfet_01v8", 2, 1, units=4, fingers=2, dummies=1)
    text = device_array.array_subckt(plan).text()
    assert text.splitlines()[0] == ".subckt dut d1 d2 d3 d4 g1 g2 g3 g4 s vss"
    for unit in range(1, 5):
        lines = [line for line in text.splitlines() if line.startswith("XM") and line.split()[2] == f"g{unit}"]
        assert len(lines) == 2
        assert all(f"d{unit}" in line.split()[1:4] and "s" in line.split()[1:4] for line in lines)
    dummies = [line for line in text.splitlines() if line.startswith("XM") and line.split()[2] == "vss"]
    assert len(dummies) == 2
    assert all(line.split()[4] == "vss" for line in text.splitlines() if line.startswith("XM"))


def test_pfet_body_is_its_source_and_well():
    plan = device_array.plan_array("dut", "pfet_01v8_lvt", 1, 0.5, fingers=3, dummies=1)
    text = device_array.array_subckt(plan).text()
    assert text.splitlines()[0] == ".subckt dut d g s vss"
    assert all(line.split()[4] == "s" for line in text.splitlines() if line.startswith("XM"))
    assert "sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5" in text


def test_subckt_writer():
    subckt = Subckt("cell", ["a", "b"])
    subckt.device("sky130_fd_pr__nfet_01v8", "a", "b", "vss", "vss", w=0.42, l=0.15)
    subckt.instance("sub", ["a", "b"], "other")
    assert subckt.text() == (".subckt cell a b\n"
                             "XM0 a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                             "Xsub a b other\n"
                             ".ends cell\n")


def test_bare_row_subckt():
    plan = mos.plan_device("nfet_01v8", 1, 0.5, 2, dummies=1, dummy_gate="b")
    text = mos.row_subckt("row", plan).text()
    assert text.splitlines()[0] == ".subckt row s d g b"
    assert text.count("sky130_fd_pr__nfet_01v8") == 4


@pytest.mark.parametrize("name", cells.CELLS)
def test_every_port_is_labelled_on_metal(name):
    _, cell, ports, text = cells.generate(name)
    subckt_ports = text.splitlines()[0].split()[2:]
    drawn = [label for layer in METAL_LABELS for label in labels(cell, layer)]
    assert sorted(set(drawn)) == sorted(subckt_ports)
    assert any(not cell.bbox_per_layer(cell.layout().layer(*pin)).empty() for pin in METAL_PINS)


def test_same_parameters_same_bytes(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for folder in (first, second):
        folder.mkdir()
        for name in cells.CELLS:
            cells.build(name, folder / f"{name}.gds", folder / f"{name}.spice")
    for name in cells.CELLS:
        for suffix in (".gds", ".spice"):
            assert filecmp.cmp(first / (name + suffix), second / (name + suffix), shallow=False)


def test_fresh_process_gives_same_gds(tmp_path):
    cells.build("eis_m2_feedback", tmp_path / "here.gds", tmp_path / "here.spice")
    subprocess.run([sys.executable, "-m", "eisbufferlib", "--gds", str(tmp_path / "gds"),
                    "--spice", str(tmp_path / "spice"), "eis_m2_feedback"], check=True)
    assert (tmp_path / "here.gds").read_bytes() == (tmp_path / "gds" / "eis_m2_feedback.gds").read_bytes()


def test_bad_parameters_write_no_file(tmp_path, monkeypatch):
    kind, parameters = cells.FIXED["eis_nfet_min"]
    monkeypatch.setitem(cells.FIXED, "eis_nfet_min", (kind, dict(parameters, w=0.4)))
    with pytest.raises(DesignRuleError):
        cells.build("eis_nfet_min", tmp_path / "x.gds", tmp_path / "x.spice")
    assert list(tmp_path.iterdir()) == []


def test_cli_refuses_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "eisbufferlib", "--gds", str(tmp_path), "--spice",
                             str(tmp_path), "eis_nocell"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown cell" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_gds_has_no_timestamp(tmp_path):
    cells.build("eis_nfet_min", tmp_path / "a.gds", tmp_path / "a.spice")
    data = (tmp_path / "a.gds").read_bytes()
    # BGNLIB record: length 28, type 0x0102, then twelve date words, all zero
    start = data.index(b"\x00\x1c\x01\x02")
    assert data[start + 4:start + 28] == bytes(24)


def test_layout_is_on_grid():
    for name in cells.CELLS:
        layout, cell, _, _ = cells.generate(name)
        for index in layout.layer_indexes():
            iterator = cell.begin_shapes_rec(index)
            while not iterator.at_end():
                box = iterator.shape().bbox().transformed(iterator.trans())
                assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), name
                iterator.next()
