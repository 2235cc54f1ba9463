import importlib.util
import math
import re
import subprocess

import pytest

import decks

spec = importlib.util.spec_from_file_location("replica", decks.ROOT / "benches" / "delay_line" / "replica.py")
replica = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replica)

FOLLOWER = decks.ROOT / "build" / "spice" / "eis_ssf.spice"
LINE = decks.ROOT / "build" / "spice" / "eis_delay_line.spice"
IDEAL = decks.ROOT / "tests" / "cases" / "delay_line_ideal.spice"
PARAMS = dict(vdd=1.8, tap_load="10f")
GAP_LINE = ".param edge_gap = 60n"
# An ideal stage switches as a step when its input crosses mid-rail, which a 100 ps time step
# places up to a step late, so these runs hold the step to 10 ps. The transistor line's edges
# are smooth, and delay.sp gives the comparison of its 100 ps limit with 10 ps.
STEP_LINE = ".param step_limit = 100p"

# An ideal stage settles toward its rail with a time constant of 100 fF / 100 uS at the fast end
STAGE = math.log(2) * 100e-15 / 100e-6
SLOW_OVER_FAST = 0.7 / 0.4


def run(tmp_path, line=None, gap="20n", section="tt"):
    """The delay bench on the follower and the ideal line, with its printed figures and log."""
    if not FOLLOWER.is_file():
        raise AssertionError(f"{FOLLOWER} is not there (make all)")
    cells = tmp_path / "cells.spice"
    cells.write_text(FOLLOWER.read_text() + (IDEAL.read_text() if line is None else line))
    text = decks.deck("delay_line/delay.sp", cells, section=section, params=PARAMS)
    assert text.count(GAP_LINE) == 1
    text = text.replace(GAP_LINE, f".param edge_gap = {gap}")
    assert text.count(STEP_LINE) == 1
    text = text.replace(STEP_LINE, ".param step_limit = 10p")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    found = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        found.setdefault(name, []).append(float(value))
    return found, output, result.returncode


def ideal_line(**params):
    """The ideal line with some of its stage scales or levels changed."""
    text = IDEAL.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=1\b", f"{name}={value}", text)
        assert count == 1, name
    return text


def spread(scales):
    delays = [scales.get(stage, 1.0) for stage in range(1, 9)]
    mean = sum(delays) / len(delays)
    return max(abs(delay - mean) for delay in delays) / mean


def test_fast_slow_and_ratio_of_a_known_line(tmp_path):
    found, output, code = run(tmp_path)
    assert code == 0 and not re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE), output[-2000:]
    assert found["fast"] == [pytest.approx(8 * STAGE, rel=0.01)], output[-2000:]
    assert found["slow"] == [pytest.approx(8 * STAGE * SLOW_OVER_FAST, rel=0.01)]
    assert found["ratio"] == [pytest.approx(SLOW_OVER_FAST, rel=0.005)]
    assert len(found["stage_spread"]) == 2
    assert max(found["stage_spread"]) < 0.01
    assert found["fast_rise"][0] == pytest.approx(found["fast_fall"][0], rel=0.01)
    assert len(found["ripple"]) == 2


def test_a_mismatch_sample_prints_the_spread_and_no_ripple(tmp_path):
    """Under the kit's mismatch section the deck skips the ripple run: the spread row alone reads samples."""
    found, output, code = run(tmp_path, section="tt_mm")
    assert code == 0, output[-2000:]
    assert len(found["stage_spread"]) == 2 and max(found["stage_spread"]) < 0.01
    assert "ripple" not in found and "fast_ripple" not in found
    assert found["ratio"] == [pytest.approx(SLOW_OVER_FAST, rel=0.005)]


def test_first_stage_by_hand(tmp_path):
    # ln 2 x 100 fF / 100 uS = 0.693 ns; the bench would read 1.39 ns or 0.35 ns if it paired the
    # wrong edges or took the rail-to-rail time
    found, _, _ = run(tmp_path)
    assert found["fast_stage1"][0] == pytest.approx(0.693e-9, rel=0.02)


# The worst deviation is a slow stage in the first two cases and a fast one in the last two,
# each with the stages in both orders
@pytest.mark.parametrize("scales", [{2: 1.3, 7: 0.8}, {2: 0.8, 7: 1.3}, {2: 1.1, 7: 0.7}, {2: 0.7, 7: 1.1}])
def test_spread_picks_the_worst_stage(tmp_path, scales):
    found, output, _ = run(tmp_path, ideal_line(**{f"scale{stage}": value for stage, value in scales.items()}))
    assert found["stage_spread"] == [pytest.approx(spread(scales), abs=0.01)] * 2, output[-2000:]
    assert found["fast_stage2"][0] == pytest.approx(scales[2] * STAGE, rel=0.02)
    assert found["fast_stage7"][0] == pytest.approx(scales[7] * STAGE, rel=0.02)


def test_tap_short_of_the_rail_fails(tmp_path):
    found, output, code = run(tmp_path, ideal_line(level4=0.8))
    assert code == 0
    assert "t4 does not swing rail to rail at the fast end, no figure is printed" in output
    assert not {"fast", "slow", "ratio", "stage_spread", "ripple"} & set(found)


def test_edges_too_close_for_the_taps_to_settle_fail(tmp_path):
    # t8 is still on its way when the falling edge starts, at the fast end
    found, output, _ = run(tmp_path, gap="6n")
    assert re.search(r"delay: t\d .* at the fast end, no figure is printed", output)
    assert not {"fast", "slow", "ratio", "stage_spread", "ripple"} & set(found)


def test_tap_that_never_switches_fails(tmp_path):
    found, output, _ = run(tmp_path, ideal_line(level4=0.3))
    assert "t4 crosses mid-rail 0 times at the fast end, no figure is printed" in output
    assert not {"fast", "slow", "ratio", "stage_spread", "ripple"} & set(found)


def test_line_without_its_stage_fails(tmp_path):
    line = IDEAL.read_text()
    start = line.index(".subckt eis_dl_stage")
    end = line.index(".ends eis_dl_stage") + len(".ends eis_dl_stage")
    found, output, code = run(tmp_path, line[:start] + line[end:])
    assert code != 0 or re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE)
    assert not {"fast", "slow", "ratio", "stage_spread", "ripple"} & set(found)


# Replica saturation margin

REPLICAS = """.subckt eis_delay_line vdd vss in vctrl t1 t2 t3 t4 t5 t6 t7 t8
XM0 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
XM1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XM2 vctrl vbp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
X7 vbp vctrl vss vss sky130_fd_pr__nfet_01v8
+ w=1 l=2
XM3 sn1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
.ends eis_delay_line
"""


# The tuning curve, outside CI through signoff/delay_line_curve.toml

spec_curve = importlib.util.spec_from_file_location("make_curve", decks.ROOT / "benches" / "delay_line" / "make_curve.py")
make_curve = importlib.util.module_from_spec(spec_curve)
spec_curve.loader.exec_module(make_curve)


def test_committed_curve_deck_is_the_generated_one():
    assert (decks.ROOT / "benches" / "delay_line" / "curve.sp").read_text() == make_curve.text()


def run_curve(tmp_path, line=None):
    cells = tmp_path / "cells.spice"
    cells.write_text(FOLLOWER.read_text() + (IDEAL.read_text() if line is None else line))
    text = decks.deck("delay_line/curve.sp", cells, params=PARAMS)
    assert text.count(STEP_LINE) == 1
    text = text.replace(STEP_LINE, ".param step_limit = 10p")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    found = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        found.setdefault(name, []).append(float(value))
    return found, output


def test_curve_of_a_known_line_by_hand(tmp_path):
    """An ideal stage's conductance falls as 1 / (VDD - vctrl), so the line's delay at each point
    is 8 x ln 2 x 100 fF / 100 uS x (VDD - vctrl) / 0.4 V: 5.55 ns at 0.4 V, 9.70 ns at 0.7 V."""
    found, output = run_curve(tmp_path)
    assert found.get("below_vdd") == pytest.approx([0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70]), output[-2000:]
    expected = [8 * STAGE * below / 0.4 for below in found["below_vdd"]]
    assert found["delay"] == [pytest.approx(value, rel=0.02) for value in expected]


def test_curve_of_a_line_that_never_switches_prints_no_delay(tmp_path):
    found, output = run_curve(tmp_path, ideal_line(level4=0.3))
    assert "delay" not in found, output[-2000:]
    assert "curve: t8 does not follow the input at 0.4 V below VDD" in output


def test_replica_fingers_are_the_nfets_from_vbp_on_vctrl():
    assert replica.replica_fingers(REPLICAS) == [("xm0", "sky130_fd_pr__nfet_01v8"), ("x7", "sky130_fd_pr__nfet_01v8")]


def test_replica_fingers_on_the_pieces_of_extracted_nets():
    pieces = REPLICAS.replace("XM0 vbp vctrl vss", "XM0 vbp__3 vctrl__1 vss__label0xt2")
    assert replica.replica_fingers(pieces) == [("xm0", "sky130_fd_pr__nfet_01v8"), ("x7", "sky130_fd_pr__nfet_01v8")]
    assert replica.replica_fingers(REPLICAS.replace("XM0 vbp", "XM0 vbpx")) == [("x7", "sky130_fd_pr__nfet_01v8")]


@pytest.mark.parametrize("text, message", [
    (REPLICAS.replace("eis_delay_line", "eis_other"), "no subcircuit eis_delay_line"),
    (REPLICAS.replace("XM0 vbp", "XM0 vbq").replace("X7 vbp", "X7 vbq"), "no NMOS of the line"),
    (REPLICAS.replace("XM2 vctrl vbp vss vss", "XM2 vctrl vbp w=1"), "device line without four nets"),
])
def test_replica_netlist_without_a_replica_fails(text, message):
    with pytest.raises(replica.ReplicaError, match=message):
        replica.replica_fingers(text)


def test_replica_margin_on_the_schematic_at_tt(tmp_path):
    if not LINE.is_file():
        raise AssertionError(f"{LINE} is not there (make all)")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {decks.library()} tt\n.temp 27\n.param vdd=1.8\n")
    fast, fast_current = replica.operating_point(LINE, header, tmp_path, 0.4)
    slow, slow_current = replica.operating_point(LINE, header, tmp_path, 0.7)
    assert len(fast) == len(slow) == len(replica.replica_fingers(LINE.read_text()))
    # less overdrive at the slow end leaves the replica more room and less current
    assert 0 < min(fast) < min(slow) < 1.8
    assert 0 < slow_current < fast_current


def test_replica_margin_of_a_failed_operating_point_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    line = tmp_path / "line.spice"
    line.write_text(REPLICAS)
    with pytest.raises(replica.ReplicaError, match="the operating point failed"):
        replica.operating_point(line, header, tmp_path, 0.4)
