import re

import pytest

import decks

NETLIST = decks.ROOT / "build" / "schematic" / "tb_eis_ssf.spice"
PARAMETER_LINE = ".param vdd=1.8 iref=5u vin=0.771"

# From signoff run signoff/ssf.toml at commit 7d8a469 (spec/values.csv), extracted netlist at tt,
# out 0.7 V below VDD and 1.2 of the reference: input level and gain at that point.
SIGNED_OFF_VIN = 0.608088
SIGNED_OFF_GAIN = 0.987966
BELOW_VDD = 0.7
REFERENCE = "6u"

# The schematic and the extracted netlist differ by 0.4 mV in input level and 1.3e-5 in gain at this
# point. The reference at nominal instead of 1.2 moves the output by 12 mV, which 3 mV still sees.
LEVEL_TOLERANCE = 3e-3
GAIN_TOLERANCE = 2e-3


def bench_text(reference, vin, netlist=NETLIST):
    """The netlisted testbench with its own parameter line set to another reference and input level."""
    if not netlist.is_file():
        raise AssertionError(f"{netlist} is not there (make all)")
    text = netlist.read_text()
    if text.count(PARAMETER_LINE) != 1:
        raise AssertionError(f"{netlist} does not hold the line {PARAMETER_LINE!r} once")
    return text.replace(PARAMETER_LINE, f".param vdd=1.8 iref={reference} vin={vin}")


def simulate(tmp_path, reference, vin):
    found = decks.run(tmp_path, bench_text(reference, vin), "tb_eis_ssf")
    return {name: values[-1] for name, values in found.items()}


def test_the_testbench_holds_what_a_user_starts_from():
    text = NETLIST.read_text()
    for pattern in (r"^x1 vdd GND in out ibias eis_ssf$", r"^Iref vdd ibias \{iref\}$", r"^Cload out GND 2p ",
                    r"^Vdd vdd GND dc \{vdd\}$", r"^Vin in GND dc \{vin\} ac 1$",
                    r"^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$",
                    r"^\.subckt eis_ssf vdd vss in out ibias$"):
        assert re.search(pattern, text, re.MULTILINE), pattern


def test_signed_off_point_gives_its_gain_and_output_level(tmp_path):
    found = simulate(tmp_path, REFERENCE, SIGNED_OFF_VIN)
    assert found["below_vdd"] == pytest.approx(BELOW_VDD, abs=LEVEL_TOLERANCE)
    assert found["gain"] == pytest.approx(SIGNED_OFF_GAIN, abs=GAIN_TOLERANCE)


def test_nominal_reference_moves_the_output_past_the_tolerance(tmp_path):
    found = simulate(tmp_path, "5u", SIGNED_OFF_VIN)
    assert abs(found["below_vdd"] - BELOW_VDD) > LEVEL_TOLERANCE


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="make all"):
        bench_text(REFERENCE, SIGNED_OFF_VIN, tmp_path / "tb_eis_ssf.spice")


def test_a_netlist_without_its_parameter_line_fails(tmp_path):
    netlist = tmp_path / "tb_eis_ssf.spice"
    netlist.write_text(NETLIST.read_text().replace(PARAMETER_LINE, ".param vdd=1.8 iref=5u"))
    with pytest.raises(AssertionError, match="does not hold the line"):
        bench_text(REFERENCE, SIGNED_OFF_VIN, netlist)
