* Super source follower, supply rejection at 1 MHz with the input held at its servo level
Vdd vdd 0 dc {vdd} ac 1
.include $ROOT/benches/ssf/reference.inc
Iref vdd ibias {iref*ibias_scale}
Xdut vdd 0 in out ibias eis_ssf
Cload out 0 {cload}
Vin in 0 dc 0
Vtarget target 0 {vdd-below_vdd}
.include $ROOT/benches/ssf/servo.inc
.control
if $?servo_failed
  quit
end
ac lin 1 1meg 1meg
let rejection = -20 * log10(vm(out))
echo "psrr = $&rejection"
.endc
.end
