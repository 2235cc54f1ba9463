* pnp cell with the 3.40 um emitter diode-connected, base-emitter voltage at 1 uA from the supply into the emitter
Vdd vdd 0 {vdd}
Ie vdd e 1u
Xdut 0 0 e eis_pnp_large
.control
set num_threads=1
op
let vbe = v(e)
echo "vbe = $&vbe"
.endc
.end
