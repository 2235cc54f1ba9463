import cmath
import importlib.util
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import decks
from test_ssf_prediction import NETLIST, ROOT, simulate

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("probe", ROOT / "benches" / "ssf" / "probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)

FINGERS = (CASES / "probe_fingers.spice").read_text()


def moved(text):
    """Names of the devices whose gate the probe moved."""
    return [line.split()[0] for line in text.splitlines() if len(line.split()) > 2
            and line.split()[2] == probe.PROBE_NET]


def sizes_with_m2(tmp_path, width, fingers=4):
    path = tmp_path / "sizes.toml"
    path.write_text(f'[m2]\nkind = "pfet_01v8"\nw = {width}\nl = 0.5\nfingers = {fingers}\n')
    return path


# Finding the fingers

def test_four_fingers_in_both_orders_are_moved():
    text, count, total = probe.insert_probe(FINGERS)
    assert count == 4 and total == pytest.approx(12)
    assert sorted(moved(text)) == ["X0", "X1", "XM2_1", "XM2_2"]
    assert ".subckt eis_ssf vdd vss in out ibias x loop_probe" in text


def test_fingers_on_pieces_of_x_break_at_the_first_piece():
    text, count, total = probe.insert_probe((CASES / "probe_fingers_rc.spice").read_text())
    assert count == 4 and total == pytest.approx(12)
    assert sorted(moved(text)) == ["X1", "X13", "X20", "X21"]
    assert ".subckt eis_ssf vdd vss in out ibias x__a_1364_2544t17 loop_probe" in text
    assert "Rw7 x__a_1364_2544t17 x__a_1364_2544n11 12.5" in text


def test_a_net_that_only_begins_like_x_is_not_x():
    assert probe.on_net("x__a_1364_2544t17", "x") and probe.on_net("x__2", "x")
    assert not probe.on_net("x_2", "x") and not probe.on_net("xout__1", "x") and not probe.on_net("xx", "x")


def test_devices_that_are_not_m2_stay():
    text, _, _ = probe.insert_probe(FINGERS)
    for name in ("Xstray", "Xnmos", "XM1_1", "XM3_1", "XRz"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert probe.PROBE_NET not in line


def test_quoted_parameters_survive():
    text, _, _ = probe.insert_probe(FINGERS)
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in text


def test_a_missing_finger_fails_on_the_width():
    text = "\n".join(line for line in FINGERS.splitlines() if not line.startswith("XM2_2"))
    with pytest.raises(probe.ProbeError, match="add up to 9 um, M2 in the size table is 12 um"):
        probe.insert_probe(text)


@pytest.mark.parametrize("width, passes", [(2.971, True), (2.97, False), (3.03, True), (3.031, False)])
def test_width_sum_at_one_percent(tmp_path, width, passes):
    sizes = sizes_with_m2(tmp_path, width)
    if passes:
        assert probe.insert_probe(FINGERS, sizes)[1] == 4
    else:
        with pytest.raises(probe.ProbeError, match="add up to"):
            probe.insert_probe(FINGERS, sizes)


def test_no_matching_device_fails():
    text = "\n".join(line for line in FINGERS.splitlines()
                     if not re.match(r"(XM2_|X0 |X1 |\+)", line))
    with pytest.raises(probe.ProbeError, match="no PMOS has its gate on x"):
        probe.insert_probe(text)


@pytest.mark.parametrize("line, message", [
    ("XM2_5 out x vdd", "needs four nets and a model"),
    ("XM2_5 out x vdd vdd sky130_fd_pr__pfet_01v8 w=three l=0.5", "w 'three' is not a number"),
    ("XM2_5 out x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 stray", "cannot read parameter"),
    ("XM2_5 out x vdd vdd sky130_fd_pr__pfet_01v8 l=0.5", "has no w"),
    ("XM2_5 out x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2 mult=1", "m and mult differ"),
])
def test_garbled_device_line_fails(line, message):
    text = FINGERS.replace(".ends", line + "\n.ends")
    with pytest.raises(probe.ProbeError, match=message):
        probe.insert_probe(text)


def test_missing_cell_fails():
    with pytest.raises(probe.ProbeError, match="no complete .subckt eis_ssf"):
        probe.insert_probe(FINGERS.replace(".ends", ""))


def test_unreadable_size_table_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[m2\n")
    with pytest.raises(probe.ProbeError, match="cannot read M2's width"):
        probe.insert_probe(FINGERS, path)


def test_without_signoff_environment_it_refuses(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert probe.main() == 2


# The loop analysis

def known_loop(frequency):
    s = 2j * math.pi * frequency
    return 1e-3 * 10e3 / (1 + s * 10e3 * 1e-12) * 0.5e-3 * 5e3 / (1 + s * 5e3 * 0.7e-12)


def test_tian_analysis_against_a_loop_of_known_gain(tmp_path):
    deck = (CASES / "known_loop.sp").read_text()
    deck = deck.replace(".include tian.inc", f".include {ROOT / 'benches' / 'ssf' / 'tian.inc'}")
    (tmp_path / "known_loop.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    found = probe.figures(run.stdout + run.stderr)

    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(known_loop(middle)) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(known_loop(crossing)))
    assert found["ugf"] == pytest.approx(crossing, rel=0.01)
    assert found["pm"] == pytest.approx(margin, abs=0.5)


def two_pole_margin(damping):
    """Phase margin of the two-pole loop whose closed loop has this damping factor."""
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def overshoot_margin(overshoot):
    """Phase margin of the two-pole loop whose closed-loop step overshoots by this fraction."""
    if not 0 < overshoot < 1:
        raise ValueError(f"overshoot {overshoot} is outside (0, 1)")
    log = math.log(overshoot)
    return two_pole_margin(-log / math.sqrt(math.pi ** 2 + log ** 2))


def peaking_margin(peaking):
    """Phase margin of the two-pole loop whose closed loop peaks by this factor,
    from Mp = 1 / (2 zeta sqrt(1 - zeta^2))."""
    if not peaking > 1:
        raise ValueError(f"peaking {peaking} is not above 1, so the damping is not known")
    return two_pole_margin(math.sqrt((1 - math.sqrt(1 - 1 / peaking ** 2)) / 2))


@pytest.mark.parametrize("overshoot, margin", [(0.163, 51.6), (0.046, 65.2)])
def test_overshoot_margin_against_the_textbook_pairs(overshoot, margin):
    assert overshoot_margin(overshoot) == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("overshoot", [0.0, 1.0, -0.1])
def test_overshoot_margin_refuses_impossible_overshoot(overshoot):
    with pytest.raises(ValueError):
        overshoot_margin(overshoot)


@pytest.mark.parametrize("damping, margin", [(0.3, 33.3), (0.5, 51.8), (0.7, 65.2)])
def test_peaking_margin_against_the_textbook_pairs(damping, margin):
    peaking = 1 / (2 * damping * math.sqrt(1 - damping ** 2))
    assert peaking_margin(peaking) == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("peaking", [1.0, 0.9, float("nan")])
def test_peaking_margin_refuses_a_loop_without_peaking(peaking):
    with pytest.raises(ValueError):
        peaking_margin(peaking)


# The loop at the points where it is compared

LIMITS = ROOT / "signoff" / "ssf.limits.toml"
CONFIG = ROOT / "signoff" / "ssf.toml"
# The schematic netlist of make all, unless SSF_NETLIST names another, such as the extracted
# one that signoff run leaves in build/signoff/ssf/netlists.
LOOP_NETLIST = Path(os.environ.get("SSF_NETLIST", NETLIST)).resolve()
# tt as in the earlier checks, and the lowest margin of the sign-off run on the extracted block
POINTS = {"tt": ("tt", 0.55, 1.0), "worst": ("fs_cold_1v98_rhigh", 0.7, 1.2)}


def model_section(process, res="typical", cap="typical"):
    """The library's section of a process, with the passives of the corner in place of typical."""
    library = decks.library()
    text = library.read_text()
    match = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise AssertionError(f"{library} has no section {process}")
    body = match.group(1)
    nominal = {"low": "low", "typical": "nom", "high": "high"}
    body = body.replace("parameters_res_nom", f"parameters_res_{nominal[res]}")
    body = body.replace("parameters_cap_nom", f"parameters_cap_{nominal[cap]}")
    body = body.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return re.sub(r"^\.include (\S+)", lambda line: f".include {library.parent / line.group(1)}", body,
                  flags=re.MULTILINE)


def header_at(folder, name, below, scale):
    """A header as signoff writes it, at a corner of the specification or of its configuration and a window point."""
    table = tomllib.loads(LIMITS.read_text())
    corners = table["corner"] + tomllib.loads(CONFIG.read_text()).get("corner", [])
    corner = next((corner for corner in corners if corner["name"] == name), None)
    if corner is None:
        raise AssertionError(f"{LIMITS} and {CONFIG} have no corner {name}")
    load = next(row for row in table["spec"] if row["name"] == "pm")["at"]["cload"]
    header = Path(folder) / "header.spice"
    header.write_text(f"* {name}\n"
                      + model_section(corner["process"], corner.get("res", "typical"), corner.get("cap", "typical"))
                      + f".temp {corner['temp']}\n"
                      + f".param vdd={corner['vdd']} below_vdd={below} ibias_scale={scale} cload={load}\n")
    return header


def test_a_corner_the_specification_lacks_fails(tmp_path):
    with pytest.raises(AssertionError, match="no corner nokit"):
        header_at(tmp_path, "nokit", 0.55, 1.0)


def test_high_passives_replace_the_typical_ones(tmp_path):
    text = header_at(tmp_path, "ff_cold_rhigh", 0.7, 1.2).read_text()
    assert "parameters_fet_ff.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high__lin.spice" in text and "typical" not in text and "_nom" not in text
    assert ".temp -40\n" in text and "vdd=1.98 below_vdd=0.7 ibias_scale=1.2 cload=2p" in text


# A second simulation of the same loop: broken at M2's gates by a large inductor, which closes
# the loop at DC so that the servo finds the operating point, and driven through a large
# capacitor. M2's gates then hang on the driven side, so x gets a replica of them from the size
# table. Its drain follows out through a unity VCVS, so that Cgd sees the swing of x against out as
# M2's own does, while its drain current goes into the VCVS and not into out.
LC_BREAK = """* Loop gain of the super source follower, broken at M2's gates by an LC pair
.include {header}
.include loop_cells.spice
Vdd vdd 0 {{vdd}}
.include {root}/benches/ssf/reference.inc
Iref vdd ibias {{iref*ibias_scale}}
Xdut vdd 0 in out ibias x {probe} eis_ssf
Cload out 0 {{cload}}
Vin in 0 dc 0
Vtarget target 0 {{vdd-below_vdd}}
Lbreak x {probe} 1e9
Cdrive {probe} drive 1e9
Vdrive drive 0 dc 0 ac 1
{replica}
Ecopy copy 0 out 0 1
.include {root}/benches/ssf/servo.inc
.control
if $?servo_failed
  quit
end
ac dec 40 1k 10g
let loop = -v(x) / v({probe})
let loop_magnitude = mag(loop)
let loop_phase = 180 + cph(loop) * 180 / pi
meas ac crossing when loop_magnitude=1 fall=1
meas ac margin find loop_phase at=crossing
meas ac doubled when loop_magnitude=0.5 fall=1
meas ac halved when loop_magnitude=2 fall=1
echo "pm = $&margin"
echo "ugf = $&crossing"
echo "ugf_doubled = $&doubled"
echo "ugf_halved = $&halved"
.endc
.end
"""


def replica(sizes=probe.SIZES):
    """M2's fingers with the gate on x, the drain on copy and the source and body on vdd."""
    m2 = tomllib.loads(Path(sizes).read_text())["m2"]
    return "\n".join(f"Xreplica_{finger} copy x vdd vdd sky130_fd_pr__{m2['kind']} w={m2['w']} l={m2['l']}"
                     for finger in range(1, int(m2["fingers"]) + 1))


def test_the_replica_has_every_finger_of_m2():
    lines = replica(CASES / "ssf_sizes_m2_six_fingers.toml").splitlines()
    assert len(lines) == 6 and all(" copy x vdd vdd sky130_fd_pr__pfet_01v8 " in line for line in lines)


def lc_break(folder, header):
    text, _, _ = probe.insert_probe(LOOP_NETLIST.read_text())
    folder = Path(folder)
    folder.mkdir()
    (folder / "loop_cells.spice").write_text(text)
    (folder / "lc_break.sp").write_text(LC_BREAK.format(header=header, probe=probe.PROBE_NET, root=ROOT,
                                                       replica=replica()))
    run = subprocess.run(["ngspice", "-b", "lc_break.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = probe.figures(run.stdout + run.stderr)
    assert run.returncode == 0 and {"pm", "ugf", "ugf_doubled", "ugf_halved"} <= found.keys(), \
        (run.stdout + run.stderr)[-2000:]
    return found


def output_view(folder, header):
    """What benches/ssf/zpeak.sp prints at the point of the header."""
    title, *body = (ROOT / "benches" / "ssf" / "zpeak.sp").read_text().splitlines()
    text = "\n".join([title, f".include {header}", f".include {LOOP_NETLIST}"] + body).replace("$ROOT", str(ROOT))
    return {name: values[-1] for name, values in decks.run(folder, text + "\n").items()}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """The loop at a point by the probe, the LC break and the output impedance, each run once."""
    found = {}

    def at(point):
        if point not in found:
            name, below, scale = POINTS[point]
            folder = tmp_path_factory.mktemp(point)
            header = header_at(folder, name, below, scale)
            (folder / "loop").mkdir()
            margin, crossing, count, _ = probe.run(LOOP_NETLIST, header, folder / "loop")
            assert count == 4
            found[point] = dict(below=below, margin=margin, crossing=crossing,
                                lc=lc_break(folder / "lc_break", header), output=output_view(folder / "zpeak", header))
        return found[point]
    return at


@pytest.mark.parametrize("point", list(POINTS))
def test_probe_agrees_with_an_lc_break_of_the_loop(views, point):
    found = views(point)
    lc = found["lc"]
    print(f"{point}: probe {found['margin']:.2f} deg at {found['crossing'] / 1e6:.2f} MHz, "
          f"LC break {lc['pm']:.2f} deg at {lc['ugf'] / 1e6:.2f} MHz, "
          f"doubled {lc['ugf_doubled'] / 1e6:.1f} MHz, halved {lc['ugf_halved'] / 1e6:.1f} MHz")
    assert abs(found["margin"] - lc["pm"]) <= 2, (found["margin"], lc["pm"])
    assert found["crossing"] == pytest.approx(lc["ugf"], rel=0.05), (found["crossing"], lc["ugf"])

    # A swapped sense moves the margin by 180 degrees. The margin hardly moves with the loop's
    # gain, but the crossing does, so a loop off by a factor of 2 must fail on the crossing.
    for crossing in (lc["ugf_doubled"], lc["ugf_halved"]):
        assert crossing != pytest.approx(found["crossing"], rel=0.05), crossing


@pytest.mark.xfail(strict=True, reason="listed miss in tests/misses.md: with Cc split, the loop read from the "
                   "output impedance gives about 5 degrees less than the probe")
@pytest.mark.parametrize("point", list(POINTS))
def test_probe_agrees_with_the_loop_read_from_the_output_impedance(views, point):
    found = views(point)
    output = found["output"]
    print(f"{point}: probe {found['margin']:.2f} deg at {found['crossing'] / 1e6:.2f} MHz, "
          f"output {output['margin']:.2f} deg at {output['crossing'] / 1e6:.2f} MHz, "
          f"|Zout| peak {output['zpeak']:.0f} ohm, cout {output['cout'] * 1e12:.3f} pF, "
          f"closed-loop peaking {output['closed_peak']:.4f}, two-pole {peaking_margin(output['closed_peak']):.2f} deg")
    assert abs(found["margin"] - output["margin"]) <= 2, (found["margin"], output["margin"])
    assert found["crossing"] == pytest.approx(output["crossing"], rel=0.15), (found["crossing"], output["crossing"])
    for crossing in (found["lc"]["ugf_doubled"], found["lc"]["ugf_halved"]):
        assert crossing != pytest.approx(output["crossing"], rel=0.15), crossing


@pytest.mark.xfail(strict=True, reason="listed miss in tests/misses.md: the closed loop read from the output "
                   "peaks as a two-pole loop of a lower margin would")
def test_probe_margin_agrees_with_the_peaking_read_from_the_output_at_tt(views):
    found = views("tt")
    peaking = found["output"]["closed_peak"]
    assert abs(found["margin"] - peaking_margin(peaking)) <= 2, (found["margin"], peaking)


def test_probe_margin_agrees_with_the_step_overshoot_at_tt(views, tmp_path):
    found = views("tt")
    step = simulate(tmp_path, "step", found["below"])
    assert step["step"] == pytest.approx(-0.01, rel=0.05)
    assert abs(found["margin"] - overshoot_margin(step["overshoot"])) <= 6, (found["margin"], step["overshoot"])
