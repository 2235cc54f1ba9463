"""Write benches/delay_line/curve.sp, the tuning curve at seven points of the control window."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
POINTS = [round(0.40 + 0.05 * index, 2) for index in range(7)]  # V below VDD

HEAD = """* Delay line, tuning curve: the delay from in to t8 on a rising input edge at seven points of the control window
* Written by benches/delay_line/make_curve.py. The follower's servo sets vctrl from 0.40 to 0.70 V below
* VDD in steps of 0.05 V. Outside CI: doc/delay_line_curve.py runs it through signoff/delay_line_curve.toml.
.param edge_gap = 60n
.param step_limit = 100p
.csparam step_limit = {step_limit}
.csparam stop_edge = {1n + edge_gap}
.csparam supply = {vdd}
Vdrive drive 0 pulse({vdd} 0 1n 20p 20p {edge_gap} {4*edge_gap})
.include $ROOT/benches/ssf/reference.inc
.include $ROOT/benches/delay_line/line.inc
"""

POINT = """
.control
let target = supply - {below:.2f}
alter Vtarget dc = $&target
set below = {below:.2f}
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc
"""


def text():
    return HEAD + "".join(POINT.format(below=below) for below in POINTS) + ".end\n"


if __name__ == "__main__":
    (HERE / "curve.sp").write_text(text())
    print(f"wrote {HERE / 'curve.sp'}")
