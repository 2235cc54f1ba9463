* Super source follower, output impedance at 100 kHz with the input held at its servo level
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
ac lin 1 100k 100k
let impedance = vm(out)
echo "rout = $&impedance"
.endc
.end
