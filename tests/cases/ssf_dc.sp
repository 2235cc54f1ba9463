* Super source follower, output against input over the supply and ibias against the reference
Vdd vdd 0 {vdd}
.include $ROOT/benches/ssf/reference.inc
Iref vdd ibias {iref}
Xdut vdd 0 in out ibias eis_ssf
Cload out 0 {cload}
Vin in 0 dc 0
.csparam reference = {iref}
.control
set num_threads=1
set numdgt=12
dc Vin 0 1.8 10m
meas dc bottom find v(out) at=0
meas dc low_knee find v(out) at=0.15
meas dc high_knee find v(out) at=1.25
meas dc top find v(out) at=1.8
echo "bottom = $&bottom"
echo "low_knee = $&low_knee"
echo "high_knee = $&high_knee"
echo "top = $&top"

* ibias at half, once and twice the reference, the input at mid-window
alter Vin dc = 0.77
let half = reference / 2
let twice = reference * 2
let start = reference * 0.4
let stop = reference * 2.2
let step = reference / 10
set half = "$&half"
set nominal = "$&reference"
set twice = "$&twice"
dc Iref $&start $&stop $&step
meas dc ibias_half find v(ibias) at=$half
meas dc ibias_nominal find v(ibias) at=$nominal
meas dc ibias_twice find v(ibias) at=$twice
echo "ibias_half = $&ibias_half"
echo "ibias_nominal = $&ibias_nominal"
echo "ibias_twice = $&ibias_twice"
.endc
.end
