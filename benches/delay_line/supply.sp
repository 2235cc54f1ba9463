* Delay line, running on a 100 MHz clock: average supply current and the capacitance at vctrl
.param step_limit = 100p
.param settle = 100n
.param window = 100n
* A 10 MHz sine on the follower's input, so the window holds one of its periods and ten clock periods
.param wobble = 10meg
.param wobble_amplitude = 20m
.csparam step_limit = {step_limit}
.csparam supply = {vdd}
.csparam point_below = {below_vdd}
.csparam window_start = {settle}
.csparam window_end = {settle + window}
.csparam wobble = {wobble}
.include $ROOT/benches/ssf/reference.inc

* Follower on vctrl with its 2 pF load, as in line.inc, with the sine in series with its input
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Xssf vdd 0 control_in out ibias eis_ssf
Cvctrl out 0 2p
Vin control_in sine 0
Vsine sine 0 sin(0 {wobble_amplitude} {wobble})
Vtarget target 0 {vdd-0.4}

* The line has its own supply, and its vctrl is reached through Vsense, so that both
* currents are the line's alone. The input stage and the loads stay on vdd and out.
Vline line_vdd 0 {vdd}
Vsense out vctrl 0
Vdrive drive 0 pulse({vdd} 0 1n 100p 100p 4.9n 10n)
Xdrive drive in out xdut.vbp vdd 0 eis_dl_stage
Cin in 0 {tap_load}
Xdut line_vdd 0 in vctrl t1 t2 t3 t4 t5 t6 t7 t8 eis_delay_line
Ct1 t1 0 {tap_load}
Ct2 t2 0 {tap_load}
Ct3 t3 0 {tap_load}
Ct4 t4 0 {tap_load}
Ct5 t5 0 {tap_load}
Ct6 t6 0 {tap_load}
Ct7 t7 0 {tap_load}
Ct8 t8 0 {tap_load}

.control
let target = supply - point_below
alter Vtarget dc = $&target
.endc
.include $ROOT/benches/ssf/servo.inc

.control
if $?servo_failed
  quit
end
set step_time = "$&step_limit"
set start_time = "$&window_start"
set end_time = "$&window_end"
tran 5p $end_time 0 $step_time
let half = supply / 2

* The last tap must follow the clock through the window. A tap that crosses mid-rail right at
* the window's start crosses again at its end, so 21 crossings pass too.
let high = v(t8) gt half
let inside = time ge window_start
let last = length(high) - 1
let before = last - 1
let moved = abs(high[1,last] - high[0,before]) * inside[1,last]
let crossings = mean(moved) * length(moved)
if crossings < 19.5 or crossings > 21.5
  echo "supply: t8 crosses mid-rail $&crossings times in the window, not 20, no figure is printed"
  quit
end

* Current from the line's supply, and the sine's quadrature parts of v(vctrl) and of the
* current into vctrl, over the window
let omega = 2 * pi * wobble
let in_phase = sin(omega * time)
let quadrature = cos(omega * time)
let line_current = -i(Vline)
let control_current = i(Vsense)
let v_sin = v(vctrl) * in_phase
let v_cos = v(vctrl) * quadrature
let i_sin = control_current * in_phase
let i_cos = control_current * quadrature
meas tran line_average avg line_current from=$start_time to=$end_time
meas tran vs integ v_sin from=$start_time to=$end_time
meas tran vc integ v_cos from=$start_time to=$end_time
meas tran is integ i_sin from=$start_time to=$end_time
meas tran ic integ i_cos from=$start_time to=$end_time

* C = Im(I / V) / omega; the window's length cancels
let capacitance = (ic * vs - is * vc) / (omega * (vs * vs + vc * vc))
let conductance = (is * vs + ic * vc) / (vs * vs + vc * vc)
let amplitude = 2 * sqrt(vs * vs + vc * vc) / (window_end - window_start)
echo "current = $&line_average"
echo "capacitance = $&capacitance"
echo "conductance = $&conductance"
echo "amplitude = $&amplitude"
.endc
.end
