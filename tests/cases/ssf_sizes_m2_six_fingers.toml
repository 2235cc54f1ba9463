# A second size table for the tests: M2 at six fingers instead of four.

[m1]
kind = "pfet_01v8_lvt"
w = 5.0
l = 2.0
fingers = 12

[m2]
kind = "pfet_01v8"
w = 3.0
l = 0.5
fingers = 6

[mirror]
kind = "nfet_01v8"
w = 2.0
l = 2.0
reference = 1
x = 2
out = 10

[cc]
kind = "cap_mim_m3_1"
w = 16.0
l = 16.0

[cc_vdd]
kind = "cap_mim_m3_1"
w = 22.0
l = 11.0

[rz]
kind = "res_xhigh_po_0p35"
l = 1.5
