import pytest

import decks
from eisbufferlib.sizing import ssf
from test_ssf_prediction import NETLIST, TYPICAL

RAMP_LINE = ".param ramp = 1u"
LIMITS = ssf.limits_path(ssf.SIGNOFF_PATH, ssf.read_toml(ssf.SIGNOFF_PATH, "sign-off configuration"))
STARTUP = ssf.spec_rows(LIMITS)["startup"]


def startup(tmp_path, ramp_line=RAMP_LINE):
    """The start-up deck at tt, the highest reference scale, also printing ibias and vdd at the first time point."""
    at = STARTUP["at"]
    text = decks.deck("ssf/startup.sp", NETLIST, TYPICAL.process, TYPICAL.temp,
                      dict(vdd=TYPICAL.vdd, below_vdd=at["below_vdd"], ibias_scale=max(at["ibias_scale"]),
                           cload=at["cload"]))
    assert text.count(RAMP_LINE) == 1
    text = text.replace(RAMP_LINE, ramp_line)
    text = text.replace('echo "final = $&reached"', 'echo "final = $&reached"\n'
                        'let ibias_start = v(ibias)[0]\necho "ibias_start = $&ibias_start"\n'
                        'let vdd_start = v(vdd)[0]\necho "vdd_start = $&vdd_start"')
    found = decks.run(tmp_path, text)
    return {name: values[-1] for name, values in found.items()}


def test_no_reference_flows_while_vdd_is_zero(tmp_path):
    found = startup(tmp_path)
    assert found["vdd_start"] == 0
    assert abs(found["ibias_start"]) < 1e-3
    assert found["settle"] < STARTUP["max"]
    assert found["final"] == pytest.approx(TYPICAL.vdd - STARTUP["at"]["below_vdd"], abs=1e-3)


def test_measure_point_follows_the_ramp(tmp_path):
    # Measured from a fixed 0.9 us, a 10 us ramp would read over 8 us.
    assert startup(tmp_path, ".param ramp = 10u")["settle"] < 1e-6


def test_deck_without_a_ramp_fails(tmp_path):
    with pytest.raises(AssertionError):
        startup(tmp_path, "")
