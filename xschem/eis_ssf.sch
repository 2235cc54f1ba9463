v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/make_eis_ssf.py from eisbufferlib/sizing/ssf_sizes.toml; edit the size table, not this file} -400 -1000 0 0 0.4 0.4 {}
T {eis_ssf  super source follower, one instance per finger or mirror unit} -400 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -640 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -580 0 0 {name=p_in lab=in}
C {devices/opin.sym} -400 -520 0 1 {name=p_out lab=out}
C {devices/ipin.sym} -400 -460 0 0 {name=p_ibias lab=ibias}
T {M2 feedback  pfet_01v8  4 x 3 / 0.5} -40 -830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M2_1
L=0.5
W=3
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
N -20 -700 -40 -700 {lab=x}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l1 sig_type=std_logic lab=x}
N 20 -700 50 -700 {lab=vdd}
C {devices/lab_pin.sym} 50 -700 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 -670 20 -650 {lab=out}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l3 sig_type=std_logic lab=out}
N 20 -730 20 -750 {lab=vdd}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -700 0 0 {name=M2_2
L=0.5
W=3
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
N 220 -700 200 -700 {lab=x}
C {devices/lab_pin.sym} 200 -700 0 0 {name=l5 sig_type=std_logic lab=x}
N 260 -700 290 -700 {lab=vdd}
C {devices/lab_pin.sym} 290 -700 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 260 -670 260 -650 {lab=out}
C {devices/lab_pin.sym} 260 -650 0 1 {name=l7 sig_type=std_logic lab=out}
N 260 -730 260 -750 {lab=vdd}
C {devices/lab_pin.sym} 260 -750 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -700 0 0 {name=M2_3
L=0.5
W=3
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
N 460 -700 440 -700 {lab=x}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l9 sig_type=std_logic lab=x}
N 500 -700 530 -700 {lab=vdd}
C {devices/lab_pin.sym} 530 -700 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 500 -670 500 -650 {lab=out}
C {devices/lab_pin.sym} 500 -650 0 1 {name=l11 sig_type=std_logic lab=out}
N 500 -730 500 -750 {lab=vdd}
C {devices/lab_pin.sym} 500 -750 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -700 0 0 {name=M2_4
L=0.5
W=3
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
N 700 -700 680 -700 {lab=x}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l13 sig_type=std_logic lab=x}
N 740 -700 770 -700 {lab=vdd}
C {devices/lab_pin.sym} 770 -700 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 740 -670 740 -650 {lab=out}
C {devices/lab_pin.sym} 740 -650 0 1 {name=l15 sig_type=std_logic lab=out}
N 740 -730 740 -750 {lab=vdd}
C {devices/lab_pin.sym} 740 -750 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {M1 follower  pfet_01v8_lvt  20 x 7 / 1.5} -40 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1_1
L=1.5
W=7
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
N -20 -400 -40 -400 {lab=in}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l17 sig_type=std_logic lab=in}
N 20 -400 50 -400 {lab=out}
C {devices/lab_pin.sym} 50 -400 0 1 {name=l18 sig_type=std_logic lab=out}
N 20 -370 20 -350 {lab=x}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l19 sig_type=std_logic lab=x}
N 20 -430 20 -450 {lab=out}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l20 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -400 0 0 {name=M1_2
L=1.5
W=7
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
N 220 -400 200 -400 {lab=in}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l21 sig_type=std_logic lab=in}
N 260 -400 290 -400 {lab=out}
C {devices/lab_pin.sym} 290 -400 0 1 {name=l22 sig_type=std_logic lab=out}
N 260 -370 260 -350 {lab=x}
C {devices/lab_pin.sym} 260 -350 0 1 {name=l23 sig_type=std_logic lab=x}
N 260 -430 260 -450 {lab=out}
C {devices/lab_pin.sym} 260 -450 0 1 {name=l24 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -400 0 0 {name=M1_3
L=1.5
W=7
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
N 460 -400 440 -400 {lab=in}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l25 sig_type=std_logic lab=in}
N 500 -400 530 -400 {lab=out}
C {devices/lab_pin.sym} 530 -400 0 1 {name=l26 sig_type=std_logic lab=out}
N 500 -370 500 -350 {lab=x}
C {devices/lab_pin.sym} 500 -350 0 1 {name=l27 sig_type=std_logic lab=x}
N 500 -430 500 -450 {lab=out}
C {devices/lab_pin.sym} 500 -450 0 1 {name=l28 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -400 0 0 {name=M1_4
L=1.5
W=7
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
N 700 -400 680 -400 {lab=in}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l29 sig_type=std_logic lab=in}
N 740 -400 770 -400 {lab=out}
C {devices/lab_pin.sym} 770 -400 0 1 {name=l30 sig_type=std_logic lab=out}
N 740 -370 740 -350 {lab=x}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l31 sig_type=std_logic lab=x}
N 740 -430 740 -450 {lab=out}
C {devices/lab_pin.sym} 740 -450 0 1 {name=l32 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -400 0 0 {name=M1_5
L=1.5
W=7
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
N 940 -400 920 -400 {lab=in}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l33 sig_type=std_logic lab=in}
N 980 -400 1010 -400 {lab=out}
C {devices/lab_pin.sym} 1010 -400 0 1 {name=l34 sig_type=std_logic lab=out}
N 980 -370 980 -350 {lab=x}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l35 sig_type=std_logic lab=x}
N 980 -430 980 -450 {lab=out}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l36 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M1_6
L=1.5
W=7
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
N 1180 -400 1160 -400 {lab=in}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l37 sig_type=std_logic lab=in}
N 1220 -400 1250 -400 {lab=out}
C {devices/lab_pin.sym} 1250 -400 0 1 {name=l38 sig_type=std_logic lab=out}
N 1220 -370 1220 -350 {lab=x}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l39 sig_type=std_logic lab=x}
N 1220 -430 1220 -450 {lab=out}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l40 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -400 0 0 {name=M1_7
L=1.5
W=7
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
N 1420 -400 1400 -400 {lab=in}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l41 sig_type=std_logic lab=in}
N 1460 -400 1490 -400 {lab=out}
C {devices/lab_pin.sym} 1490 -400 0 1 {name=l42 sig_type=std_logic lab=out}
N 1460 -370 1460 -350 {lab=x}
C {devices/lab_pin.sym} 1460 -350 0 1 {name=l43 sig_type=std_logic lab=x}
N 1460 -430 1460 -450 {lab=out}
C {devices/lab_pin.sym} 1460 -450 0 1 {name=l44 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -400 0 0 {name=M1_8
L=1.5
W=7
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
N 1660 -400 1640 -400 {lab=in}
C {devices/lab_pin.sym} 1640 -400 0 0 {name=l45 sig_type=std_logic lab=in}
N 1700 -400 1730 -400 {lab=out}
C {devices/lab_pin.sym} 1730 -400 0 1 {name=l46 sig_type=std_logic lab=out}
N 1700 -370 1700 -350 {lab=x}
C {devices/lab_pin.sym} 1700 -350 0 1 {name=l47 sig_type=std_logic lab=x}
N 1700 -430 1700 -450 {lab=out}
C {devices/lab_pin.sym} 1700 -450 0 1 {name=l48 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -400 0 0 {name=M1_9
L=1.5
W=7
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
N 1900 -400 1880 -400 {lab=in}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l49 sig_type=std_logic lab=in}
N 1940 -400 1970 -400 {lab=out}
C {devices/lab_pin.sym} 1970 -400 0 1 {name=l50 sig_type=std_logic lab=out}
N 1940 -370 1940 -350 {lab=x}
C {devices/lab_pin.sym} 1940 -350 0 1 {name=l51 sig_type=std_logic lab=x}
N 1940 -430 1940 -450 {lab=out}
C {devices/lab_pin.sym} 1940 -450 0 1 {name=l52 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -400 0 0 {name=M1_10
L=1.5
W=7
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
N 2140 -400 2120 -400 {lab=in}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l53 sig_type=std_logic lab=in}
N 2180 -400 2210 -400 {lab=out}
C {devices/lab_pin.sym} 2210 -400 0 1 {name=l54 sig_type=std_logic lab=out}
N 2180 -370 2180 -350 {lab=x}
C {devices/lab_pin.sym} 2180 -350 0 1 {name=l55 sig_type=std_logic lab=x}
N 2180 -430 2180 -450 {lab=out}
C {devices/lab_pin.sym} 2180 -450 0 1 {name=l56 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=M1_11
L=1.5
W=7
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
N 2380 -400 2360 -400 {lab=in}
C {devices/lab_pin.sym} 2360 -400 0 0 {name=l57 sig_type=std_logic lab=in}
N 2420 -400 2450 -400 {lab=out}
C {devices/lab_pin.sym} 2450 -400 0 1 {name=l58 sig_type=std_logic lab=out}
N 2420 -370 2420 -350 {lab=x}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l59 sig_type=std_logic lab=x}
N 2420 -430 2420 -450 {lab=out}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l60 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -400 0 0 {name=M1_12
L=1.5
W=7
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
N 2620 -400 2600 -400 {lab=in}
C {devices/lab_pin.sym} 2600 -400 0 0 {name=l61 sig_type=std_logic lab=in}
N 2660 -400 2690 -400 {lab=out}
C {devices/lab_pin.sym} 2690 -400 0 1 {name=l62 sig_type=std_logic lab=out}
N 2660 -370 2660 -350 {lab=x}
C {devices/lab_pin.sym} 2660 -350 0 1 {name=l63 sig_type=std_logic lab=x}
N 2660 -430 2660 -450 {lab=out}
C {devices/lab_pin.sym} 2660 -450 0 1 {name=l64 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -400 0 0 {name=M1_13
L=1.5
W=7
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
N 2860 -400 2840 -400 {lab=in}
C {devices/lab_pin.sym} 2840 -400 0 0 {name=l65 sig_type=std_logic lab=in}
N 2900 -400 2930 -400 {lab=out}
C {devices/lab_pin.sym} 2930 -400 0 1 {name=l66 sig_type=std_logic lab=out}
N 2900 -370 2900 -350 {lab=x}
C {devices/lab_pin.sym} 2900 -350 0 1 {name=l67 sig_type=std_logic lab=x}
N 2900 -430 2900 -450 {lab=out}
C {devices/lab_pin.sym} 2900 -450 0 1 {name=l68 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -400 0 0 {name=M1_14
L=1.5
W=7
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
N 3100 -400 3080 -400 {lab=in}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l69 sig_type=std_logic lab=in}
N 3140 -400 3170 -400 {lab=out}
C {devices/lab_pin.sym} 3170 -400 0 1 {name=l70 sig_type=std_logic lab=out}
N 3140 -370 3140 -350 {lab=x}
C {devices/lab_pin.sym} 3140 -350 0 1 {name=l71 sig_type=std_logic lab=x}
N 3140 -430 3140 -450 {lab=out}
C {devices/lab_pin.sym} 3140 -450 0 1 {name=l72 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -400 0 0 {name=M1_15
L=1.5
W=7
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
N 3340 -400 3320 -400 {lab=in}
C {devices/lab_pin.sym} 3320 -400 0 0 {name=l73 sig_type=std_logic lab=in}
N 3380 -400 3410 -400 {lab=out}
C {devices/lab_pin.sym} 3410 -400 0 1 {name=l74 sig_type=std_logic lab=out}
N 3380 -370 3380 -350 {lab=x}
C {devices/lab_pin.sym} 3380 -350 0 1 {name=l75 sig_type=std_logic lab=x}
N 3380 -430 3380 -450 {lab=out}
C {devices/lab_pin.sym} 3380 -450 0 1 {name=l76 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -400 0 0 {name=M1_16
L=1.5
W=7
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
N 3580 -400 3560 -400 {lab=in}
C {devices/lab_pin.sym} 3560 -400 0 0 {name=l77 sig_type=std_logic lab=in}
N 3620 -400 3650 -400 {lab=out}
C {devices/lab_pin.sym} 3650 -400 0 1 {name=l78 sig_type=std_logic lab=out}
N 3620 -370 3620 -350 {lab=x}
C {devices/lab_pin.sym} 3620 -350 0 1 {name=l79 sig_type=std_logic lab=x}
N 3620 -430 3620 -450 {lab=out}
C {devices/lab_pin.sym} 3620 -450 0 1 {name=l80 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 -400 0 0 {name=M1_17
L=1.5
W=7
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
N 3820 -400 3800 -400 {lab=in}
C {devices/lab_pin.sym} 3800 -400 0 0 {name=l81 sig_type=std_logic lab=in}
N 3860 -400 3890 -400 {lab=out}
C {devices/lab_pin.sym} 3890 -400 0 1 {name=l82 sig_type=std_logic lab=out}
N 3860 -370 3860 -350 {lab=x}
C {devices/lab_pin.sym} 3860 -350 0 1 {name=l83 sig_type=std_logic lab=x}
N 3860 -430 3860 -450 {lab=out}
C {devices/lab_pin.sym} 3860 -450 0 1 {name=l84 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 -400 0 0 {name=M1_18
L=1.5
W=7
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
N 4060 -400 4040 -400 {lab=in}
C {devices/lab_pin.sym} 4040 -400 0 0 {name=l85 sig_type=std_logic lab=in}
N 4100 -400 4130 -400 {lab=out}
C {devices/lab_pin.sym} 4130 -400 0 1 {name=l86 sig_type=std_logic lab=out}
N 4100 -370 4100 -350 {lab=x}
C {devices/lab_pin.sym} 4100 -350 0 1 {name=l87 sig_type=std_logic lab=x}
N 4100 -430 4100 -450 {lab=out}
C {devices/lab_pin.sym} 4100 -450 0 1 {name=l88 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 -400 0 0 {name=M1_19
L=1.5
W=7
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
N 4300 -400 4280 -400 {lab=in}
C {devices/lab_pin.sym} 4280 -400 0 0 {name=l89 sig_type=std_logic lab=in}
N 4340 -400 4370 -400 {lab=out}
C {devices/lab_pin.sym} 4370 -400 0 1 {name=l90 sig_type=std_logic lab=out}
N 4340 -370 4340 -350 {lab=x}
C {devices/lab_pin.sym} 4340 -350 0 1 {name=l91 sig_type=std_logic lab=x}
N 4340 -430 4340 -450 {lab=out}
C {devices/lab_pin.sym} 4340 -450 0 1 {name=l92 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 -400 0 0 {name=M1_20
L=1.5
W=7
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
N 4540 -400 4520 -400 {lab=in}
C {devices/lab_pin.sym} 4520 -400 0 0 {name=l93 sig_type=std_logic lab=in}
N 4580 -400 4610 -400 {lab=out}
C {devices/lab_pin.sym} 4610 -400 0 1 {name=l94 sig_type=std_logic lab=out}
N 4580 -370 4580 -350 {lab=x}
C {devices/lab_pin.sym} 4580 -350 0 1 {name=l95 sig_type=std_logic lab=x}
N 4580 -430 4580 -450 {lab=out}
C {devices/lab_pin.sym} 4580 -450 0 1 {name=l96 sig_type=std_logic lab=out}
T {mirror  nfet_01v8  units of 4 / 2:  M5 diode 1,  M3 at x 2,  M4 at out 10} -40 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M5_1
L=2
W=4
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
N -20 -100 -40 -100 {lab=ibias}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l97 sig_type=std_logic lab=ibias}
N 20 -100 50 -100 {lab=vss}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l98 sig_type=std_logic lab=vss}
N 20 -130 20 -150 {lab=ibias}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l99 sig_type=std_logic lab=ibias}
N 20 -70 20 -50 {lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=M3_1
L=2
W=4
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
N 220 -100 200 -100 {lab=ibias}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l101 sig_type=std_logic lab=ibias}
N 260 -100 290 -100 {lab=vss}
C {devices/lab_pin.sym} 290 -100 0 1 {name=l102 sig_type=std_logic lab=vss}
N 260 -130 260 -150 {lab=x}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l103 sig_type=std_logic lab=x}
N 260 -70 260 -50 {lab=vss}
C {devices/lab_pin.sym} 260 -50 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M3_2
L=2
W=4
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
N 460 -100 440 -100 {lab=ibias}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l105 sig_type=std_logic lab=ibias}
N 500 -100 530 -100 {lab=vss}
C {devices/lab_pin.sym} 530 -100 0 1 {name=l106 sig_type=std_logic lab=vss}
N 500 -130 500 -150 {lab=x}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l107 sig_type=std_logic lab=x}
N 500 -70 500 -50 {lab=vss}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=M4_1
L=2
W=4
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
N 700 -100 680 -100 {lab=ibias}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l109 sig_type=std_logic lab=ibias}
N 740 -100 770 -100 {lab=vss}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l110 sig_type=std_logic lab=vss}
N 740 -130 740 -150 {lab=out}
C {devices/lab_pin.sym} 740 -150 0 1 {name=l111 sig_type=std_logic lab=out}
N 740 -70 740 -50 {lab=vss}
C {devices/lab_pin.sym} 740 -50 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=M4_2
L=2
W=4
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
N 940 -100 920 -100 {lab=ibias}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l113 sig_type=std_logic lab=ibias}
N 980 -100 1010 -100 {lab=vss}
C {devices/lab_pin.sym} 1010 -100 0 1 {name=l114 sig_type=std_logic lab=vss}
N 980 -130 980 -150 {lab=out}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l115 sig_type=std_logic lab=out}
N 980 -70 980 -50 {lab=vss}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M4_3
L=2
W=4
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
N 1180 -100 1160 -100 {lab=ibias}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l117 sig_type=std_logic lab=ibias}
N 1220 -100 1250 -100 {lab=vss}
C {devices/lab_pin.sym} 1250 -100 0 1 {name=l118 sig_type=std_logic lab=vss}
N 1220 -130 1220 -150 {lab=out}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l119 sig_type=std_logic lab=out}
N 1220 -70 1220 -50 {lab=vss}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -100 0 0 {name=M4_4
L=2
W=4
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
N 1420 -100 1400 -100 {lab=ibias}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l121 sig_type=std_logic lab=ibias}
N 1460 -100 1490 -100 {lab=vss}
C {devices/lab_pin.sym} 1490 -100 0 1 {name=l122 sig_type=std_logic lab=vss}
N 1460 -130 1460 -150 {lab=out}
C {devices/lab_pin.sym} 1460 -150 0 1 {name=l123 sig_type=std_logic lab=out}
N 1460 -70 1460 -50 {lab=vss}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -100 0 0 {name=M4_5
L=2
W=4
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
N 1660 -100 1640 -100 {lab=ibias}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l125 sig_type=std_logic lab=ibias}
N 1700 -100 1730 -100 {lab=vss}
C {devices/lab_pin.sym} 1730 -100 0 1 {name=l126 sig_type=std_logic lab=vss}
N 1700 -130 1700 -150 {lab=out}
C {devices/lab_pin.sym} 1700 -150 0 1 {name=l127 sig_type=std_logic lab=out}
N 1700 -70 1700 -50 {lab=vss}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -100 0 0 {name=M4_6
L=2
W=4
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
N 1900 -100 1880 -100 {lab=ibias}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l129 sig_type=std_logic lab=ibias}
N 1940 -100 1970 -100 {lab=vss}
C {devices/lab_pin.sym} 1970 -100 0 1 {name=l130 sig_type=std_logic lab=vss}
N 1940 -130 1940 -150 {lab=out}
C {devices/lab_pin.sym} 1940 -150 0 1 {name=l131 sig_type=std_logic lab=out}
N 1940 -70 1940 -50 {lab=vss}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -100 0 0 {name=M4_7
L=2
W=4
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
N 2140 -100 2120 -100 {lab=ibias}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l133 sig_type=std_logic lab=ibias}
N 2180 -100 2210 -100 {lab=vss}
C {devices/lab_pin.sym} 2210 -100 0 1 {name=l134 sig_type=std_logic lab=vss}
N 2180 -130 2180 -150 {lab=out}
C {devices/lab_pin.sym} 2180 -150 0 1 {name=l135 sig_type=std_logic lab=out}
N 2180 -70 2180 -50 {lab=vss}
C {devices/lab_pin.sym} 2180 -50 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=M4_8
L=2
W=4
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
N 2380 -100 2360 -100 {lab=ibias}
C {devices/lab_pin.sym} 2360 -100 0 0 {name=l137 sig_type=std_logic lab=ibias}
N 2420 -100 2450 -100 {lab=vss}
C {devices/lab_pin.sym} 2450 -100 0 1 {name=l138 sig_type=std_logic lab=vss}
N 2420 -130 2420 -150 {lab=out}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l139 sig_type=std_logic lab=out}
N 2420 -70 2420 -50 {lab=vss}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -100 0 0 {name=M4_9
L=2
W=4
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
N 2620 -100 2600 -100 {lab=ibias}
C {devices/lab_pin.sym} 2600 -100 0 0 {name=l141 sig_type=std_logic lab=ibias}
N 2660 -100 2690 -100 {lab=vss}
C {devices/lab_pin.sym} 2690 -100 0 1 {name=l142 sig_type=std_logic lab=vss}
N 2660 -130 2660 -150 {lab=out}
C {devices/lab_pin.sym} 2660 -150 0 1 {name=l143 sig_type=std_logic lab=out}
N 2660 -70 2660 -50 {lab=vss}
C {devices/lab_pin.sym} 2660 -50 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -100 0 0 {name=M4_10
L=2
W=4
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
N 2860 -100 2840 -100 {lab=ibias}
C {devices/lab_pin.sym} 2840 -100 0 0 {name=l145 sig_type=std_logic lab=ibias}
N 2900 -100 2930 -100 {lab=vss}
C {devices/lab_pin.sym} 2930 -100 0 1 {name=l146 sig_type=std_logic lab=vss}
N 2900 -130 2900 -150 {lab=out}
C {devices/lab_pin.sym} 2900 -150 0 1 {name=l147 sig_type=std_logic lab=out}
N 2900 -70 2900 -50 {lab=vss}
C {devices/lab_pin.sym} 2900 -50 0 1 {name=l148 sig_type=std_logic lab=vss}
T {Rz  res_xhigh_po_0p35  L = 1.5} 1080 -830 0 0 0.3 0.3 {}
T {Cc  cap_mim_m3_1  22 x 5.3} 1080 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 -700 0 0 {name=Rz
L=1.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 1120 -730 1120 -750 {lab=x}
C {devices/lab_pin.sym} 1120 -750 0 1 {name=l149 sig_type=std_logic lab=x}
N 1100 -700 1080 -700 {lab=vss}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l150 sig_type=std_logic lab=vss}
N 1120 -670 1120 -640 {lab=comp}
N 1120 -640 1120 -610 {lab=comp}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l151 sig_type=std_logic lab=comp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -580 0 0 {name=Cc
model=cap_mim_m3_1
W=22
L=5.3
MF=1
spiceprefix=X
}
N 1120 -550 1120 -530 {lab=out}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l152 sig_type=std_logic lab=out}
T {Cc_vdd  cap_mim_m3_1  22 x 11} 1180 -770 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -580 0 0 {name=Cc_vdd
model=cap_mim_m3_1
W=22
L=11
MF=1
spiceprefix=X
}
N 1240 -610 1240 -630 {lab=comp}
C {devices/lab_pin.sym} 1240 -630 0 1 {name=l153 sig_type=std_logic lab=comp}
N 1240 -550 1240 -530 {lab=vdd}
C {devices/lab_pin.sym} 1240 -530 0 1 {name=l154 sig_type=std_logic lab=vdd}
