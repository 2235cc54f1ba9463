import itertools
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402
import crossings_table  # noqa: E402

VALUES = {"gain": 0.99, "rout_corners": 50.0, "pm": 55.0, "bw": 30e6, "idd_corners": 80e-6, "input_level": 0.3,
          "startup": 1e-7, "psrr": 28.0}
HEADER = "row,where,value,unit,netlist"


def record(row, corner, below, scale, value):
    return f"{row},{corner} below_vdd={below} cload=2p ibias_scale={scale},{value!r},x,layout"


def values_file(tmp_path, order=1, extra=()):
    """Two corners, each row 1 % apart between the four window points; order -1 lists them backwards."""
    lines = []
    for corner, below, scale in itertools.product(("tt", "ss_cold"), (0.4, 0.7), (0.8, 1.2)):
        step = (below == 0.7) + 2 * (scale == 1.2)
        for row, value in VALUES.items():
            lines.append(record(row, corner, below, scale, value * (1 + 0.01 * step)))
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER] + lines[::order] + list(extra)) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_window_points_in_either_order(tmp_path, order):
    worst = crossings_table.worst_by_corner(values_file(tmp_path, order))
    for row, _, _, _, lowest in crossings_table.COLUMNS:
        expected = VALUES[row] * (1 if lowest else 1.03)
        assert worst[row]["tt"] == pytest.approx(expected)
        assert worst[row]["ss_cold"] == pytest.approx(expected)


def test_samples_are_left_out(tmp_path):
    sample = record("rout_corners", "tt", 0.4, 1.2, 500.0).replace(" ibias_scale=1.2", " ibias_scale=1.2 sample 3")
    worst = crossings_table.worst_by_corner(values_file(tmp_path, extra=[sample]))
    assert worst["rout_corners"]["tt"] == pytest.approx(51.5)


def test_table_by_hand(tmp_path):
    text = crossings_table.table(crossings_table.worst_by_corner(values_file(tmp_path)), "a run")
    lines = text.splitlines()
    assert lines[0] == ".. Written by tools/crossings_table.py from a run; do not edit."
    tt = lines.index("   * - tt")
    assert lines[tt + 1:tt + 9] == ["     - 0.9900", "     - 51.5", "     - 55.0", "     - 30.0", "     - 82.4",
                                    "     - 0.300", "     - 0.103", "     - 28.0"]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("0.99,", "nan-ish,", 1), "is not a number"),
    (lambda text: text.replace(HEADER, "row,place,value"), "no row, where and value columns"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("psrr")), "no values of psrr"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pm,ss_cold")),
     "row pm has no value at ss_cold"),
])
def test_garbled_values_fail(tmp_path, damage, message):
    path = values_file(tmp_path)
    path.write_text(damage(path.read_text()))
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.table(crossings_table.worst_by_corner(path), "a run")


def test_missing_values_fail(tmp_path):
    assert crossings_table.main([str(tmp_path / "none.csv"), "--run", "x", "--out", str(tmp_path / "t.rst")]) == 1
    assert not (tmp_path / "t.rst").exists()


@pytest.mark.parametrize("name", ["ssf", "delay_line"])
def test_crossings_cover_every_combination_once(name):
    config = tomllib.loads((ROOT / "signoff" / f"{name}_crossings.toml").read_text())
    assert config["include"] == f"signoff/{name}.toml"
    run = [crossings.conditions(corner) for corner in crossings.existing(f"signoff/{name}_crossings.toml")]
    assert len(run) == len(set(run))
    wanted = {(process, vdd, temp, passives, passives)
              for process, temp, vdd, passives in itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40, 125),
                                                                    (1.62, 1.98), ("low", "high"))}
    wanted |= {("sf", 1.8, 27, "typical", "typical"), ("fs", 1.8, 27, "typical", "typical")}
    assert wanted <= set(run)


@pytest.mark.parametrize("name", ["ssf", "delay_line"])
def test_committed_crossings_configuration_is_the_generated_one(name):
    assert (ROOT / "signoff" / f"{name}_crossings.toml").read_text() == crossings.text(name)


@pytest.mark.parametrize("argv", [["x", "nokit_block"], ["x", "ssf", "delay_line"]])
def test_crossings_refuse_an_unknown_or_second_block(argv, capsys):
    assert crossings.main(argv) == 2
    assert "usage" in capsys.readouterr().err


# The delay line's table

LINE_VALUES = {"reach_fast": 4e-9, "reach_slow": 8e-9, "tuning": 2.0, "stage_spread_corners": 0.05, "ripple": 2e-3,
               "replica_fast": 0.2}


def line_values_file(tmp_path, order=1):
    """Two corners; the spread, ripple and replica margin come twice, 10 % apart: the least margin is worst."""
    lines = []
    for corner in ("tt", "ss_cold"):
        for row, value in LINE_VALUES.items():
            ends = (value, value * 1.1) if row in ("stage_spread_corners", "ripple", "replica_fast") else (value,)
            for end in ends[::order]:
                lines.append(f"{row},{corner} tap_load=10f,{end!r},x,layout")
    lines.append("stage_spread_corners,tt tap_load=10f sample 4,0.9,1,layout")
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER] + lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_line_table_by_hand_in_either_order(tmp_path, order):
    columns = crossings_table.LINE_COLUMNS
    text = crossings_table.table(crossings_table.worst_by_corner(line_values_file(tmp_path, order), columns),
                                 "a run", columns)
    lines = text.splitlines()
    tt = lines.index("   * - tt")
    assert lines[tt + 1:tt + 7] == ["     - 4.000", "     - 8.000", "     - 2.000", "     - 0.055", "     - 2.20",
                                    "     - 200"]


def test_line_table_command_writes_its_own_file(tmp_path):
    out = tmp_path / "t.rst"
    assert crossings_table.main([str(line_values_file(tmp_path)), "--run", "x", "--block", "delay_line",
                                 "--out", str(out)]) == 0
    assert "     - ratio" in out.read_text()
