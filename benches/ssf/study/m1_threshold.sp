* M1 of the follower alone: its source-gate voltage at the current it carries, and the input level left
.include corner.spice
.include m1.spice
.param below_vdd=0.7 ibias_scale=1.2 vx=0.25
.csparam isd = {2*iref*ibias_scale}

* source and well on out, drain near x at the cold 1.62 V crossings
Vout out 0 {vdd-below_vdd}
Vx x 0 {vx}
Vin in 0 0
Xm1 x in out m1

.control
set num_threads=1
dc Vin 0.9 -0.6 -1m
let share = abs(i(Vx)) / isd
meas dc input find v(in) when share=1
let vsg1 = v(out)[0] - input
echo "vsg1 = $&vsg1"
echo "input = $&input"
.endc
.end
