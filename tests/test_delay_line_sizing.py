import shutil

import pytest

from eisbufferlib.sizing import delay_line, gm_table, ssf
from eisbufferlib.sizing.ssf import SizingError

from benches.delay_line.study import study

SIZES_TEXT = delay_line.SIZES_PATH.read_text()


def write(tmp_path, text, name="sizes.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_committed_sizes_load():
    sizes = delay_line.load_sizes()
    assert (sizes.count, sizes.dummies) == (8, 1)
    assert sizes.starve_p.kind == sizes.diode_p.kind == "pfet_01v8_lvt"


def test_garbled_size_table_fails(tmp_path):
    with pytest.raises(SizingError, match="not valid TOML"):
        delay_line.load_sizes(write(tmp_path, SIZES_TEXT.replace("[starve_n]", "[starve_n")))


def test_missing_size_table_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        delay_line.load_sizes(tmp_path / "none.toml")


def test_missing_section_fails(tmp_path):
    with pytest.raises(SizingError, match=r"no \[diode_p\]"):
        delay_line.load_sizes(write(tmp_path, SIZES_TEXT.split("[diode_p]")[0]))


def test_starving_pmos_of_the_regular_threshold_fails(tmp_path):
    text = SIZES_TEXT.replace('[starve_p]\nkind = "pfet_01v8_lvt"', '[starve_p]\nkind = "pfet_01v8"')
    with pytest.raises(SizingError, match="must be pfet_01v8_lvt"):
        delay_line.load_sizes(write(tmp_path, text))


def test_length_just_under_the_minimum_fails(tmp_path):
    sizes = delay_line.load_sizes()
    text = SIZES_TEXT.replace(f"[inverter_n]\nkind = \"nfet_01v8\"\nw = {sizes.inverter_n.w!r}\nl = "
                              f"{sizes.inverter_n.l!r}", f"[inverter_n]\nkind = \"nfet_01v8\"\nw = "
                              f"{sizes.inverter_n.w!r}\nl = 0.145")
    assert text != SIZES_TEXT
    with pytest.raises(SizingError, match="below the minimum"):
        delay_line.load_sizes(write(tmp_path, text))


def test_tap_load_is_read_from_the_tuning_row():
    assert delay_line.load_tap_load() == pytest.approx(10e-15)


def test_configuration_without_tap_load_fails(tmp_path):
    limits = write(tmp_path, '[[spec]]\nname = "tuning"\nfigure = "delay.ratio"\nmin = 1.5\n', "limits.toml")
    config = tmp_path / "signoff" / "line.toml"
    config.parent.mkdir()
    config.write_text(f'include = "{limits.name}"\n')
    with pytest.raises(SizingError, match="no tap_load"):
        delay_line.load_tap_load(config)


@pytest.mark.parametrize("predicted, simulated, expected", [
    (1.34, 1.0, True), (1.0, 1.34, True), (1.36, 1.0, False), (1.0, 1.36, True), (0.64, 1.0, False),
    (1.0, 0.741, True), (1.0, 0.740, False), (2.0, 1.0, False), (1.0, 2.0, False),
])
def test_tolerance_just_past_each_side(predicted, simulated, expected):
    assert delay_line.agrees(predicted, simulated) is expected


@pytest.mark.parametrize("predicted, simulated", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_tolerance_refuses_a_delay_that_is_not_positive(predicted, simulated):
    with pytest.raises(SizingError):
        delay_line.agrees(predicted, simulated)


def test_missing_gm_table_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        ssf.GmTable.read(tmp_path / "gm_table.csv")


def test_garbled_gm_table_fails(tmp_path):
    path = write(tmp_path, "device,w,l,process,temp,vds,id,vgs,gm,gds,vdsat,vth\nnfet_01v8,1,2,tt,27,x,1,1,1,1,1,1\n",
                 "gm_table.csv")
    with pytest.raises(SizingError, match="not a number"):
        ssf.GmTable.read(path)


def test_table_without_the_line_devices_fails(tmp_path):
    rows = [line for line in delay_line.GM_TABLE_PATH.read_text().splitlines()
            if not line.startswith("nfet_01v8,1,2,")]
    table = ssf.GmTable(ssf.read_rows(write(tmp_path, "\n".join(rows) + "\n", "gm_table.csv"),
                                      ssf.GM_COLUMNS, "gm table"))
    with pytest.raises(SizingError, match="no rows"):
        delay_line.evaluate(table, delay_line.load_sizes(), ssf.load_corners(delay_line.SIGNOFF_PATH), 10e-15, ["tt"])


def test_gate_voltage_outside_the_table_fails():
    table = ssf.GmTable.read()
    sizes = delay_line.load_sizes()
    corner = ssf.find_corner(ssf.load_corners(delay_line.SIGNOFF_PATH), "tt")
    with pytest.raises(ssf.OutOfTable):
        delay_line.current_at(table, sizes.starve_n, corner, 0.9, 0.2)


def test_faster_control_gives_more_current_and_a_shorter_delay():
    rows = delay_line.evaluate(ssf.GmTable.read(), delay_line.load_sizes(),
                               ssf.load_corners(delay_line.SIGNOFF_PATH), delay_line.load_tap_load(), ["tt"])
    assert rows[0].fast.starving > rows[0].slow.starving
    assert rows[0].fast.delay < rows[0].slow.delay


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_stage_delay_agrees_with_a_simulated_chain_at_tt(tmp_path):
    sizes = delay_line.load_sizes()
    corners = ssf.load_corners(delay_line.SIGNOFF_PATH)
    corner = ssf.find_corner(corners, "tt")
    rows = delay_line.evaluate(ssf.GmTable.read(), sizes, corners, delay_line.load_tap_load(), ["tt"])
    for point in (rows[0].fast, rows[0].slow):
        simulated = study.simulate(tmp_path / f"tt_{point.below:g}", sizes, corner.process, corner.temp,
                                   corner.vdd, point.below)
        stage = simulated["total"] / sizes.count
        assert delay_line.agrees(point.delay, stage), (point.below, point.delay, stage)


def test_committed_gm_table_holds_every_line_device_at_the_line_corners():
    table = ssf.GmTable.read()
    sizes = delay_line.load_sizes()
    corners = ssf.load_corners(delay_line.SIGNOFF_PATH)
    for device in (sizes.starve_n, sizes.starve_p, sizes.inverter_n, sizes.inverter_p, sizes.replica_n,
                   sizes.diode_p):
        for process, temp in gm_table.process_temps(corners):
            assert (device.kind, device.w, device.l, process, temp) in table.curves, (device, process, temp)


def test_line_sweeps_without_corners_fail():
    with pytest.raises(SizingError, match="no corners"):
        gm_table.line_sweeps(delay_line.load_sizes(), {})


def test_line_device_of_a_follower_size_fails(tmp_path):
    sizes = delay_line.load_sizes()
    corners = ssf.load_corners(delay_line.SIGNOFF_PATH)
    known = {(sizes.inverter_n.kind, sizes.inverter_n.w, sizes.inverter_n.l, "tt", 27.0)}
    with pytest.raises(SizingError, match="size of the follower"):
        gm_table.line_table(tmp_path, tmp_path / "kit.lib.spice", sizes, corners, known)


# The line's rows of the gm table, pruned to what the sizing code asks

def committed_line_rows():
    """The committed table's rows of the line's device sizes, which the follower does not share."""
    sizes = delay_line.load_sizes()
    keys = {(device.kind, f"{device.w:g}", f"{device.l:g}")
            for device in (sizes.starve_n, sizes.starve_p, sizes.inverter_n, sizes.inverter_p, sizes.replica_n,
                           sizes.diode_p)}
    lines = ssf.GM_TABLE_PATH.read_text().splitlines()
    return [line for line in lines if tuple(line.split(",")[:3]) in keys]


def prune(lines):
    sizes = delay_line.load_sizes()
    return gm_table.prune_line_rows(lines, sizes, ssf.load_corners(delay_line.SIGNOFF_PATH),
                                    delay_line.load_tap_load())


def test_committed_line_rows_are_already_pruned():
    lines = committed_line_rows()
    assert lines
    assert prune(lines) == lines


def test_line_rows_short_of_a_corner_fail():
    lines = [line for line in committed_line_rows() if not line.startswith("pfet_01v8_lvt,2,0.5,sf,125,")]
    with pytest.raises(ssf.SizingError, match="no rows for pfet_01v8_lvt 2/0.5"):
        prune(lines)


@pytest.mark.parametrize("damage, message", [(lambda line: line + ",1", "fields"),
                                             (lambda line: line.replace(",", ",x", 1), "is not a number")])
def test_garbled_line_row_fails(damage, message):
    lines = committed_line_rows()
    lines[3] = damage(lines[3])
    with pytest.raises(ssf.SizingError, match=message):
        prune(lines)
