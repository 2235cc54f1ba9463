import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import delay_line_curve as curve  # noqa: E402

BELOW = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]


def log(pairs, noise="Note: something\n"):
    return noise + "".join(f"below_vdd = {below}\ndelay = {delay!r}\n" for below, delay in pairs)


def test_a_run_of_seven_points():
    pairs = [(below, 1e-8 * below) for below in BELOW]
    assert curve.read_log(log(pairs)) == pairs


@pytest.mark.parametrize("pairs, message", [
    ([(below, 1e-9) for below in BELOW[:6]], "6 window points and 6 delays"),
    ([(below, 1e-9) for below in BELOW] + [(0.75, 1e-9)], "8 window points"),
    ([(below, -1e-9 if below == 0.5 else 1e-9) for below in BELOW], "not positive"),
    ([(below, 1e-9) for below in reversed(BELOW)], "do not run from 0.4 to 0.7 V"),
    ([(below + 0.05, 1e-9) for below in BELOW], "do not run from 0.4 to 0.7 V"),
])
def test_a_bad_run_fails(pairs, message):
    with pytest.raises(curve.CurveError, match=message):
        curve.read_log(log(pairs))


def test_a_garbled_value_fails():
    text = log([(below, 1e-9) for below in BELOW]).replace("delay = 1e-09", "delay = 1e-0x9", 1)
    with pytest.raises(curve.CurveError, match="cannot read"):
        curve.read_log(text)


def test_an_empty_log_fails():
    with pytest.raises(curve.CurveError, match="0 window points"):
        curve.read_log("")
