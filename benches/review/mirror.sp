* Sinks of the follower from a 2/2 diode unit at 1.2 of the reference: ten units at out, two at x
.include corner.spice
.param below=0.7 iref=6u vsg2=1.38

Vdd vdd 0 {vdd}
Iref vdd ref {iref}
Xdiode ref ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Vout out 0 {vdd-below}
Xsink0 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink1 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink2 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink3 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink4 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink5 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink6 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink7 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink8 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink9 out ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Vx x 0 {vdd-vsg2}
Xbranch1 x ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xbranch2 x ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

.control
set num_threads=1
op
let low = -i(Vout)
alterparam below=0.4
reset
op
let high = -i(Vout)
let low = op1.low
let excess = high/(10*6e-6) - 1
let branch = -i(Vx)
echo "branch_x = $&branch"
echo "sink_low = $&low"
echo "sink_high = $&high"
echo "excess = $&excess"
.endc
.end
