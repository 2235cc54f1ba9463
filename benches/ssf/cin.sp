* Super source follower, input admittance at 1 MHz with the input at its servo level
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
ac lin 1 1meg 1meg

* admittance into in, from the source's own current
let admittance = -i(Vin) / v(in)
let capacitance = imag(admittance) / (2 * pi * real(frequency))
let conductance = real(admittance)
echo "cin = $&capacitance"
echo "gin = $&conductance"
.endc
.end
