v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {eis_ssf testbench  5 uA reference, 2 pF load, 1.8 V supply, tt} -120 -620 0 0 0.4 0.4 {}
T {vin = 0.771 V puts out 0.55 V below VDD at tt} -120 -570 0 0 0.3 0.3 {}
N 400 -420 400 -380 {lab=vdd}
N 400 -220 400 -180 {lab=GND}
N 260 -320 300 -320 {lab=in}
N 260 -280 300 -280 {lab=ibias}
N 500 -300 600 -300 {lab=out}
N 600 -300 600 -280 {lab=out}
N 600 -220 600 -180 {lab=GND}
N 0 -340 0 -360 {lab=vdd}
N 0 -280 0 -260 {lab=GND}
N 140 -340 140 -360 {lab=vdd}
N 140 -280 140 -260 {lab=ibias}
N 0 -140 0 -160 {lab=in}
N 0 -80 0 -60 {lab=GND}
C {eis_ssf.sym} 400 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 -180 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 260 -320 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 260 -280 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/capa.sym} 600 -250 0 0 {name=Cload
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/gnd.sym} 600 -180 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 -310 0 0 {name=Vdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 -260 0 0 {name=l8 lab=GND}
C {devices/isource.sym} 140 -310 0 0 {name=Iref value=\{iref\}}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -260 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 0 -110 0 0 {name=Vin value="dc \{vin\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/gnd.sym} 0 -60 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/corner.sym} 760 -440 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 760 -260 0 0 {name=COMMANDS only_toplevel=true
value="
.param vdd=1.8 iref=5u vin=0.771
.temp 27
.control
op
let below_vdd = v(vdd) - v(out)
let idd = -i(Vdd)
echo \\"below_vdd = $&below_vdd\\"
echo \\"idd = $&idd\\"
ac dec 40 1k 10g
meas ac gain find vm(out) at=100k
let corner = gain / sqrt(2)
meas ac bw when vm(out)=$&corner fall=1
echo \\"gain = $&gain\\"
echo \\"bw = $&bw\\"
write tb_eis_ssf.raw
.endc
"}
