* Starving NMOS current at the two ends of the control window
.include corner.spice
.param below=0.4

Vd d 0 {vdd/2}
Vg g 0 {vdd-below}
Xm d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5

.control
set num_threads=1
op
let fast = -i(Vd)
alterparam below=0.7
reset
op
let slow = -i(Vd)
let fast = op1.fast
let ceiling = fast/slow
let tuning_70 = 0.3 + 0.7*ceiling
echo "fast_current = $&fast"
echo "slow_current = $&slow"
echo "ceiling = $&ceiling"
echo "tuning_70 = $&tuning_70"
.endc
.end
