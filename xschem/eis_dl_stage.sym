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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 80 0 60 0 {}
L 4 -30 80 -30 60 {}
L 4 -30 -80 -30 -60 {}
L 4 30 -80 30 -60 {}
L 4 30 80 30 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 -32.5 77.5 -27.5 82.5 {name=vctrl dir=in}
B 5 -32.5 -82.5 -27.5 -77.5 {name=vbp dir=in}
B 5 27.5 -82.5 32.5 -77.5 {name=vdd dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=vss dir=inout}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {a} -55 -7 0 0 0.2 0.2 {}
T {y} 55 -7 0 1 0.2 0.2 {}
T {vctrl} -40 43 0 0 0.2 0.2 {}
T {vbp} -40 -55 0 0 0.2 0.2 {}
T {vdd} 20 -55 0 0 0.2 0.2 {}
T {vss} 20 43 0 0 0.2 0.2 {}
