v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/make_eis_delay_line.py from eisbufferlib/sizing/delay_line_sizes.toml; edit the size table, not this file} -400 -1000 0 0 0.4 0.4 {}
T {eis_delay_line  eight current-starved stages from in to t8, a dummy ninth stage loading t8} -400 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -640 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -580 0 0 {name=p_in lab=in}
C {devices/ipin.sym} -400 -520 0 0 {name=p_vctrl lab=vctrl}
C {devices/opin.sym} -400 -460 0 1 {name=p_t1 lab=t1}
C {devices/opin.sym} -400 -400 0 1 {name=p_t2 lab=t2}
C {devices/opin.sym} -400 -340 0 1 {name=p_t3 lab=t3}
C {devices/opin.sym} -400 -280 0 1 {name=p_t4 lab=t4}
C {devices/opin.sym} -400 -220 0 1 {name=p_t5 lab=t5}
C {devices/opin.sym} -400 -160 0 1 {name=p_t6 lab=t6}
C {devices/opin.sym} -400 -100 0 1 {name=p_t7 lab=t7}
C {devices/opin.sym} -400 -40 0 1 {name=p_t8 lab=t8}
C {eis_dl_stage.sym} 0 -600 0 0 {name=x1}
N -80 -600 -100 -600 {lab=in}
C {devices/lab_pin.sym} -100 -600 0 0 {name=l1 sig_type=std_logic lab=in}
N 80 -600 100 -600 {lab=t1}
C {devices/lab_pin.sym} 100 -600 0 1 {name=l2 sig_type=std_logic lab=t1}
N -30 -520 -30 -500 {lab=vctrl}
C {devices/lab_pin.sym} -30 -500 0 0 {name=l3 sig_type=std_logic lab=vctrl}
N -30 -680 -30 -700 {lab=vbp}
C {devices/lab_pin.sym} -30 -700 0 0 {name=l4 sig_type=std_logic lab=vbp}
N 30 -680 30 -700 {lab=vdd}
C {devices/lab_pin.sym} 30 -700 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 30 -520 30 -500 {lab=vss}
C {devices/lab_pin.sym} 30 -500 0 0 {name=l6 sig_type=std_logic lab=vss}
C {eis_dl_stage.sym} 280 -600 0 0 {name=x2}
N 200 -600 180 -600 {lab=t1}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l7 sig_type=std_logic lab=t1}
N 360 -600 380 -600 {lab=t2}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l8 sig_type=std_logic lab=t2}
N 250 -520 250 -500 {lab=vctrl}
C {devices/lab_pin.sym} 250 -500 0 0 {name=l9 sig_type=std_logic lab=vctrl}
N 250 -680 250 -700 {lab=vbp}
C {devices/lab_pin.sym} 250 -700 0 0 {name=l10 sig_type=std_logic lab=vbp}
N 310 -680 310 -700 {lab=vdd}
C {devices/lab_pin.sym} 310 -700 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 310 -520 310 -500 {lab=vss}
C {devices/lab_pin.sym} 310 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
C {eis_dl_stage.sym} 560 -600 0 0 {name=x3}
N 480 -600 460 -600 {lab=t2}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l13 sig_type=std_logic lab=t2}
N 640 -600 660 -600 {lab=t3}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l14 sig_type=std_logic lab=t3}
N 530 -520 530 -500 {lab=vctrl}
C {devices/lab_pin.sym} 530 -500 0 0 {name=l15 sig_type=std_logic lab=vctrl}
N 530 -680 530 -700 {lab=vbp}
C {devices/lab_pin.sym} 530 -700 0 0 {name=l16 sig_type=std_logic lab=vbp}
N 590 -680 590 -700 {lab=vdd}
C {devices/lab_pin.sym} 590 -700 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 590 -520 590 -500 {lab=vss}
C {devices/lab_pin.sym} 590 -500 0 0 {name=l18 sig_type=std_logic lab=vss}
C {eis_dl_stage.sym} 840 -600 0 0 {name=x4}
N 760 -600 740 -600 {lab=t3}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l19 sig_type=std_logic lab=t3}
N 920 -600 940 -600 {lab=t4}
C {devices/lab_pin.sym} 940 -600 0 1 {name=l20 sig_type=std_logic lab=t4}
N 810 -520 810 -500 {lab=vctrl}
C {devices/lab_pin.sym} 810 -500 0 0 {name=l21 sig_type=std_logic lab=vctrl}
N 810 -680 810 -700 {lab=vbp}
C {devices/lab_pin.sym} 810 -700 0 0 {name=l22 sig_type=std_logic lab=vbp}
N 870 -680 870 -700 {lab=vdd}
C {devices/lab_pin.sym} 870 -700 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 870 -520 870 -500 {lab=vss}
C {devices/lab_pin.sym} 870 -500 0 0 {name=l24 sig_type=std_logic lab=vss}
C {eis_dl_stage.sym} 1120 -600 0 0 {name=x5}
N 1040 -600 1020 -600 {lab=t4}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l25 sig_type=std_logic lab=t4}
N 1200 -600 1220 -600 {lab=t5}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l26 sig_type=std_logic lab=t5}
N 1090 -520 1090 -500 {lab=vctrl}
C {devices/lab_pin.sym} 1090 -500 0 0 {name=l27 sig_type=std_logic lab=vctrl}
N 1090 -680 1090 -700 {lab=vbp}
C {devices/lab_pin.sym} 1090 -700 0 0 {name=l28 sig_type=std_logic lab=vbp}
N 1150 -680 1150 -700 {lab=vdd}
C {devices/lab_pin.sym} 1150 -700 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 1150 -520 1150 -500 {lab=vss}
C {devices/lab_pin.sym} 1150 -500 0 0 {name=l30 sig_type=std_logic lab=vss}
C {eis_dl_stage.sym} 1400 -600 0 0 {name=x6}
N 1320 -600 1300 -600 {lab=t5}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l31 sig_type=std_logic lab=t5}
N 1480 -600 1500 -600 {lab=t6}
C {devices/lab_pin.sym} 1500 -600 0 1 {name=l32 sig_type=std_logic lab=t6}
N 1370 -520 1370 -500 {lab=vctrl}
C {devices/lab_pin.sym} 1370 -500 0 0 {name=l33 sig_type=std_logic lab=vctrl}
N 1370 -680 1370 -700 {lab=vbp}
C {devices/lab_pin.sym} 1370 -700 0 0 {name=l34 sig_type=std_logic lab=vbp}
N 1430 -680 1430 -700 {lab=vdd}
C {devices/lab_pin.sym} 1430 -700 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 1430 -520 1430 -500 {lab=vss}
C {devices/lab_pin.sym} 1430 -500 0 0 {name=l36 sig_type=std_logic lab=vss}
C {eis_dl_stage.sym} 1680 -600 0 0 {name=x7}
N 1600 -600 1580 -600 {lab=t6}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l37 sig_type=std_logic lab=t6}
N 1760 -600 1780 -600 {lab=t7}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l38 sig_type=std_logic lab=t7}
N 1650 -520 1650 -500 {lab=vctrl}
C {devices/lab_pin.sym} 1650 -500 0 0 {name=l39 sig_type=std_logic lab=vctrl}
N 1650 -680 1650 -700 {lab=vbp}
C {devices/lab_pin.sym} 1650 -700 0 0 {name=l40 sig_type=std_logic lab=vbp}
N 1710 -680 1710 -700 {lab=vdd}
C {devices/lab_pin.sym} 1710 -700 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 1710 -520 1710 -500 {lab=vss}
C {devices/lab_pin.sym} 1710 -500 0 0 {name=l42 sig_type=std_logic lab=vss}
C {eis_dl_stage.sym} 1960 -600 0 0 {name=x8}
N 1880 -600 1860 -600 {lab=t7}
C {devices/lab_pin.sym} 1860 -600 0 0 {name=l43 sig_type=std_logic lab=t7}
N 2040 -600 2060 -600 {lab=t8}
C {devices/lab_pin.sym} 2060 -600 0 1 {name=l44 sig_type=std_logic lab=t8}
N 1930 -520 1930 -500 {lab=vctrl}
C {devices/lab_pin.sym} 1930 -500 0 0 {name=l45 sig_type=std_logic lab=vctrl}
N 1930 -680 1930 -700 {lab=vbp}
C {devices/lab_pin.sym} 1930 -700 0 0 {name=l46 sig_type=std_logic lab=vbp}
N 1990 -680 1990 -700 {lab=vdd}
C {devices/lab_pin.sym} 1990 -700 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 1990 -520 1990 -500 {lab=vss}
C {devices/lab_pin.sym} 1990 -500 0 0 {name=l48 sig_type=std_logic lab=vss}
C {eis_dl_stage.sym} 2240 -600 0 0 {name=xdummy}
N 2160 -600 2140 -600 {lab=t8}
C {devices/lab_pin.sym} 2140 -600 0 0 {name=l49 sig_type=std_logic lab=t8}
N 2320 -600 2340 -600 {lab=dummy}
C {devices/lab_pin.sym} 2340 -600 0 1 {name=l50 sig_type=std_logic lab=dummy}
N 2210 -520 2210 -500 {lab=vctrl}
C {devices/lab_pin.sym} 2210 -500 0 0 {name=l51 sig_type=std_logic lab=vctrl}
N 2210 -680 2210 -700 {lab=vbp}
C {devices/lab_pin.sym} 2210 -700 0 0 {name=l52 sig_type=std_logic lab=vbp}
N 2270 -680 2270 -700 {lab=vdd}
C {devices/lab_pin.sym} 2270 -700 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 2270 -520 2270 -500 {lab=vss}
C {devices/lab_pin.sym} 2270 -500 0 0 {name=l54 sig_type=std_logic lab=vss}
T {replica_n  replica NMOS  nfet_01v8  1 x 1 / 2} -40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=Mreplica_n_1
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
N -20 -250 -40 -250 {lab=vctrl}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l55 sig_type=std_logic lab=vctrl}
N 20 -250 50 -250 {lab=vss}
C {devices/lab_pin.sym} 50 -250 0 1 {name=l56 sig_type=std_logic lab=vss}
N 20 -280 20 -300 {lab=vbp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l57 sig_type=std_logic lab=vbp}
N 20 -220 20 -200 {lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l58 sig_type=std_logic lab=vss}
T {diode_p  vbp diode  pfet_01v8_lvt  1 x 2 / 0.5} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=Mdiode_p_1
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
N -20 50 -40 50 {lab=vbp}
C {devices/lab_pin.sym} -40 50 0 0 {name=l59 sig_type=std_logic lab=vbp}
N 20 50 50 50 {lab=vdd}
C {devices/lab_pin.sym} 50 50 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 20 80 20 100 {lab=vbp}
C {devices/lab_pin.sym} 20 100 0 1 {name=l61 sig_type=std_logic lab=vbp}
N 20 20 20 0 {lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l62 sig_type=std_logic lab=vdd}
