* Delay line, tuning curve: the delay from in to t8 on a rising input edge at seven points of the control window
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

.control
let target = supply - 0.40
alter Vtarget dc = $&target
set below = 0.40
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc

.control
let target = supply - 0.45
alter Vtarget dc = $&target
set below = 0.45
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc

.control
let target = supply - 0.50
alter Vtarget dc = $&target
set below = 0.50
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc

.control
let target = supply - 0.55
alter Vtarget dc = $&target
set below = 0.55
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc

.control
let target = supply - 0.60
alter Vtarget dc = $&target
set below = 0.60
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc

.control
let target = supply - 0.65
alter Vtarget dc = $&target
set below = 0.65
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc

.control
let target = supply - 0.70
alter Vtarget dc = $&target
set below = 0.70
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc
.end
