* Super source follower, output impedance swept with the input held, and the loop gain read from it
Vdd vdd 0 {vdd}
.include $ROOT/benches/ssf/reference.inc
Iref vdd ibias {iref*ibias_scale}
Xdut vdd 0 in out ibias eis_ssf
Cload out 0 {cload}
Vin in 0 dc 0
Itest 0 out dc 0 ac 1
Vtarget target 0 {vdd-below_vdd}
.include $ROOT/benches/ssf/servo.inc
.control
if $?servo_failed
  quit
end
ac dec 40 10k 10g
let impedance = vm(out)
meas ac zpeak max impedance

* capacitance at out above the crossing
* With wire resistance extracted the pin sees less of it toward 10 GHz, so we take the
* largest value above 500 MHz, where the loop gain is under 0.1.
let s = j(2 * pi * real(frequency))
let capacitance = real(1 / (v(out) * s))
meas ac cout max capacitance from=500meg to=10g

* loop gain from Yout = s cout (1 + T)
* The open-loop admittance at out is taken as cout alone. Near the crossing it is some 5 %
* larger, so the margin reads about 1 degree high and the crossing about 6 % high.
let loop = 1 / (v(out) * s * cout) - 1
let loop_magnitude = mag(loop)
let loop_phase = 180 + cph(loop) * 180 / pi
meas ac crossing when loop_magnitude=1 fall=1
meas ac margin find loop_phase at=crossing

* closed-loop peaking, T / (1 + T)
let closed = mag(1 - v(out) * s * cout)
meas ac closed_peak max closed

echo "zpeak = $&zpeak"
echo "cout = $&cout"
echo "closed_peak = $&closed_peak"
echo "margin = $&margin"
echo "crossing = $&crossing"
.endc
.end
