v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/make_eis_delay_line.py from eisbufferlib/sizing/delay_line_sizes.toml; edit the size table, not this file} -400 -1000 0 0 0.4 0.4 {}
T {eis_dl_stage  current-starved inverter, one instance per finger} -400 -940 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p_a lab=a}
C {devices/opin.sym} -400 -640 0 1 {name=p_y lab=y}
C {devices/ipin.sym} -400 -580 0 0 {name=p_vctrl lab=vctrl}
C {devices/ipin.sym} -400 -520 0 0 {name=p_vbp lab=vbp}
C {devices/iopin.sym} -400 -460 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vss lab=vss}
T {starve_p  starving PMOS  pfet_01v8_lvt  1 x 2 / 0.5} -40 -830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=Mstarve_p_1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -20 -700 -40 -700 {lab=vbp}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l1 sig_type=std_logic lab=vbp}
N 20 -700 50 -700 {lab=vdd}
C {devices/lab_pin.sym} 50 -700 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 -670 20 -650 {lab=sp}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l3 sig_type=std_logic lab=sp}
N 20 -730 20 -750 {lab=vdd}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {inverter_p  inverter PMOS  pfet_01v8  1 x 4 / 0.15} -40 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Minverter_p_1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -20 -400 -40 -400 {lab=a}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l5 sig_type=std_logic lab=a}
N 20 -400 50 -400 {lab=vdd}
C {devices/lab_pin.sym} 50 -400 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 20 -370 20 -350 {lab=y}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l7 sig_type=std_logic lab=y}
N 20 -430 20 -450 {lab=sp}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=sp}
T {inverter_n  inverter NMOS  nfet_01v8  1 x 1 / 0.15} -40 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Minverter_n_1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -20 -100 -40 -100 {lab=a}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l9 sig_type=std_logic lab=a}
N 20 -100 50 -100 {lab=vss}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
N 20 -130 20 -150 {lab=y}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 sig_type=std_logic lab=y}
N 20 -70 20 -50 {lab=sn}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l12 sig_type=std_logic lab=sn}
T {starve_n  starving NMOS  nfet_01v8  1 x 1 / 2} -40 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mstarve_n_1
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -20 200 -40 200 {lab=vctrl}
C {devices/lab_pin.sym} -40 200 0 0 {name=l13 sig_type=std_logic lab=vctrl}
N 20 200 50 200 {lab=vss}
C {devices/lab_pin.sym} 50 200 0 1 {name=l14 sig_type=std_logic lab=vss}
N 20 170 20 150 {lab=sn}
C {devices/lab_pin.sym} 20 150 0 1 {name=l15 sig_type=std_logic lab=sn}
N 20 230 20 250 {lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=vss}
