* Resistor string of six 5.73 um segments, resistance from a to b over the design value from drawn squares and heads
* The build writes the design value beside the subcircuit, from the same parameters.
.include $ROOT/build/spice/eis_resistor_large.param
Istring 0 a 1u
Xstring a 0 t1 t2 t3 t4 t5 0 eis_resistor_large
* The design value as a voltage, r_design times the same 1 uA, for the control block to read
Vdesign design 0 {r_design_eis_resistor_large * 1u}
.control
set num_threads=1
op
let r_resistor_large = v(a) / 1u
let error_resistor_large = v(a) / v(design) - 1
echo "r_resistor_large = $&r_resistor_large"
echo "r_error = $&error_resistor_large"
.endc
.end
