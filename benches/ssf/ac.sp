* Super source follower, small-signal response from the input: gain at 100 kHz and -3 dB bandwidth
Vdd vdd 0 {vdd}
.include $ROOT/benches/ssf/reference.inc
Iref vdd ibias {iref*ibias_scale}
Xdut vdd 0 in out ibias eis_ssf
Cload out 0 {cload}
Vin in 0 dc 0 ac 1
Vtarget target 0 {vdd-below_vdd}
.include $ROOT/benches/ssf/servo.inc
.control
if $?servo_failed
  quit
end
ac dec 40 1k 10g
meas ac midband find vm(out) at=100k
let corner = midband / sqrt(2)
meas ac corner_frequency when vm(out)=$&corner fall=1
echo "gain = $&midband"
echo "bw = $&corner_frequency"
.endc
.end
