import hashlib
import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

import decks

ROOT = decks.ROOT
sys.path.insert(0, str(ROOT / "doc"))
import delay_line_datasheet as sheet  # noqa: E402

from eisbufferlib.sizing import delay_line  # noqa: E402

spec = importlib.util.spec_from_file_location("replica", ROOT / "benches" / "delay_line" / "replica.py")
replica = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replica)

CASES = ROOT / "tests" / "cases"
VALUES = CASES / "delay_line_datasheet_values.csv"
DELAY_VALUES = CASES / "delay_line_datasheet_delay_values.csv"
FOLLOWER = ROOT / "build" / "spice" / "eis_ssf.spice"
LINE = [ROOT / "build" / "spice" / "eis_delay_line.spice", ROOT / "build" / "spice" / "eis_dl_stage.spice"]
IDEAL = CASES / "delay_line_ideal.spice"
STEP_LINE = ".param step_limit = 100p"
# An ideal stage settles toward its rail with a time constant of 100 fF / 100 uS at the fast end
TAU = 100e-15 / 100e-6
STAGE = math.log(2) * TAU


def cut_corners(*names):
    corners = sheet.check_corners()
    return {name: corners[name] for name in names}


# The generator on cut-down runs

def test_tables_of_a_good_run():
    blocks = sheet.tables(VALUES, DELAY_VALUES, cut_corners("tt", "ss_cold"))
    assert set(blocks) == {"corners", "delay", "edges", "running"}
    delay = blocks["delay"]
    assert "   * - ``tt``\n     - 7.439\n     - 13.99\n     - 1.88\n     - -12\n     - -21\n     - -43" in delay
    assert "   * - ``ss_cold``\n     - 11.44\n     - 36.75\n     - 3.212\n     - -26\n     - -79\n     - -260" in delay
    assert "   * - ``tt``\n     - 68\n     - 181" in blocks["running"]
    assert "``ss_cold``\n     - ss\n     - 1.62 V\n     - -40 C" in blocks["corners"]


def test_edge_times_of_a_good_run():
    edges = sheet.tables(VALUES, DELAY_VALUES, cut_corners("tt", "ss_cold"))["edges"]
    assert "   * - ``tt``\n     - 1.83\n     - 1.66\n     - 3.3\n     - 2.95" in edges
    assert "   * - ``ss_cold``\n     - 4.1\n     - 3.3\n     - 12.6\n     - 10.2" in edges


def test_a_missing_figure_fails():
    with pytest.raises(sheet.DatasheetError, match="supply_current has 0 values at ss_cold, 0.4 V below VDD"):
        sheet.tables(CASES / "delay_line_datasheet_values_missing.csv", DELAY_VALUES, cut_corners("tt", "ss_cold"))


def test_a_corner_that_was_not_run_fails():
    with pytest.raises(sheet.DatasheetError, match="reach_fast has 0 values at ff_cold"):
        sheet.tables(VALUES, DELAY_VALUES, cut_corners("tt", "ff_cold"))


def test_a_garbled_value_fails():
    with pytest.raises(sheet.DatasheetError, match=r"line 15: value '3.3e-O9' is not a number"):
        sheet.tables(CASES / "delay_line_datasheet_values_garbled.csv", DELAY_VALUES, cut_corners("tt"))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row,where", "name,where"), "header is"),
    (lambda text: text.replace(",layout\n", "\n", 1), "4 fields"),
    (lambda text: text.replace("-1.2e-08,s/V", "nan,s/V"), "not finite"),
    (lambda text: text.replace("-1.2e-08,s/V", "-1.2e-08,s"), "in 's', expected 's/V'"),
    (lambda text: text.replace("-1.2e-08,s/V", "1.2e-08,s/V"), "a gain is not negative"),
    (lambda text: text.replace("gain_delay,tt below_vdd=0.7 tap_load=10f,1.3988e-08", "gain_delay,tt below_vdd=0.7 "
                               "tap_load=10f,1.42e-08"), "gain bench's delay 0.7 V below VDD is 1.42e-08 s"),
    (lambda text: text.replace("reach_fast,tt tap_load=10f,7.439e-09", "reach_fast,tt tap_load=10f,7.3e-09"),
     "delay bench's delay 0.4 V below VDD is 7.3e-09 s"),
    (lambda text: text + "rise,tt below_vdd=0.4 tap_load=10f,1e-09,s,layout\n", "rise has 2 values"),
    (lambda text: text.replace("gain,tt below_vdd=0.4 tap_load=10f", "gain,tt below_vdd tap_load=10f"),
     "cannot read 'below_vdd'"),
    (lambda text: "row,where,value,unit,netlist\n", "holds no values"),
    (lambda text: text.replace("gain,tt below_vdd=0.4 tap_load=10f", "gain,"), "has a value with no point"),
])
def test_a_bad_run_fails(tmp_path, change, message):
    values = tmp_path / "values.csv"
    values.write_text(change(VALUES.read_text()))
    with pytest.raises(sheet.DatasheetError, match=message):
        sheet.tables(values, DELAY_VALUES, cut_corners("tt", "ss_cold"))


def test_the_corners_must_be_the_lines(tmp_path):
    config = tmp_path / "signoff" / "datasheet.toml"
    config.parent.mkdir()
    text = sheet.CONFIG.read_text()
    assert text.count('name = "sf_cold_1v98_rlow"') == 1
    config.write_text(text.replace('include = "signoff/', f'include = "{ROOT}/signoff/')
                      .replace('name = "sf_cold_1v98_rlow"', 'name = "sf_cold"'))
    with pytest.raises(sheet.DatasheetError, match="are not those of delay_line.toml"):
        sheet.check_corners(config)


LIMITS = "signoff/delay_line.limits.toml"


def head():
    return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def report(tmp_path, **fields):
    """A report of a run that read the locked limits file as it is committed, and one built file."""
    path = tmp_path / "report.json"
    data = {"verdict": "PARTIAL", "checks": {"spec": {"status": "pass"}},
            "inputs": {LIMITS: hashlib.sha256((ROOT / LIMITS).read_bytes()).hexdigest(),
                       "build/gds/eis_delay_line.gds": "0" * 64}}
    data.update(fields)
    path.write_text(json.dumps(data))
    return path


def test_a_run_is_named_by_its_command_and_commit(tmp_path):
    commit = head()
    assert sheet.run_of(report(tmp_path), "signoff run x.toml", commit) == \
        f"``signoff run x.toml`` at commit {commit}, which ended SIGNOFF PARTIAL"


@pytest.mark.parametrize("fields, message", [
    ({"verdict": "FAIL"}, "says FAIL"),
    ({"checks": {"spec": {"status": "fail"}}}, "spec check did not pass"),
    ({"checks": {}}, "spec check did not pass"),
    ({"inputs": {}}, "lists no inputs"),
    ({"inputs": {"build/gds/eis_delay_line.gds": "0" * 64}}, "lists no committed input"),
    ({"inputs": {LIMITS: "0" * 64}}, "is not the file that the run of signoff run x.toml read"),
    ({"inputs": {"signoff/absent.toml": "0" * 64}}, "has no signoff/absent.toml"),
])
def test_a_run_that_cannot_be_named_fails(tmp_path, fields, message):
    with pytest.raises(sheet.DatasheetError, match=message):
        sheet.run_of(report(tmp_path, **fields), "signoff run x.toml", head())


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(sheet.DatasheetError, match="run signoff run x.toml first"):
        sheet.run_of(tmp_path / "report.json", "signoff run x.toml", head())


# The benches, on the ideal line and on the schematic

def bench(tmp_path, name, line=None, params=None, step="100p", change=None, clean=True):
    """A bench deck on the follower and a line, with its figures by name and its log. A clean run has
    no ngspice error; a bench that refuses a line may end on a failed measure."""
    if not FOLLOWER.is_file():
        raise AssertionError(f"{FOLLOWER} is not there (make all)")
    cells = tmp_path / "cells.spice"
    cells.write_text(FOLLOWER.read_text() + (line if line is not None else IDEAL.read_text()))
    text = decks.deck(f"delay_line/{name}.sp", cells, params={"vdd": 1.8, "tap_load": "10f", **(params or {})})
    assert text.count(STEP_LINE) == 1
    text = text.replace(STEP_LINE, f".param step_limit = {step}")
    if change is not None:
        text = change(text)
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    if clean:
        assert not re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE), output[-2000:]
    found = {}
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        found.setdefault(key, []).append(float(value))
    return found, output


def schematic():
    for path in LINE:
        if not path.is_file():
            raise AssertionError(f"{path} is not there (make all)")
    return "".join(path.read_text() for path in LINE)


def ideal_with(old, new):
    text = IDEAL.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def test_gain_is_the_slope_of_the_delay_benchs_ends(tmp_path):
    """The ideal line's delay is linear in VDD - vctrl, so its gain at every point equals the slope
    between the delay bench's fast and slow figures, 0.3 V apart, with the sign of vctrl."""
    from test_delay_line_benches import run as delay_run
    (tmp_path / "delay").mkdir()
    ends, output, _ = delay_run(tmp_path / "delay")
    slope = (ends["slow"][0] - ends["fast"][0]) / 0.3
    assert slope == pytest.approx(8 * STAGE / 0.4, rel=0.01), output[-2000:]
    for below in (0.4, 0.55, 0.7):
        folder = tmp_path / f"gain_{below}"
        folder.mkdir()
        found, output = bench(folder, "gain", params={"below_vdd": below}, step="5p")
        assert found["gain"] == [pytest.approx(-slope, rel=0.02)], output[-2000:]
        assert found["point_delay"] == [pytest.approx(8 * STAGE * below / 0.4, rel=0.01)]


# A falling output pulls with half the conductance of a rising one
SLOW_FALL = ("* gain * 0.4 / v(vdd, vctrl)",
             "* gain * 0.4 / v(vdd, vctrl) * (0.75 - 0.25 * tanh((v(a, vss) - v(vdd, vss) / 2) / 1m))")


@pytest.mark.parametrize("below", [0.4, 0.7])
def test_edge_times_of_a_known_line_by_hand(tmp_path, below):
    """Each ideal tap settles exponentially with TAU (VDD - vctrl) / 0.4 V when rising and twice
    that when falling, so its 10 to 90 % time is ln 9 times that: 2.20 and 4.39 ns at the fast end."""
    found, output = bench(tmp_path, "edges", ideal_with(*SLOW_FALL), params={"below_vdd": below}, step="10p")
    rise = math.log(9) * TAU * below / 0.4
    assert found["rise"] == [pytest.approx(rise, rel=0.01)], output[-2000:]
    assert found["fall"] == [pytest.approx(2 * rise, rel=0.01)]


# One tap 1.3 times slower and one 0.8 times, in both orders
@pytest.mark.parametrize("slow, fast", [(2, 7), (7, 2)])
def test_edge_times_are_the_slowest_taps(tmp_path, slow, fast):
    line = ideal_with(f"scale{slow}=1 ", f"scale{slow}=1.3 ")
    line = line.replace(f"scale{fast}=1 ", f"scale{fast}=0.8 ", 1)
    found, output = bench(tmp_path, "edges", line, params={"below_vdd": 0.4}, step="10p")
    assert found["rise"] == [pytest.approx(1.3 * math.log(9) * TAU, rel=0.01)], output[-2000:]
    assert found["fall"] == [pytest.approx(1.3 * math.log(9) * TAU, rel=0.01)]
    assert found["rise_tap"] == found["fall_tap"] == [slow]


def crossing(times, volts, level, rising):
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
    raise AssertionError(f"no crossing of {level} V")


def test_edge_times_against_a_read_of_the_waveform(tmp_path):
    """On the schematic at tt, the third tap's edges read directly from its waveform."""
    def write_t3(text):
        head, _, tail = text.rpartition("\n.endc")
        return head + "\nwrdata t3.dat v(t3)\n.endc" + tail
    found, output = bench(tmp_path, "edges", schematic(), params={"below_vdd": 0.4}, change=write_t3)
    lines = (tmp_path / "t3.dat").read_text().splitlines()
    rows = [[float(word) for word in line.split()] for line in lines if line.strip()]
    times, volts = [row[0] for row in rows], [row[1] for row in rows]
    rise = crossing(times, volts, 0.9 * 1.8, True) - crossing(times, volts, 0.1 * 1.8, True)
    fall = crossing(times, volts, 0.1 * 1.8, False) - crossing(times, volts, 0.9 * 1.8, False)
    measured = re.findall(r"^(rise|fall)_time\s+=\s+(\S+)", output, re.MULTILINE)
    assert len(measured) == 16, output[-2000:]
    assert float(measured[4][1]) == pytest.approx(rise, rel=0.005)
    assert float(measured[5][1]) == pytest.approx(fall, rel=0.005)
    assert found["rise"][0] >= rise and found["fall"][0] >= fall


def test_a_tap_that_never_switches_prints_no_edge(tmp_path):
    found, output = bench(tmp_path, "edges", ideal_with("level4=1", "level4=0.3"), params={"below_vdd": 0.4},
                          clean=False)
    assert "edges: t4 does not swing from 10 to 90 % of VDD and back, no figure is printed" in output
    assert not {"rise", "fall"} & set(found)


def test_capacitance_of_a_known_load(tmp_path):
    """The ideal stages draw nothing from vctrl, so the bench must read the capacitor added there."""
    line = ideal_with("Rvbp vbp vss 1meg", "Rvbp vbp vss 1meg\nCknown vctrl vss 200f")
    found, output = bench(tmp_path, "supply", line, params={"below_vdd": 0.4})
    assert found["capacitance"] == [pytest.approx(200e-15, rel=0.02)], output[-2000:]
    assert found["amplitude"][0] == pytest.approx(0.02, rel=0.1)


def test_capacitance_against_the_starving_gates_by_hand(tmp_path):
    """Every starving NMOS, the dummy stage's too, and the replica have their gates on vctrl. With
    the line idle between edges they sit in triode, so each presents about Cox W L."""
    sizes = delay_line.load_sizes()
    gates = ((sizes.count + sizes.dummies) * sizes.starve_n.width * sizes.starve_n.l
             + sizes.replica_n.width * sizes.replica_n.l)
    hand = delay_line.OXIDE_CAPACITANCE * gates * 1e-12
    assert hand == pytest.approx(166e-15, rel=0.01)
    found, output = bench(tmp_path, "supply", schematic(), params={"below_vdd": 0.4})
    assert found["capacitance"] == [pytest.approx(hand, rel=0.15)], output[-2000:]


def test_supply_current_against_c_v_f_of_the_taps(tmp_path):
    """20 fF more on each of the eight taps adds 8 x 20 fF x 1.8 V x 100 MHz = 28.8 uA. The
    current at 10 fF is the replica's bias plus C V f of the taps with the next stage's gates."""
    sizes = delay_line.load_sizes()
    currents = {}
    for load in ("10f", "30f"):
        folder = tmp_path / load
        folder.mkdir()
        found, output = bench(folder, "supply", schematic(), params={"below_vdd": 0.4, "tap_load": load})
        assert len(found.get("current", [])) == 1, output[-2000:]
        currents[load] = found["current"][0]
    assert currents["30f"] - currents["10f"] == pytest.approx(8 * 20e-15 * 1.8 * 100e6, rel=0.05)

    header = tmp_path / "header.spice"
    header.write_text(f".lib {decks.library()} tt\n.temp 27\n.param vdd=1.8\n")
    _, bias = replica.operating_point(LINE[0], header, tmp_path, 0.4)
    gates = delay_line.OXIDE_CAPACITANCE * 1e-12 * (sizes.inverter_n.width * sizes.inverter_n.l
                                                    + sizes.inverter_p.width * sizes.inverter_p.l)
    hand = bias + 8 * (10e-15 + gates) * 1.8 * 100e6
    assert hand == pytest.approx(57e-6, rel=0.03)
    # the drains and the Miller charge of each stage come on top of the hand figure
    assert hand < currents["10f"] < 1.3 * hand


def test_a_line_that_cannot_follow_the_clock_prints_no_current(tmp_path):
    found, output = bench(tmp_path, "supply", ideal_with("level4=1", "level4=0.3"), params={"below_vdd": 0.4},
                          clean=False)
    assert "supply: t8 crosses mid-rail 0 times in the window, not 20, no figure is printed" in output
    assert not {"current", "capacitance"} & set(found)
