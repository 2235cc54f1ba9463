.subckt eis_m2_feedback d g s vss
XM0 s s s s sky130_fd_pr__pfet_01v8 w=3 l=0.5
XM1 d g s s sky130_fd_pr__pfet_01v8 w=3 l=0.5
XM2 s g d s sky130_fd_pr__pfet_01v8 w=3 l=0.5
XM3 d g s s sky130_fd_pr__pfet_01v8 w=3 l=0.5
XM4 s g d s sky130_fd_pr__pfet_01v8 w=3 l=0.5
XM5 s s s s sky130_fd_pr__pfet_01v8 w=3 l=0.5
.ends eis_m2_feedback
