import pytest

import decks
from eisbufferlib.sizing import ssf

ROOT = decks.ROOT
NETLIST = ROOT / "build" / "schematic" / "eis_ssf.spice"
SPECIFICATION = ssf.load_specification()
CORNERS = ssf.load_corners()
TYPICAL = ssf.find_corner(CORNERS, "tt")
NEAR, FAR = min(SPECIFICATION.window), max(SPECIFICATION.window)
LOW, HIGH = min(SPECIFICATION.scales), max(SPECIFICATION.scales)

# tt and the skewed crossings at the nominal reference, and the two points where the crossings
# run found the output resistance and the input level worst
CASES = [(name, below, 1.0) for name in ("tt", "fs_hot_1v62_rhigh", "sf_cold_1v62_rhigh", "fs_cold_1v98_rhigh")
         for below in SPECIFICATION.window]
CASES += [("fs_hot_1v62_rhigh", FAR, LOW), ("sf_cold_1v62_rhigh", FAR, HIGH)]

# A fifth of the 50 mV that the input level must keep above its row
INPUT_TOLERANCE = 0.01


def bench_deck(bench, below, scale=1.0, corner=TYPICAL):
    """A bench of benches/ssf at the corner's process, temperature and supply on the built schematic netlist.

    The deck takes the process section with its nominal passives. Cc and Rz do not enter the predicted
    gain, output resistance or input level, and their corners barely move the simulated ones at DC and
    100 kHz."""
    return decks.deck(f"ssf/{bench}.sp", NETLIST, corner.process, corner.temp,
                      dict(vdd=corner.vdd, below_vdd=below, ibias_scale=scale, cload=SPECIFICATION.cload))


def simulate(tmp_path, bench, below, scale=1.0, corner=TYPICAL):
    found = decks.run(tmp_path / f"{bench}_{below}_{scale}", bench_deck(bench, below, scale, corner))
    return {name: values[-1] for name, values in found.items()}


def predicted(corner, below, scale):
    point = ssf.operating_point(ssf.GmTable.read(), ssf.Passives.read(), ssf.load_sizes(), SPECIFICATION, corner,
                                below, scale)
    return ssf.figures(point, SPECIFICATION)


@pytest.mark.parametrize("name, below, scale", CASES)
def test_gain_rout_and_input_level_agree_with_the_schematic(tmp_path, name, below, scale):
    corner = ssf.find_corner(CORNERS, name)
    expected = predicted(corner, below, scale)
    gain = simulate(tmp_path, "ac", below, scale, corner)["gain"]
    rout = simulate(tmp_path, "zout", below, scale, corner)["rout"]
    vin = simulate(tmp_path, "op", below, scale, corner)["vin"]
    assert abs(expected.gain_sinks - gain) <= 0.02, (expected.gain_sinks, gain)
    assert abs(expected.rout_sinks / rout - 1) <= 0.3, (expected.rout_sinks, rout)
    assert abs(expected.point.input_level - vin) <= INPUT_TOLERANCE, (expected.point.input_level, vin)
