* MIM array of 4 x 4 units in a dummy ring, capacitance at 1 MHz against the design value from drawn area and perimeter
* The build writes the design value beside the subcircuit, from the same parameters.
.include $ROOT/build/spice/eis_mim_large.param

Varray top_array 0 dc 0 ac 1
Xarray top_array 0 eis_mim_large

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap_mim_large = -imag(i(Varray)) / (2 * pi * 1e6)
let error_mim_large = cap_mim_large / c_design_eis_mim_large - 1
echo "cap_mim_large = $&cap_mim_large"
echo "cap_error = $&error_mim_large"
.endc
.end
