* Capacitance of a 16 x 16 um cap_mim_m3_1 at 1 MHz
.include corner.spice

Vac top 0 dc 0 ac 1
Xc top 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.control
set num_threads=1
ac lin 1 1meg 1meg
let c = -imag(i(Vac))/(2*pi*1e6)
echo "cap = $&c"
.endc
.end
