* Ideal delay line of known stage delays, with the pins of eis_delay_line and eis_dl_stage
* Each stage pulls its output toward the rail opposite its input through a conductance that falls
* as 1 / (vdd - vctrl), so a stage delay is ln 2 (90 fF + load) / gain with vctrl 0.4 V below VDD.
.subckt ideal_stage a y vctrl vdd vss gain=100u level=1
Bpull vss y i = (v(vdd, vss) * level * (0.5 - 0.5 * tanh((v(a, vss) - v(vdd, vss) / 2) / 1m)) - v(y, vss))
+ * gain * 0.4 / v(vdd, vctrl)
Cy y vss 90f
Ry y vss 1g
.ends ideal_stage

.subckt eis_dl_stage a y vctrl vbp vdd vss
X1 a y vctrl vdd vss ideal_stage
.ends eis_dl_stage

.subckt eis_delay_line vdd vss in vctrl t1 t2 t3 t4 t5 t6 t7 t8
+ scale1=1 scale2=1 scale3=1 scale4=1 scale5=1 scale6=1 scale7=1 scale8=1 level4=1
Rvbp vbp vss 1meg
X1 in t1 vctrl vdd vss ideal_stage gain={100u / scale1}
X2 t1 t2 vctrl vdd vss ideal_stage gain={100u / scale2}
X3 t2 t3 vctrl vdd vss ideal_stage gain={100u / scale3}
X4 t3 t4 vctrl vdd vss ideal_stage gain={100u / scale4} level={level4}
X5 t4 t5 vctrl vdd vss ideal_stage gain={100u / scale5}
X6 t5 t6 vctrl vdd vss ideal_stage gain={100u / scale6}
X7 t6 t7 vctrl vdd vss ideal_stage gain={100u / scale7}
X8 t7 t8 vctrl vdd vss ideal_stage gain={100u / scale8}
X9 t8 dummy vctrl vdd vss ideal_stage
.ends eis_delay_line
