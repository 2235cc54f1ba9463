* Delay line, gain: slope of the delay from in to t8 against vctrl at one point of the control window
.param edge_gap = 60n
.param step_limit = 100p
* vctrl is moved this far either side of the point
.param gain_step = 10m
.csparam step_limit = {step_limit}
.csparam stop_edge = {1n + edge_gap}
.csparam supply = {vdd}
.csparam point_below = {below_vdd}
.csparam gain_step = {gain_step}
Vdrive drive 0 pulse({vdd} 0 1n 20p 20p {edge_gap} {4*edge_gap})
.include $ROOT/benches/ssf/reference.inc
.include $ROOT/benches/delay_line/line.inc

* At the point
.control
let target = supply - point_below
alter Vtarget dc = $&target
let shown = point_below
set below = "$&shown"
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc
.control
set delay_point = "$&delay"
.endc

* vctrl one step higher
.control
let target = supply - point_below + gain_step
alter Vtarget dc = $&target
let shown = point_below - gain_step
set below = "$&shown"
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc
.control
set delay_high = "$&delay"
.endc

* vctrl one step lower
.control
let target = supply - point_below - gain_step
alter Vtarget dc = $&target
let shown = point_below + gain_step
set below = "$&shown"
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/curve_point.inc

* The gain is d(delay)/d(vctrl), negative, because a higher vctrl starves the line less.
.control
let gain = ($delay_high - delay) / (2 * gain_step)
let point_delay = $delay_point
echo "point_delay = $&point_delay"
echo "gain = $&gain"
.endc
.end
