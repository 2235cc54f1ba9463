* NMOS matched pair as a differential pair: input offset that balances the drain currents
Vdd vdd 0 {vdd}
Itail s 0 20u
Xdut ga gb da db s 0 eis_matched_pair_large
Vga ga 0 dc 0.9
Vgb gb 0 dc 0.9
Vda da 0 dc {vdd - 0.3}
Vdb db 0 dc {vdd - 0.3}
.control
set num_threads=1
set numdgt=12
op
let imbalance = i(Vda) - i(Vdb)
set balanced = "$&imbalance"
alter Vga dc = 0.901
op
let imbalance = i(Vda) - i(Vdb)
let offset = -1m * $balanced / (imbalance - $balanced)
echo "offset = $&offset"
.endc
.end
