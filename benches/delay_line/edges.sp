* Delay line, tap edges: 10 to 90 % rise and fall time of every tap at one point of the control window
.param edge_gap = 60n
.param step_limit = 100p
.csparam edge_gap = {edge_gap}
.csparam step_limit = {step_limit}
.csparam supply = {vdd}
.csparam point_below = {below_vdd}
Vdrive drive 0 pulse({vdd} 0 1n 20p 20p {edge_gap} {4*edge_gap})
.include $ROOT/benches/ssf/reference.inc
.include $ROOT/benches/delay_line/line.inc

.control
let target = supply - point_below
alter Vtarget dc = $&target
.endc
.include $ROOT/benches/ssf/servo.inc

.control
if $?servo_failed
  quit
end
let stop = 1n + 2 * edge_gap
set stop_time = "$&stop"
set step_time = "$&step_limit"
tran 5p $stop_time 0 $step_time
let low = 0.1 * supply
let high = 0.9 * supply

* One rising and one falling edge at every tap, all measured before any is printed
let rises = vector(8)
let falls = vector(8)
foreach k 1 2 3 4 5 6 7 8
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v(t$k) val=$&low rise=1 targ v(t$k) val=$&high rise=1
  meas tran fall_time trig v(t$k) val=$&high fall=1 targ v(t$k) val=$&low fall=1
  if rise_time <= 0 or fall_time <= 0
    echo "edges: t$k does not swing from 10 to 90 % of VDD and back, no figure is printed"
    quit
  end
  let rises[$k - 1] = rise_time
  let falls[$k - 1] = fall_time
end

* The slowest tap of each edge. signoff keeps one of equal values printed at one point,
* so the eight taps are not printed under one name.
let rise = vecmax(rises)
let fall = vecmax(falls)
foreach k 1 2 3 4 5 6 7 8
  if rises[$k - 1] = rise
    set rise_tap = $k
  end
  if falls[$k - 1] = fall
    set fall_tap = $k
  end
end
echo "rise = $&rise"
echo "rise_tap = $rise_tap"
echo "fall = $&fall"
echo "fall_tap = $fall_tap"
.endc
.end
