* Super source follower with no reference current, output against input across the window's input levels
Vdd vdd 0 {vdd}
Iref vdd ibias 0
Xdut vdd 0 in out ibias eis_ssf
Cload out 0 {cload}
Vin in 0 dc 0
.control
set num_threads=1
set numdgt=12
dc Vin 0.6 0.95 0.05
meas dc out_low find v(out) at=0.6
meas dc out_high find v(out) at=0.95
let current = -i(Vdd)
meas dc idd find current at=0.8
echo "out_low = $&out_low"
echo "out_high = $&out_high"
echo "idd = $&idd"
.endc
.end
