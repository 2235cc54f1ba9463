* Tian probe analysis of the follower's loop
.control
ac dec 40 1k 10g
let voltage_gain = -v(x) / v(loop_probe)
set voltage_run = $curplot
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 1k 10g
let toward_probe = -i(Vprobe)
let current_gain = (1 - toward_probe) / toward_probe
let voltage_gain = {$voltage_run}.voltage_gain
let loop = (voltage_gain * current_gain - 1) / (2 + voltage_gain + current_gain)
let loop_magnitude = mag(loop)
let loop_phase = 180 + cph(loop) * 180 / pi
meas ac crossing when loop_magnitude=1 fall=1
meas ac margin find loop_phase at=crossing
echo "pm = $&margin"
echo "ugf = $&crossing"
.endc
