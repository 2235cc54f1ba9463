* Two fingers of M2 in both diffusion orders, one on pieces of nets, a dummy, M1 and the rest of the block
.subckt eis_ssf vdd vss in out ibias
XM2_1 out x vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
X1 vdd__label3xt4 x__a_1364_2544t17 out__label1xt2 vdd__label3xt5 sky130_fd_pr__pfet_01v8
+ w=3 l=0.5
X4 vdd__label3xt11 vdd__label3xt8 vdd__label3xt10 vdd__label3xt9 sky130_fd_pr__pfet_01v8 w=3 l=0.5
XM1_1 x in out out sky130_fd_pr__pfet_01v8_lvt l=2 w=5
X22 out__label1xt45 out__label1xt43 out__label1xt45 out__label1xt44 sky130_fd_pr__pfet_01v8_lvt w=5 l=2
XM3_1 x ibias vss vss sky130_fd_pr__nfet_01v8 l=2 w=2
XRz comp x vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5 mult=1 m=1
XCc comp out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1 m=1
Cw46 out__label1xn332 vdd__label3xn2 4.25373e-16
Cw47 vdd__label3xn2 vdd 1e-15
Rw9 vdd vdd__label3xt4 2.5
.ends
