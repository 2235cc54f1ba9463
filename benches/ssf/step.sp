* Super source follower, overshoot for a 10 mV falling step on the input at the window point
Vdd vdd 0 {vdd}
.include $ROOT/benches/ssf/reference.inc
Iref vdd ibias {iref*ibias_scale}
Xdut vdd 0 in out ibias eis_ssf
Cload out 0 {cload}
Vin in step dc 0
Vstep step 0 dc 0 pwl(0 0 20n 0 20.1n -10m)
Vtarget target 0 {vdd-below_vdd}
.include $ROOT/benches/ssf/servo.inc
.control
if $?servo_failed
  quit
end
set start = "$&v(out)"
tran 0.05n 300n 0 0.05n
let settled = v(out)[length(v(out)) - 1]
let change = settled - $start
let lowest = vecmin(v(out))
let overshoot = (lowest - settled) / change
echo "step = $&change"
echo "overshoot = $&overshoot"
.endc
.end
