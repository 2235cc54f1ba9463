v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 120 -70 100 -70 {}
L 4 120 -50 100 -50 {}
L 4 120 -30 100 -30 {}
L 4 120 -10 100 -10 {}
L 4 120 10 100 10 {}
L 4 120 30 100 30 {}
L 4 120 50 100 50 {}
L 4 120 70 100 70 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=in dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vctrl dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=t1 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=t2 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=t3 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=t4 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=t5 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=t6 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=t7 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=t8 dir=out}
T {@symname} -90 -10 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
T {vdd} -10 -115 0 0 0.2 0.2 {}
T {vss} -10 103 0 0 0.2 0.2 {}
T {in} -95 -27 0 0 0.2 0.2 {}
T {vctrl} -95 13 0 0 0.2 0.2 {}
T {t1} 95 -77 0 1 0.2 0.2 {}
T {t2} 95 -57 0 1 0.2 0.2 {}
T {t3} 95 -37 0 1 0.2 0.2 {}
T {t4} 95 -17 0 1 0.2 0.2 {}
T {t5} 95 3 0 1 0.2 0.2 {}
T {t6} 95 23 0 1 0.2 0.2 {}
T {t7} 95 43 0 1 0.2 0.2 {}
T {t8} 95 63 0 1 0.2 0.2 {}
