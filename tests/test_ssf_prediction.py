import pytest

import decks
from eisbufferlib.sizing import ssf

ROOT = decks.ROOT
NETLIST = ROOT / "build" / "schematic" / "eis_ssf.spice"
SPECIFICATION = ssf.load_specification()
TYPICAL = ssf.find_corner(ssf.load_corners(), "tt")


def bench_deck(bench, below, scale=1.0):
    """A bench of benches/ssf at tt on the built schematic netlist."""
    return decks.deck(f"ssf/{bench}.sp", NETLIST, TYPICAL.process, TYPICAL.temp,
                      dict(vdd=TYPICAL.vdd, below_vdd=below, ibias_scale=scale, cload=SPECIFICATION.cload))


def simulate(tmp_path, bench, below):
    found = decks.run(tmp_path / f"{bench}_{below}", bench_deck(bench, below))
    return {name: values[-1] for name, values in found.items()}


def predicted(below):
    point = ssf.operating_point(ssf.GmTable.read(), ssf.Passives.read(), ssf.load_sizes(), SPECIFICATION, TYPICAL,
                                below, 1.0)
    return ssf.figures(point, SPECIFICATION)


@pytest.mark.parametrize("below", SPECIFICATION.window)
def test_gain_and_rout_agree_with_the_schematic_at_tt(tmp_path, below):
    expected = predicted(below)
    gain = simulate(tmp_path, "ac", below)["gain"]
    rout = simulate(tmp_path, "zout", below)["rout"]
    assert abs(expected.gain_sinks - gain) <= 0.02, (expected.gain_sinks, gain)
    assert abs(expected.rout_sinks / rout - 1) <= 0.3, (expected.rout_sinks, rout)
