import math
import tomllib

import pytest

from dataclasses import replace

from eisbufferlib.sizing import gm_table, ssf
from eisbufferlib.sizing.ssf import SizingError

HEADER = ",".join(ssf.GM_COLUMNS)

# gm1, gds1, gm2, gds2 of a few bias points, from weak feedback to strong
SMALL_SIGNAL = [
    (2.5e-4, 1.2e-6, 5.0e-4, 2.0e-5),
    (1.0e-4, 5.0e-6, 1.0e-3, 1.0e-4),
    (3.0e-5, 3.0e-7, 2.0e-5, 4.0e-6),
]


# Small-signal relations

@pytest.mark.parametrize("gm1, gds1, gm2, gds2", SMALL_SIGNAL)
def test_gain_without_sink_conductance_is_equation_5(gm1, gds1, gm2, gds2):
    expected = ssf.gain_eq5(gm1, 1 / gds1, gm2, 1 / gds2)
    assert ssf.gain_nodal(gm1, gds1, gm2, gds2, 0.0, 0.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("gm1, gds1, gm2, gds2", SMALL_SIGNAL)
def test_rout_without_sink_conductance_is_equation_8(gm1, gds1, gm2, gds2):
    expected = ssf.rout_eq8(gm1, 1 / gds1, gm2, 1 / gds2)
    assert ssf.rout_nodal(gm1, gds1, gm2, gds2, 0.0, 0.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("gm1, gds1, gm2, gds2", SMALL_SIGNAL)
def test_gain_with_sinks_is_equation_3_put_into_4(gm1, gds1, gm2, gds2):
    g_x, g_out = 0.4 * gds1, 3 * gds2
    ro1, ro2, ro3, ro4 = 1 / gds1, 1 / gds2, 1 / g_out, 1 / g_x
    per_vout = (1 / ro2 + 1 / ro3) / (gm2 + 1 / ro4) * (1 / ro4 + 1 / ro1) + 1 / ro1 + gm1
    assert ssf.gain_nodal(gm1, gds1, gm2, gds2, g_x, g_out) == pytest.approx(gm1 / per_vout, rel=1e-12)


@pytest.mark.parametrize("gm1, gds1, gm2, gds2", SMALL_SIGNAL)
def test_sinks_lower_the_gain_and_raise_rout(gm1, gds1, gm2, gds2):
    g_x, g_out = 0.4 * gds1, 3 * gds2
    assert ssf.gain_nodal(gm1, gds1, gm2, gds2, g_x, g_out) < ssf.gain_nodal(gm1, gds1, gm2, gds2)
    assert ssf.rout_nodal(gm1, gds1, gm2, gds2, g_x, g_out) > ssf.rout_nodal(gm1, gds1, gm2, gds2)


def test_rout_with_a_sink_at_x_only():
    gm1, gds1, gm2, gds2 = SMALL_SIGNAL[0]
    g_x = gds1
    expected = 1 / (gds2 + (gm2 + g_x) * (gm1 + gds1) / (gds1 + g_x))
    assert ssf.rout_nodal(gm1, gds1, gm2, gds2, g_x, 0.0) == pytest.approx(expected, rel=1e-12)


# Compensation

@pytest.mark.parametrize("ratio", [0.8, 1.5, 2.0, 2.2, 4.0])
def test_bandwidth_factor_solves_the_two_pole_equation(ratio):
    x = ssf.bandwidth_factor(ratio)
    assert (1 - x * x / ratio) ** 2 + x * x == pytest.approx(2, rel=1e-12)


def test_bandwidth_factor_at_two():
    assert ssf.bandwidth_factor(2.0) == pytest.approx(math.sqrt(2), rel=1e-12)


def test_compensation_figures():
    result = ssf.compensation(gm1=2e-4, gm2=8e-4, cc=1e-12, cl=2e-12)
    assert result.ratio == pytest.approx(2.0)
    assert result.pm == pytest.approx(math.degrees(math.atan(2.0)))
    assert result.ugf == pytest.approx(2e-4 / (2 * math.pi * 1e-12))
    assert result.bw == pytest.approx(math.sqrt(2) * result.ugf)


# Headroom, each limit approached from both sides

def test_input_margin_at_its_limit():
    floor = ssf.load_specification().input_floor
    assert ssf.input_margin(floor + 0.001, floor) > 0
    assert ssf.input_margin(floor - 0.001, floor) < 0


def test_m1_margin_at_its_limit():
    assert ssf.m1_margin(vsg2=1.0, below=0.7, vdsat1=0.299) > 0
    assert ssf.m1_margin(vsg2=1.0, below=0.7, vdsat1=0.301) < 0
    assert ssf.m1_margin(vsg2=0.899, below=0.7, vdsat1=0.2) < 0
    assert ssf.m1_margin(vsg2=0.901, below=0.7, vdsat1=0.2) > 0


def test_sink_margin_at_its_limit():
    assert ssf.sink_margin(vsg2=1.3, vdd=1.62, vdsat3=0.319) > 0
    assert ssf.sink_margin(vsg2=1.3, vdd=1.62, vdsat3=0.321) < 0
    assert ssf.sink_margin(vsg2=1.321, vdd=1.62, vdsat3=0.3) < 0
    assert ssf.sink_margin(vsg2=1.319, vdd=1.62, vdsat3=0.3) > 0


# Worst-case pickers

def test_worst_picks_lowest_and_highest_in_either_order():
    low, high = ("a", 1.0), ("b", 2.0)
    for items in ([low, high], [high, low]):
        assert ssf.worst(items, lambda item: item[1]) is low
        assert ssf.worst(items, lambda item: item[1], lowest=False) is high


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        ssf.worst([], lambda item: item)


class FakePassives:
    def capacitance(self, sizes, corner, temp):
        return 1e-12


def fake_point(gm1, gm2, cc=1e-12):
    return type("FakePoint", (), {"gm1": gm1, "gm2": gm2, "cc": cc})()


def test_cc_range_takes_the_tightest_points_in_either_order():
    # r per farad of 1e12 and 1.25e12
    weak, strong = fake_point(1e-4, 2e-4), fake_point(1e-4, 2.5e-4)
    for points in ([weak, strong], [strong, weak]):
        smallest, largest, typical = ssf.cc_range(points, FakePassives(), None, low=1.5, high=2.2, cl=2e-12)
        assert smallest == pytest.approx(1.5e-12)
        assert largest == pytest.approx(2.2e-12 / 1.25)
        assert typical == 1e-12


# Size table

def test_write_equals_the_committed_size_table(tmp_path):
    written = tmp_path / "ssf_sizes.toml"
    assert ssf.main(["--write", str(written)]) == 0
    assert written.read_bytes() == ssf.SIZES_PATH.read_bytes()


def test_size_table_reads():
    sizes = ssf.load_sizes()
    assert sizes.m1 == ssf.Device("pfet_01v8_lvt", 7.0, 1.5, 20)
    assert sizes.m2 == ssf.Device("pfet_01v8", 3.0, 0.5, 4)
    assert (sizes.reference_units, sizes.x_units, sizes.out_units) == (1, 2, 10)


def test_size_table_without_a_key_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(ssf.sizes_text().replace("fingers = 4\n", ""))
    with pytest.raises(SizingError, match=r"\[m2\] has no fingers"):
        ssf.load_sizes(path)


def test_garbled_size_table_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(ssf.sizes_text().replace("w = 3.0", "w = 3.0 um"))
    with pytest.raises(SizingError, match="not valid TOML"):
        ssf.load_sizes(path)


def test_missing_size_table_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        ssf.load_sizes(tmp_path / "none.toml")


# Corners

def test_corners_include_the_limits_and_the_extra_entries():
    corners = ssf.load_corners()
    assert list(corners)[:5] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low"]
    assert {"ff_hot_low_chigh", "ss_cold_high"} <= set(corners)
    assert corners["tt"].cap == "typical"
    assert corners["ss_cold_high"] == ssf.Corner("ss_cold_high", "ss", 1.98, -40.0, "high", "high")


def test_skewed_corners_read_with_their_processes():
    corners = ssf.load_corners()
    assert corners["fs_hot_1v62_rhigh"] == ssf.Corner("fs_hot_1v62_rhigh", "fs", 1.62, 125.0, "high", "high")
    assert corners["sf_cold_1v62_rhigh"] == ssf.Corner("sf_cold_1v62_rhigh", "sf", 1.62, -40.0, "high", "high")
    assert corners["fs_cold_1v98_rhigh"].process == "fs"


def corner_file(tmp_path, process):
    path = tmp_path / "corners.toml"
    path.write_text(f'[[corner]]\nname = "odd"\nprocess = "{process}"\nvdd = 1.8\ntemp = 27\n')
    return path


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_every_kit_process_is_accepted(tmp_path, process):
    assert ssf.load_corners(corner_file(tmp_path, process))["odd"].process == process


@pytest.mark.parametrize("process", ["xx", "SF", ""])
def test_unknown_process_fails(tmp_path, process):
    with pytest.raises(SizingError, match=f"corner odd has process '{process}', not one of"):
        ssf.load_corners(corner_file(tmp_path, process))


def test_unknown_corner_fails():
    with pytest.raises(SizingError, match="unknown corner 'ss_warm'"):
        ssf.find_corner(ssf.load_corners(), "ss_warm")


def test_unknown_corner_fails_in_evaluate():
    with pytest.raises(SizingError, match="unknown corner"):
        ssf.evaluate(None, None, None, None, {"tt": None}, ["ss_warm"])


# Specification and reference current

@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("5u", 5e-6), ("5U", 5e-6), ("1meg", 1e6), ("1.5e-6", 1.5e-6),
                                         (".5", 0.5), (0.4, 0.4), (1, 1.0)])
def test_spice_numbers(text, value):
    assert ssf.spice_number(text, "x") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2pF", "5 u", "u5", "", "1e999", True, None, [0.4]])
def test_garbled_spice_number_fails(text):
    with pytest.raises(SizingError, match="x = .* is not"):
        ssf.spice_number(text, "x")


def reference_file(tmp_path, text):
    path = tmp_path / "reference.inc"
    path.write_text(text)
    return path


def test_reference_reads_from_its_param_line(tmp_path):
    path = reference_file(tmp_path, "* reference\n.param other = 1\n.PARAM iref=7.5u\n.param iref_twice = 1\n")
    assert ssf.read_reference(path) == pytest.approx(7.5e-6, rel=1e-12)


def test_committed_reference_is_the_benches_value():
    lines = [line for line in ssf.REFERENCE_PATH.read_text().splitlines() if line.startswith(".param iref")]
    assert len(lines) == 1
    assert ssf.read_reference() == ssf.spice_number(lines[0].split("=")[1].strip(), "iref")


@pytest.mark.parametrize("text, message", [
    ("* no parameter\n", "0 lines set iref"),
    (".param iref = 5u\n.param iref = 6u\n", "2 lines set iref"),
    (".param iref = 5x\n", "iref = '5x' is not a number"),
    (".param iref =\n", "is not `.param iref = value`"),
    (".param iref = 5u ibias = 1\n", "is not `.param iref = value`"),
    (".param iref = -5u\n", "must be positive"),
])
def test_garbled_reference_fails(tmp_path, text, message):
    with pytest.raises(SizingError, match=message):
        ssf.read_reference(reference_file(tmp_path, text))


def test_missing_reference_fails(tmp_path):
    with pytest.raises(SizingError, match="reference file .* not found"):
        ssf.read_reference(tmp_path / "reference.inc")


def limits_rows():
    with open(ssf.ROOT / "signoff" / "ssf.limits.toml", "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def test_specification_reads_back_the_limits_file():
    rows = limits_rows()
    specification = ssf.load_specification()
    assert specification.rout_limit == rows["rout"]["max"]
    assert specification.input_floor == rows["input_level"]["min"]
    for name in ssf.PREDICTED_ROWS:
        at = rows[name]["at"]
        assert specification.window == tuple(at["below_vdd"])
        assert specification.scales == tuple(at["ibias_scale"])
        assert specification.cload == ssf.spice_number(at["cload"], "cload")
    assert specification.iref == ssf.read_reference()


def limits_case(tmp_path, edit=None, include='"signoff/ssf.limits.toml"'):
    """A copy of the sign-off configuration in tmp_path, its limits file changed by edit."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    config = (ssf.ROOT / "signoff" / "ssf.toml").read_text()
    config = config.replace('include = "signoff/ssf.limits.toml"', f"include = {include}" if include else "")
    (folder / "ssf.toml").write_text(config)
    limits = (ssf.ROOT / "signoff" / "ssf.limits.toml").read_text()
    if edit:
        old, new = edit
        assert old in limits
        limits = limits.replace(old, new, 1)
    (folder / "ssf.limits.toml").write_text(limits)
    return folder / "ssf.toml"


def test_unchanged_copy_of_the_limits_reads(tmp_path):
    assert ssf.load_specification(limits_case(tmp_path)) == ssf.load_specification()


@pytest.mark.parametrize("edit, message", [
    (('name = "rout"\nfigure = "zout.rout"\nmax = 100', 'name = "rout"\nfigure = "zout.rout"'), "row rout has no max"),
    (('name = "input_level"', 'name = "input_floor"'), "no \\[\\[spec\\]\\] row input_level"),
    (('min = 0.1\nunit = "V"', 'min = "0.1 V"\nunit = "V"'), "row input_level min = '0.1 V' is not a number"),
    (('figure = "ac.gain"\nmin = 0.85\nunit = "V/V"\nabout = "mid-band gain, at 100 kHz"\n'
      'at = {below_vdd = [0.4, 0.7]', 'figure = "ac.gain"\nmin = 0.85\nunit = "V/V"\n'
      'about = "mid-band gain, at 100 kHz"\nat = {below_vdd = [0.4, 0.75]'), "rows gain and rout differ in below_vdd"),
    (('at = {below_vdd = [0.4, 0.7], cload = "2p", ibias_scale = [0.8, 1.2]}\n\n[[spec]]\nname = "pm"',
      'at = {below_vdd = [0.4, 0.7], cload = "2p", ibias_scale = [1.2, 0.8]}\n\n[[spec]]\nname = "pm"'),
     "rows gain and rout differ in ibias_scale"),
    (('cload = "2p"', 'cload = "2 pF"'), "row gain cload = '2 pF' is not a number"),
    (('cload = "2p", ', ''), "row gain has no cload"),
    (('name = "tt"', 'name = "tt'), "not valid TOML"),
])
def test_garbled_limits_fail(tmp_path, edit, message):
    with pytest.raises(SizingError, match=message):
        ssf.load_specification(limits_case(tmp_path, edit))


def test_two_loads_fail(tmp_path):
    config = limits_case(tmp_path)
    limits = config.parent / "ssf.limits.toml"
    limits.write_text(limits.read_text().replace('cload = "2p"', 'cload = ["2p", "4p"]'))
    with pytest.raises(SizingError, match="takes one cload, the rows give 2"):
        ssf.load_specification(config)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="limits file .* not found"):
        ssf.load_specification(limits_case(tmp_path, include='"signoff/none.toml"'))


def test_configuration_without_the_limits_fails(tmp_path):
    with pytest.raises(SizingError, match="no include of the limits file"):
        ssf.load_specification(limits_case(tmp_path, include=None))


def test_missing_reference_fails_the_specification(tmp_path):
    with pytest.raises(SizingError, match="reference file .* not found"):
        ssf.load_specification(reference=tmp_path / "reference.inc")


# gm table reading

def gm_row(device="pfet_01v8", w=3, l=0.5, process="tt", temp=27, vds=0.4, current=1e-6, vgs=0.5,
           gm=1e-5, gds=1e-7, vdsat=0.1, vth=0.4):
    return f"{device},{w:g},{l:g},{process},{temp:g},{vds:g},{current:g},{vgs:g},{gm:g},{gds:g},{vdsat:g},{vth:g}"


def write_table(path, rows, header=HEADER):
    path.write_text("# test table\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def test_missing_gm_table_fails(tmp_path):
    with pytest.raises(SizingError, match="gm table .* not found"):
        ssf.GmTable.read(tmp_path / "gm_table.csv")


def test_garbled_line_fails_with_its_number(tmp_path):
    rows = [gm_row(), gm_row(current=2e-6, vgs=0.52).replace("0.52", "0.5x2")]
    path = write_table(tmp_path / "gm_table.csv", rows)
    with pytest.raises(SizingError, match=r"line 4: vgs = '0.5x2' is not a number"):
        ssf.GmTable.read(path)


def test_short_line_fails(tmp_path):
    path = write_table(tmp_path / "gm_table.csv", [gm_row(), gm_row(current=2e-6, vgs=0.52).rsplit(",", 1)[0]])
    with pytest.raises(SizingError, match="line 4: 11 fields"):
        ssf.GmTable.read(path)


def test_missing_column_fails(tmp_path):
    header = HEADER.replace(",gds", "")
    rows = [",".join(field for index, field in enumerate(gm_row().split(",")) if index != 9)]
    path = write_table(tmp_path / "gm_table.csv", rows, header)
    with pytest.raises(SizingError, match="no column gds"):
        ssf.GmTable.read(path)


def test_zero_conductance_fails(tmp_path):
    path = write_table(tmp_path / "gm_table.csv", [gm_row(gds=0)])
    with pytest.raises(SizingError, match="gds = 0 must be positive"):
        ssf.GmTable.read(path)


def test_current_falling_with_gate_voltage_fails(tmp_path):
    path = write_table(tmp_path / "gm_table.csv", [gm_row(current=1e-6, vgs=0.6), gm_row(current=2e-6, vgs=0.5)])
    with pytest.raises(SizingError, match="does not rise with Vgs"):
        ssf.GmTable.read(path)


def sweep_rows():
    """Two drain voltages, three gate points each, with a decoy sweep at 0.9 V that must never be used.

    The current rises a decade every 0.1 V of gate, so half a decade lands half way between points."""
    rows = []
    for vds in (0.1, 0.3, 0.9):
        decoy = vds == 0.9
        for step in range(3):
            rows.append(dict(vds=vds, current=1e-6 * 10 ** step, vgs=0.4 + 0.1 * step + vds / 10,
                             gm=(50.0 if decoy else 1e-5 * 10 ** step * (1 + vds)),
                             gds=(50.0 if decoy else 1e-7 * 10 ** step / (1 + vds)),
                             vdsat=0.1 + vds / 10, vth=0.4))
    return rows


@pytest.mark.parametrize("reverse", [False, True])
def test_interpolation_uses_the_right_neighbours(tmp_path, reverse):
    rows = [gm_row(**row) for row in sweep_rows()]
    if reverse:
        rows.reverse()
    table = ssf.GmTable.read(write_table(tmp_path / "gm_table.csv", rows))

    bias = table.at_current("pfet_01v8", 3, 0.5, "tt", 27, 0.2, 10 ** -5.5)
    assert bias.vgs == pytest.approx(0.45 + 0.02)
    assert bias.vdsat == pytest.approx(0.12)
    # gm and gds are geometric means, across the current and across the drain voltage
    assert bias.gm == pytest.approx(10 ** -4.5 * math.sqrt(1.1 * 1.3))
    assert bias.gds == pytest.approx(10 ** -6.5 / math.sqrt(1.1 * 1.3))


@pytest.mark.parametrize("reverse", [False, True])
def test_lookup_on_a_row_returns_that_row(tmp_path, reverse):
    rows = [gm_row(**row) for row in sweep_rows()]
    if reverse:
        rows.reverse()
    table = ssf.GmTable.read(write_table(tmp_path / "gm_table.csv", rows))
    bias = table.at_current("pfet_01v8", 3, 0.5, "tt", 27, 0.3, 1e-5)
    assert bias.vgs == pytest.approx(0.53)
    assert bias.gm == pytest.approx(1.3e-4)


def test_neighbours():
    grid = [0.1, 0.3, 0.9]
    assert ssf.neighbours(grid, 0.2) == (0, 1)
    assert ssf.neighbours(grid, 0.3) == (1, 1)
    assert ssf.neighbours(grid, 0.31) == (1, 2)
    assert ssf.neighbours(grid, 0.1) == (0, 0)
    assert ssf.neighbours(grid, 0.9) == (2, 2)


@pytest.fixture
def sweep_table(tmp_path):
    return ssf.GmTable.read(write_table(tmp_path / "gm_table.csv", [gm_row(**row) for row in sweep_rows()]))


def test_drain_voltage_outside_the_table_fails(sweep_table):
    with pytest.raises(ssf.OutOfTable, match=r"\|Vds\| 0.95 is outside"):
        sweep_table.at_current("pfet_01v8", 3, 0.5, "tt", 27, 0.95, 1e-5)
    with pytest.raises(ssf.OutOfTable, match=r"\|Vds\| 0.09 is outside"):
        sweep_table.at_current("pfet_01v8", 3, 0.5, "tt", 27, 0.09, 1e-5)


def test_current_outside_the_table_fails(sweep_table):
    with pytest.raises(ssf.OutOfTable, match="current 0.000101 is outside"):
        sweep_table.at_current("pfet_01v8", 3, 0.5, "tt", 27, 0.3, 1.01e-4)
    with pytest.raises(ssf.OutOfTable, match="current 9.9e-07 is outside"):
        sweep_table.at_current("pfet_01v8", 3, 0.5, "tt", 27, 0.3, 0.99e-6)


@pytest.mark.parametrize("device, w, process, temp", [
    ("pfet_01v8_lvt", 3, "tt", 27),
    ("pfet_01v8", 0.75, "tt", 27),
    ("pfet_01v8", 3, "ff", 27),
    ("pfet_01v8", 3, "tt", 125),
])
def test_device_or_corner_not_in_the_table_fails(sweep_table, device, w, process, temp):
    with pytest.raises(SizingError, match="has no rows for"):
        sweep_table.at_current(device, w, 0.5, process, temp, 0.3, 1e-5)


def test_passives_not_in_the_table_fail(tmp_path):
    path = tmp_path / "passives.csv"
    path.write_text("# test\n" + ",".join(ssf.PASSIVE_COLUMNS) + "\ncap_mim_m3_1,16,16,typical,27,5.2e-13\n")
    passives = ssf.Passives.read(path)
    assert passives.value("cap_mim_m3_1", 16, 16, "typical", 27) == 5.2e-13
    with pytest.raises(SizingError, match="with high passives at 27 C"):
        passives.value("cap_mim_m3_1", 16, 16, "high", 27)


def test_missing_passive_table_fails(tmp_path):
    with pytest.raises(SizingError, match="passive table .* not found"):
        ssf.Passives.read(tmp_path / "passives.csv")


# Operating point on a made-up table of straight lines, so every figure can be worked out by hand

def line_rows(device, w, l, vgs_at_1u, vdsat=0.1):
    rows = []
    for vds in (0.05, 2.0):
        for step in range(5):
            current = 1e-7 * 10 ** step
            rows.append(gm_row(device, w, l, "tt", 27, vds, current, vgs_at_1u + 0.1 * (step - 1),
                               gm=current * 20, gds=current * 0.01, vdsat=vdsat))
    return rows


@pytest.fixture
def line_inputs(tmp_path):
    sizes = ssf.load_sizes()
    rows = (line_rows("pfet_01v8_lvt", sizes.m1.w, sizes.m1.l, 0.4) + line_rows("pfet_01v8", 3, 0.5, 1.0)
            + line_rows("pfet_01v8", 0.75, 0.5, 1.7) + line_rows("nfet_01v8", sizes.unit.w, sizes.unit.l, 0.6))
    table = ssf.GmTable.read(write_table(tmp_path / "gm_table.csv", rows))
    path = tmp_path / "passives.csv"
    path.write_text("# test\n" + ",".join(ssf.PASSIVE_COLUMNS)
                    + f"\ncap_mim_m3_1,{sizes.cc_w:g},{sizes.cc_l:g},typical,27,5e-13"
                    + f"\nres_xhigh_po_0p35,0.35,{sizes.rz_l:g},typical,27,3000\n")
    corner = ssf.Corner("tt", "tt", 1.8, 27.0, "typical", "typical")
    return table, ssf.Passives.read(path), sizes, corner


# A made-up specification, so that no figure below depends on the real one
MADE_UP = ssf.Specification(iref=4e-6, window=(0.3, 0.6), scales=(0.9, 1.1), cload=3e-12, input_floor=0.2,
                            rout_limit=50.0)


def test_operating_point_from_the_table(line_inputs):
    table, passives, sizes, corner = line_inputs
    point = ssf.operating_point(table, passives, sizes, MADE_UP, corner, 0.7, 1.0)

    # M2 carries 48 uA over four fingers, 12 uA each
    assert point.vsg2 == pytest.approx(1.0 + 0.1 * math.log10(12))
    assert point.x == pytest.approx(1.8 - point.vsg2)
    assert point.gm2 == pytest.approx(4 * 12e-6 * 20)
    # M1 carries 8 uA over twenty fingers
    assert sizes.m1.count == 20
    assert point.input_level == pytest.approx(1.8 - 0.7 - (0.4 + 0.1 * math.log10(8 / 20)))
    assert point.gds1 == pytest.approx(8e-6 * 0.01)
    assert point.gds3 == pytest.approx(2 * 4e-6 * 0.01)
    assert point.gds4 == pytest.approx(10 * 4e-6 * 0.01)
    assert (point.cc, point.rz, point.cload) == (5e-13, 3000, 3e-12)

    figures = ssf.figures(point, MADE_UP)
    assert figures.idd == pytest.approx(52e-6)
    assert figures.input_margin == pytest.approx(point.input_level - 0.2)
    assert figures.m1_margin == pytest.approx(point.vsg2 - 0.7 - 0.1)
    assert figures.rout_ideal == pytest.approx(ssf.rout_eq8(point.gm1, 1 / point.gds1, point.gm2, 1 / point.gds2))
    assert figures.compensation.ratio == pytest.approx(point.gm2 * 5e-13 / (point.gm1 * 3e-12))


def test_quarter_width_feedback_device_above_vdd_has_no_operating_point(line_inputs):
    table, passives, sizes, corner = line_inputs
    with pytest.raises(ssf.NoOperatingPoint, match="above VDD"):
        ssf.operating_point(table, passives, sizes, MADE_UP, corner, 0.7, 1.0, m2_width=0.75)


def test_missing_device_in_the_table_fails(line_inputs, tmp_path):
    table, passives, sizes, corner = line_inputs
    warm = ssf.Corner("tt_warm", "tt", 1.8, 85.0, "typical", "typical")
    with pytest.raises(SizingError, match="at tt 85 C"):
        ssf.operating_point(table, passives, sizes, MADE_UP, warm, 0.7, 1.0)


def test_committed_tables_cover_every_corner():
    table, passives = ssf.GmTable.read(), ssf.Passives.read()
    specification, corners = ssf.load_specification(), ssf.load_corners()
    rows = ssf.evaluate(table, passives, ssf.load_sizes(), specification, corners)
    assert len(rows) == len(corners) * len(specification.window) * len(specification.scales)
    for row in rows:
        assert 0.9 < row.nominal.gain_sinks < 1


def test_committed_gm_table_stays_small():
    size = ssf.GM_TABLE_PATH.stat().st_size
    assert size < 300_000, f"{size} bytes"


def test_committed_gm_table_holds_every_process_and_temperature_of_the_corners():
    """The follower's and the delay line's corners, and no other."""
    table = ssf.GmTable.read()
    pairs = {(process, temp) for (*_, process, temp) in table.curves}
    line_corners = ssf.load_corners(ssf.ROOT / "signoff" / "delay_line.toml")
    assert pairs == {(corner.process, corner.temp) for corners in (ssf.load_corners(), line_corners)
                     for corner in corners.values()}
    assert {"sf", "fs"} <= {process for process, _ in pairs}


# Pruning of the gate sweeps

def sweep(currents):
    return [{"id": current, "vgs": 0.1 * index} for index, current in enumerate(currents)]


@pytest.mark.parametrize("low, high, kept", [
    (2, 4, [2, 4]),
    (2.001, 3.999, [2, 4]),
    (1.999, 4.001, [1, 2, 4, 8]),
    (3, 3, [2, 4]),
    (0.5, 100, [1, 2, 4, 8, 16]),
    (20, 30, [16]),
    (0.1, 0.2, [1]),
])
def test_bracket_keeps_the_rows_either_side_of_the_band(low, high, kept):
    assert [row["id"] for row in gm_table.bracket(sweep([1, 2, 4, 8, 16]), low, high)] == kept


def test_finger_currents_span_the_scales_in_either_order():
    sizes = ssf.load_sizes()
    low_first = ssf.Specification(4e-6, (0.4,), (0.5, 2.0), 1e-12, 0.1, 100.0)
    high_first = replace(low_first, scales=(2.0, 0.5))
    for specification in (low_first, high_first):
        bands = gm_table.finger_currents(sizes, specification)
        unit = 4e-6 / sizes.reference_units
        assert bands[("nfet_01v8", sizes.unit.w, sizes.unit.l)] == pytest.approx((0.5 * unit, 2.0 * unit))
        m2 = (sizes.x_units + sizes.out_units) * unit / sizes.m2.count
        assert bands[("pfet_01v8", 3.0, 0.5)] == pytest.approx((0.5 * m2, 2.0 * m2))
        assert bands[("pfet_01v8", 0.75, 0.5)] == bands[("pfet_01v8", 3.0, 0.5)]
        m1 = sizes.x_units * unit / sizes.m1.count
        assert bands[("pfet_01v8_lvt", sizes.m1.w, sizes.m1.l)] == pytest.approx((0.5 * m1, 2.0 * m1))


# Drain voltages kept of each device

def test_drain_bands_put_m2_on_the_window_and_the_rest_under_the_highest_supply():
    sizes = ssf.load_sizes()
    low = ssf.Corner("low", "tt", 1.62, 27.0, "typical", "typical")
    high = ssf.Corner("high", "ff", 1.98, 27.0, "typical", "typical")
    specification = ssf.Specification(5e-6, (0.4, 0.7), (0.8, 1.2), 2e-12, 0.1, 100.0)
    for corners, window in (([low, high], (0.4, 0.7)), ([high, low], (0.7, 0.4))):
        bands = gm_table.drain_bands(sizes, {corner.name: corner for corner in corners},
                                     replace(specification, window=window))
        assert bands[("pfet_01v8", 3.0, 0.5)] == pytest.approx((0.4, 0.7))
        assert bands[("pfet_01v8", 0.75, 0.5)] == pytest.approx((0.4, 0.7))
        assert bands[("pfet_01v8_lvt", sizes.m1.w, sizes.m1.l)] == pytest.approx((0.0, 1.58))
        assert bands[("nfet_01v8", sizes.unit.w, sizes.unit.l)] == pytest.approx((0.0, 1.58))


def test_drain_bands_merge_devices_of_one_size():
    sizes = ssf.load_sizes()
    same = replace(sizes, m1=replace(sizes.m2, count=12))
    corners = {"tt": ssf.Corner("tt", "tt", 1.8, 27.0, "typical", "typical")}
    bands = gm_table.drain_bands(same, corners, ssf.Specification(5e-6, (0.4, 0.7), (1.0,), 2e-12, 0.1, 100.0))
    assert bands[("pfet_01v8", 3.0, 0.5)] == pytest.approx((0.0, 1.4))


def test_drain_bands_without_corners_fail():
    with pytest.raises(SizingError, match="no corners"):
        gm_table.drain_bands(ssf.load_sizes(), {}, ssf.load_specification())


@pytest.mark.parametrize("low, high, first, last", [
    (0.4, 0.7, 0.4, 0.7),
    (0.401, 0.699, 0.4, 0.7),
    (0.399, 0.701, 0.35, 0.75),
    (0.0, 1.58, 0.05, 1.6),
    (0.0, 1.6, 0.05, 1.6),
    (0.0, 1.601, 0.05, 1.8),
    (0.0, 2.5, 0.05, 1.8),
])
def test_kept_drains_reach_one_row_past_either_end(low, high, first, last):
    kept = gm_table.kept_drains(low, high)
    assert (kept[0], kept[-1]) == (first, last)
    assert kept == tuple(vds for vds in gm_table.DRAIN_VOLTAGES if first <= vds <= last)


def fake_ngspice(deck_path):
    """Printed output of a deck, currents rising 10 % a gate step from 10 nA, read from the deck's own sweep."""
    text = deck_path.read_text()
    if "foreach vds" not in text:
        return "rz = 1.2e+04\ncc = 5.2e-13\n"
    drains = [float(word) for word in text.split("foreach vds ")[1].splitlines()[0].split()]
    sweep = [(index * gm_table.GATE_STEP, 1e-8 * 1.1 ** index) for index in range(gm_table.GATE_POINTS)]
    return "\n".join(printed_block(vds, sweep) for vds in drains)


def test_regeneration_reads_the_given_size_table(monkeypatch, tmp_path):
    variant = ssf.sizes_text().replace("w = 3.0\nl = 0.5\nfingers = 4", "w = 2.0\nl = 0.5\nfingers = 6")
    variant = variant.replace("[m1]\nkind = \"pfet_01v8_lvt\"\nw = 7.0\nl = 1.5\nfingers = 20",
                              "[m1]\nkind = \"pfet_01v8_lvt\"\nw = 5.0\nl = 2.0\nfingers = 16")
    variant = variant.replace("[mirror]\nkind = \"nfet_01v8\"\nw = 4.0", "[mirror]\nkind = \"nfet_01v8\"\nw = 2.0")
    assert "fingers = 16" in variant and "fingers = 6" in variant and "w = 2.0\nl = 2.0" in variant
    sizes_path = tmp_path / "sizes.toml"
    sizes_path.write_text(variant)
    monkeypatch.setattr(gm_table, "run", fake_ngspice)
    monkeypatch.setattr(gm_table, "model_library", lambda: tmp_path / "kit.lib.spice")
    monkeypatch.setattr(gm_table.shutil, "which", lambda name: "ngspice")
    out, passives = tmp_path / "gm_table.csv", tmp_path / "passives.csv"
    assert gm_table.main(["--sizes", str(sizes_path), "--out", str(out), "--passives", str(passives),
                          "--work", str(tmp_path / "work")]) == 0

    table = ssf.GmTable.read(out)
    sizes = {key[:3] for key in table.curves}
    assert sizes == {("pfet_01v8_lvt", 5.0, 2.0), ("pfet_01v8", 2.0, 0.5), ("pfet_01v8", 0.5, 0.5),
                     ("nfet_01v8", 2.0, 2.0)}
    for key, by_vds in table.curves.items():
        if key[0] == "pfet_01v8":
            assert list(by_vds) == [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]
        else:
            assert list(by_vds)[-1] == 1.6

    # M1 at 16 fingers carries 10 uA over 16, 0.5 to 0.75 uA a finger over the reference scales
    m1 = table.curves[("pfet_01v8_lvt", 5.0, 2.0, "tt", 27.0)][0.4]
    assert m1[0]["id"] <= 0.5e-6 < m1[1]["id"]
    assert m1[-2]["id"] < 0.75e-6 <= m1[-1]["id"]


# ngspice output parsing of the table generator

def printed_block(vds, rows):
    lines = [f"vds = {vds:g}", "Index   v-sweep   vgs   id   gm   gds   vdsat   vth", "-" * 40]
    for index, (vgs, current) in enumerate(rows):
        lines.append(f"{index}\t{-vgs:e}\t{vgs:e}\t{current:e}\t{1e-5:e}\t{1e-7:e}\t{0.1:e}\t{0.4:e}")
    return "\n".join(lines)


def full_output(points=gm_table.GATE_POINTS, skip=None):
    sweep = [(index * gm_table.GATE_STEP, 1e-9 * (index + 1)) for index in range(points)]
    return "\n".join(printed_block(vds, sweep) for vds in gm_table.DRAIN_VOLTAGES if vds != skip)


def test_printed_sweeps_parse():
    sweeps = gm_table.parse_sweeps(full_output(), "deck")
    assert sorted(sweeps) == sorted(gm_table.DRAIN_VOLTAGES)
    first = sweeps[gm_table.DRAIN_VOLTAGES[0]][1]
    assert first["vgs"] == pytest.approx(gm_table.GATE_STEP)
    assert first["id"] == pytest.approx(2e-9)


def test_missing_drain_voltage_fails():
    with pytest.raises(SizingError, match="expected"):
        gm_table.parse_sweeps(full_output(skip=0.4), "deck")


def test_short_sweep_fails():
    with pytest.raises(SizingError, match="gate points"):
        gm_table.parse_sweeps(full_output(points=gm_table.GATE_POINTS - 1), "deck")


def test_garbled_printed_row_fails():
    text = full_output().replace("\t1.000000e-05\t", "\tnan?\t", 1)
    with pytest.raises(SizingError, match="not numeric"):
        gm_table.parse_sweeps(text, "deck")


def test_printed_values_parse_and_missing_ones_fail():
    assert gm_table.parse_values("rz = 3.47e+03\ncc = 5.2e-13\n", ("cc", "rz"), "deck") == {"rz": 3470.0,
                                                                                        "cc": 5.2e-13}
    with pytest.raises(SizingError, match="printed no cc"):
        gm_table.parse_values("rz = 3.47e+03\n", ("cc", "rz"), "deck")


def test_generator_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        gm_table.model_library()


def test_generator_with_a_wrong_kit_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SizingError, match="model library .* not found"):
        gm_table.model_library()


def test_generator_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice not found"):
        gm_table.build(tmp_path / "work", tmp_path / "gm_table.csv", tmp_path / "passives.csv")
    assert not (tmp_path / "gm_table.csv").exists()


def test_command_line_with_a_missing_table_fails(tmp_path, capsys):
    assert ssf.main(["--table", str(tmp_path / "gm_table.csv")]) == 1
    assert "not found" in capsys.readouterr().err


# Half-way sweeps of the grid error

def test_middle_drains_lie_half_way_between_rows():
    assert len(gm_table.MIDDLE_DRAINS) == len(gm_table.DRAIN_VOLTAGES) - 1
    for low, middle, high in zip(gm_table.DRAIN_VOLTAGES, gm_table.MIDDLE_DRAINS, gm_table.DRAIN_VOLTAGES[1:]):
        assert middle == pytest.approx((low + high) / 2)


def test_middle_sweeps_parse_with_their_own_grid():
    drains = gm_table.MIDDLE_DRAINS[:2]
    points = round(gm_table.GATE_STOP / gm_table.MIDDLE_GATE_STEP) + 1
    sweep = [(index * gm_table.MIDDLE_GATE_STEP, 1e-9 * (index + 1)) for index in range(points)]
    text = "\n".join(printed_block(vds, sweep) for vds in drains)
    assert sorted(gm_table.parse_sweeps(text, "deck", drains, gm_table.MIDDLE_GATE_STEP)) == list(drains)
    with pytest.raises(SizingError, match="gate points"):
        gm_table.parse_sweeps(text, "deck", drains)


def fake_operating_point(below, vsg2, x, vdd):
    corner = ssf.Corner("tt", "tt", vdd, 27.0, "typical", "typical")
    return type("FakePoint", (), {"below": below, "vsg2": vsg2, "x": x, "corner": corner})()


def test_drain_ranges_take_the_extremes_in_either_order():
    sizes = ssf.load_sizes()
    low = fake_operating_point(below=0.4, vsg2=1.0, x=0.3, vdd=1.62)
    high = fake_operating_point(below=0.7, vsg2=1.2, x=0.8, vdd=1.98)
    for points in ([low, high], [high, low]):
        ranges = gm_table.drain_ranges(points, sizes)
        assert ranges[("pfet_01v8", 3.0, 0.5)] == pytest.approx((0.4, 0.7))
        assert ranges[("pfet_01v8_lvt", sizes.m1.w, sizes.m1.l)] == pytest.approx((0.5, 0.6))
        assert ranges[("nfet_01v8", sizes.unit.w, sizes.unit.l)] == pytest.approx((0.3, 1.28))
