* Stage chain with an ideal control: isolated rising and falling edges through eight stages and a dummy
.include corner.spice
.include stage.spice
.param tap_load=10f
.csparam stop={2n + 2*half} mid={vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vctrl vctrl 0 {vdd-below}

* vbp from the replica, its current through Vrep
Vrep vdd rep 0
Xbias rep vctrl vbp vss study_bias

* Two replica stages give the first stage a real edge, so in rises when src does
Vsrc src 0 pulse(0 {vdd} 2n 20p 20p {half} {2*half})
Xshape src pre vctrl vbp vdd vss study_stage
Xdrive pre in vctrl vbp vdd vss study_stage
X1 in t1 vctrl vbp vdd vss study_stage
X2 t1 t2 vctrl vbp vdd vss study_stage
X3 t2 t3 vctrl vbp vdd vss study_stage
X4 t3 t4 vctrl vbp vdd vss study_stage
X5 t4 t5 vctrl vbp vdd vss study_stage
X6 t5 t6 vctrl vbp vdd vss study_stage
X7 t6 t7 vctrl vbp vdd vss study_stage
X8 t7 t8 vctrl vbp vdd vss study_stage
X9 t8 dummy vctrl vbp vdd vss study_stage
* in carries the same load as a tap, so the first stage sees the same edge as the others
Cin in 0 {tap_load}
C1 t1 0 {tap_load}
C2 t2 0 {tap_load}
C3 t3 0 {tap_load}
C4 t4 0 {tap_load}
C5 t5 0 {tap_load}
C6 t6 0 {tap_load}
C7 t7 0 {tap_load}
C8 t8 0 {tap_load}

.control
set num_threads=1
op
let replica = i(Vrep)
let margin = v(vbp) - @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat]
let vsg = v(vdd) - v(vbp)
echo "replica = $&replica"
echo "margin = $&margin"
echo "vsg = $&vsg"

tran 2p $&stop
meas tran e0 when v(in)=mid rise=1
meas tran e1 when v(t1)=mid fall=1
meas tran e2 when v(t2)=mid rise=1
meas tran e3 when v(t3)=mid fall=1
meas tran e4 when v(t4)=mid rise=1
meas tran e5 when v(t5)=mid fall=1
meas tran e6 when v(t6)=mid rise=1
meas tran e7 when v(t7)=mid fall=1
meas tran e8 when v(t8)=mid rise=1
meas tran f0 when v(in)=mid fall=1
meas tran f1 when v(t1)=mid rise=1
meas tran f2 when v(t2)=mid fall=1
meas tran f3 when v(t3)=mid rise=1
meas tran f4 when v(t4)=mid fall=1
meas tran f5 when v(t5)=mid rise=1
meas tran f6 when v(t6)=mid fall=1
meas tran f7 when v(t7)=mid rise=1
meas tran f8 when v(t8)=mid fall=1
meas tran low8 min v(t8) from=1n to=$&stop
meas tran high8 max v(t8) from=1n to=$&stop
let total = e8 - e0
echo "total = $&total"
let d1 = e1 - e0
let d2 = e2 - e1
let d3 = e3 - e2
let d4 = e4 - e3
let d5 = e5 - e4
let d6 = e6 - e5
let d7 = e7 - e6
let d8 = e8 - e7
let g1 = f1 - f0
let g2 = f2 - f1
let g3 = f3 - f2
let g4 = f4 - f3
let g5 = f5 - f4
let g6 = f6 - f5
let g7 = f7 - f6
let g8 = f8 - f7
echo "rising = $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8"
echo "falling = $&g1 $&g2 $&g3 $&g4 $&g5 $&g6 $&g7 $&g8"
echo "swing = $&low8 $&high8"
.endc
.end
