import importlib.util
import json
import math
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("ssf_datasheet", ROOT / "doc" / "ssf_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

ROWS = [
    {"name": "gain", "min": 0.85, "unit": "V/V", "about": "gain", "at": {"cload": "2p"}},
    {"name": "idd", "max": 100e-6, "unit": "A", "about": "supply current", "at": {"cload": "2p"}},
    {"name": "level", "min": 0.1, "max": 1.0, "unit": "V", "about": "input level", "at": {"cload": "2p"}},
    {"name": "psrr", "min": 30, "unit": "dB", "about": "supply rejection", "stretch": True, "at": {"cload": "2p"}},
]
EXPECTED_WORST = {
    "gain": (0.9, "tt below_vdd=0.4 cload=2p ibias_scale=0.8"),
    "idd": (9e-05, "ff_cold below_vdd=0.4 cload=2p ibias_scale=1.2"),
    # 0.02 of room under its max against 0.5 of its min over the other one
    "level": (0.98, "ss_cold below_vdd=0.4 cload=2p ibias_scale=0.8"),
    "psrr": (26.3, "tt below_vdd=0.7 cload=2p ibias_scale=0.8"),
}


CIN = {"name": "cin", "unit": "F", "stretch": True, "at": {"below_vdd": [0.4, 0.7], "cload": "2p",
                                                           "ibias_scale": [0.8, 1.2]}}


def table_rows(text):
    """Cells of each row of a list-table."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


# Worst figure of each row

@pytest.mark.parametrize("case", ["datasheet_values.csv", "datasheet_values_reversed.csv"])
def test_worst_in_both_orders(case):
    values = datasheet.read_values(CASES / case)
    for row in ROWS:
        value, where, _, _ = datasheet.worst(row, values)
        assert (value, where) == EXPECTED_WORST[row["name"]], row["name"]


def test_table_cells_and_status():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    rows = table_rows(datasheet.specification_table(ROWS, values))
    assert rows[0] == ["figure", "limit", "worst", "corner", "point", "status"]
    assert rows[1] == ["gain", "at least 0.85 V/V", "0.9 V/V", "``tt``", "0.4 V below VDD, 0.8 of the reference", "met"]
    assert rows[2] == ["supply current", "at most 100 uA", "90 uA", "``ff_cold``",
                       "0.4 V below VDD, 1.2 of the reference", "met"]
    assert rows[3][1:3] == ["at least 0.1 V and at most 1 V", "0.98 V"]
    assert rows[4][5] == "missed (stretch row)"


def test_a_row_without_values_fails():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(datasheet.DatasheetError, match="no value of row rout"):
        datasheet.worst({"name": "rout", "max": 100}, values)


def test_a_row_the_configuration_lacks_fails():
    # The case file's rows are not those of signoff/ssf.toml.
    with pytest.raises(datasheet.DatasheetError, match="rows the configuration lacks: level"):
        datasheet.tables(CASES / "datasheet_values.csv")


# Printed rows per corner and point

@pytest.mark.parametrize("case", ["datasheet_values.csv", "datasheet_values_reversed.csv"])
def test_input_table_in_both_orders(case):
    values = datasheet.read_values(CASES / case)
    rows = table_rows(datasheet.input_table(CIN, values, ["tt", "ss_hot"]))
    assert rows[0] == ["corner", "0.4 V below VDD, 0.8 of the reference (fF)", "0.4 V below VDD, 1.2 of the reference (fF)",
                       "0.7 V below VDD, 0.8 of the reference (fF)", "0.7 V below VDD, 1.2 of the reference (fF)"]
    assert rows[1] == ["``tt``", "17.57", "17.66", "18.03", "17.82"]
    assert rows[2] == ["``ss_hot``", "19", "19.5", "21", "20.5"]


def test_input_table_of_a_negative_conductance():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    rows = table_rows(datasheet.input_table(dict(CIN, name="gin", unit="S"), values, ["tt"]))
    assert rows[0][1] == "0.4 V below VDD, 0.8 of the reference (uS)"
    assert rows[1] == ["``tt``", "-0.1054", "-0.106", "-0.1082", "-0.1069"]


def test_a_missing_input_figure_fails():
    values = datasheet.read_values(CASES / "datasheet_values_missing_cin.csv")
    with pytest.raises(datasheet.DatasheetError,
                       match="no value of row cin at ss_hot, 0.7 V below VDD, 1.2 of the reference"):
        datasheet.input_table(CIN, values, ["tt", "ss_hot"])


def test_a_corner_the_run_lacks_fails():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(datasheet.DatasheetError, match="no value of row cin at ff_cold"):
        datasheet.input_table(CIN, values, ["tt", "ff_cold"])


def test_a_repeated_input_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    path.write_text("\n".join(lines + [line for line in lines if line.startswith("cin,tt")][:1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="two values"):
        datasheet.input_table(CIN, datasheet.read_values(path), ["tt"])


def test_printed_rows_are_kept_out_of_the_specification_table():
    assert set(datasheet.printed_rows()) == {"cin", "gin"}
    assert not {"cin", "gin"} & {row["name"] for row in datasheet.spec_rows()}


def test_a_row_without_a_limit_must_be_a_stretch_row(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "cin"\nfigure = "cin.cin"\n')
    with pytest.raises(datasheet.DatasheetError, match="spec row cin has no name or no limit"):
        datasheet.all_spec_rows(config)
    config.write_text('[[spec]]\nname = "cin"\nfigure = "cin.cin"\nstretch = true\n')
    assert list(datasheet.printed_rows(config)) == ["cin"]


# Naming the run

def test_an_unknown_commit_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text("{}")
    with pytest.raises(datasheet.DatasheetError, match="git rev-parse"):
        datasheet.run_name("0000000000000000000000000000000000000000", report)


def report_of(tmp_path, inputs):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "PASS", "inputs": inputs}))
    return report


BENCH = "benches/ssf/cin.sp"


def test_a_run_older_than_its_commit_fails(tmp_path):
    report = report_of(tmp_path, {BENCH: datasheet.committed_digest("HEAD", BENCH), "build/gds/eis_ssf.gds": "0"})
    os.utime(report, (0, 0))
    with pytest.raises(datasheet.DatasheetError, match="older than commit|design files differ"):
        datasheet.run_name("HEAD", report)


def test_a_run_of_other_files_than_the_commit_fails(tmp_path):
    report = report_of(tmp_path, {BENCH: "0" * 64})
    with pytest.raises(datasheet.DatasheetError, match=f"other files than commit HEAD holds: {BENCH}"):
        datasheet.run_name("HEAD", report)


def test_a_run_of_a_file_the_commit_lacks_fails(tmp_path):
    report = report_of(tmp_path, {"benches/ssf/nothing.sp": "0" * 64})
    with pytest.raises(datasheet.DatasheetError, match="benches/ssf/nothing.sp"):
        datasheet.run_name("HEAD", report)


@pytest.mark.parametrize("text", ["{}", '{"inputs": {}}', '{"inputs": []}', "garbled"])
def test_a_report_without_inputs_fails(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="no inputs"):
        datasheet.run_name("HEAD", report)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.check_report(tmp_path / "report.json")


# Missing and garbled input

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


def test_a_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="line 5: value '9e-O5' is not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header is None"),
    ("row,where,value,unit\n", "header is"),
    ("row,where,value,unit,netlist\n", "holds no values"),
    ("row,where,value,unit,netlist\ngain,tt,0.9,V/V\n", "4 fields"),
    ("row,where,value,unit,netlist\ngain,tt,nan,V/V,layout\n", "not finite"),
])
def test_a_broken_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


@pytest.mark.parametrize("where", ["", "below_vdd=0.4 tt", "tt below_vdd=0.4 sample"])
def test_a_garbled_point_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.point(where)


def test_a_datasheet_without_its_block_fails():
    with pytest.raises(datasheet.DatasheetError, match="exactly one block"):
        datasheet.replace_block("Title\n=====\n", "specification", "table")
    doubled = ".. generated run begin\n.. generated run end\n" * 2
    with pytest.raises(datasheet.DatasheetError, match="exactly one block"):
        datasheet.replace_block(doubled, "run", "text")


# Agreement of a plot's run with the sign-off run

@pytest.mark.parametrize("found, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
                                           (math.nan, False)])
def test_agreement_at_one_percent(found, passes):
    assert datasheet.agrees(found, 1.0) is passes


def test_no_agreement_with_a_zero_figure():
    assert not datasheet.agrees(0.0, 0.0)


# The committed datasheet against its committed inputs. The figures come from a sign-off run,
# which is not committed, so only the corners, the rows and their limits are compared here.

def test_committed_corner_table_is_the_configuration():
    text = datasheet.DATASHEET.read_text()
    expected = datasheet.corner_table(datasheet.ssf.load_corners(datasheet.CONFIG))
    assert datasheet.read_block(text, "corners") == expected


def test_committed_specification_rows_and_limits_are_the_configuration():
    committed = table_rows(datasheet.read_block(datasheet.DATASHEET.read_text(), "specification"))
    expected = [[row.get("about", row["name"]), datasheet.limit_text(row)] for row in datasheet.spec_rows()]
    assert [cells[:2] for cells in committed[1:]] == expected


def test_committed_input_table_has_every_corner():
    text = datasheet.DATASHEET.read_text()
    committed = table_rows(datasheet.read_block(text, "input"))
    corners = [f"``{name}``" for name in datasheet.ssf.load_corners(datasheet.CONFIG)]
    headers = [index for index, cells in enumerate(committed) if cells[0] == "corner"]
    assert len(headers) == len(datasheet.INPUT_ROWS)
    for start in headers:
        assert [cells[0] for cells in committed[start + 1:start + 1 + len(corners)]] == corners


def test_committed_datasheet_names_its_run():
    text = datasheet.DATASHEET.read_text()
    assert re.search(r"``signoff run signoff/ssf.toml`` at commit [0-9a-f]{7}", datasheet.read_block(text, "run"))
    assert re.search(r"``signoff run signoff/ssf.toml`` at commit [0-9a-f]{7}", datasheet.read_block(text, "figures"))
    figures = datasheet.read_block(text, "figures")
    for name in ("ac", "zout", "loop", "transfer", "idd"):
        assert f".. figure:: ssf_datasheet_{name}.png" in figures
        assert (ROOT / "doc" / f"ssf_datasheet_{name}.png").stat().st_size < 100_000
