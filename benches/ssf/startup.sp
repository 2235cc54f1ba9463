* Super source follower, start-up: VDD ramps from 0 with the input held at its final servo level
.param ramp = 1u
.csparam ramp = {ramp}
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut vdd 0 in out ibias eis_ssf
Cload out 0 {cload}
Vin in 0 dc 0
Vtarget target 0 {vdd-below_vdd}

* Reference mirror from vdd
* The reference reaches ibias through kit PMOS from vdd, so it can flow only as the supply comes up.
* Its input sink falls to zero as its node nears ground, like a transistor sink out of saturation.
.include $ROOT/benches/ssf/reference.inc
XPdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XPout ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
Bsink mirror 0 i={iref*ibias_scale}*tanh(v(mirror)/50m)

.include $ROOT/benches/ssf/servo.inc
.control
if $?servo_failed
  quit
end

* The servo ran at the final VDD, so its output is the final value; the transient starts
* from VDD = 0 with the input already at that level.
set final = "$&v(out)"
let stop = ramp + 14u
tran 5n $&stop 0 5n

* Settling from VDD at 90 %
let band = abs(v(out) - $final) gt 0.01 * $final
let index = vector(length(band)) + 1
let last = vecmax(band * index)
if last >= length(band)
  let settled = time[length(band) - 1]
else
  let settled = time[last]
end
let settle = settled - 0.9 * ramp
if settle < 0
  let settle = 0
end
let reached = v(out)[length(band) - 1]
echo "settle = $&settle"
echo "final = $&reached"
.endc
.end
