* Delay line bench circuit: the follower on vctrl, the replica input stage and the tap loads
Vdd vdd 0 {vdd}

* Follower on vctrl with its 2 pF load, with iref from the follower's reference.inc. The servo
* reads its output as out.
Iref vdd ibias {iref}
Xssf vdd 0 control_in out ibias eis_ssf
Cvctrl out 0 2p
Vin control_in 0 dc 0
Vtarget target 0 {vdd-0.4}

* The input comes through a replica stage on the line's own vbp, driven from the node drive.
* xdut.vbp reaches the inner net by name, so the extracted line must keep it.
Xdrive drive in out xdut.vbp vdd 0 eis_dl_stage
Cin in 0 {tap_load}

Xdut vdd 0 in out t1 t2 t3 t4 t5 t6 t7 t8 eis_delay_line
Ct1 t1 0 {tap_load}
Ct2 t2 0 {tap_load}
Ct3 t3 0 {tap_load}
Ct4 t4 0 {tap_load}
Ct5 t5 0 {tap_load}
Ct6 t6 0 {tap_load}
Ct7 t7 0 {tap_load}
Ct8 t8 0 {tap_load}
