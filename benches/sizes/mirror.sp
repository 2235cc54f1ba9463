* NMOS current mirror 1:4:8, output currents with every drain at the reference's voltage
Vdd vdd 0 {vdd}
Iref vdd ref 5u
Xdut ref out1 out2 0 0 eis_mirror_large
Eout1 out1 0 ref 0 1
Eout2 out2 0 ref 0 1
.control
set num_threads=1
op
let reference = 5u
let ratio_out1 = -i(Eout1) / reference
let ratio_out2 = -i(Eout2) / reference
let error_out1 = abs(ratio_out1 / 4 - 1)
let error_out2 = abs(ratio_out2 / 8 - 1)
echo "ratio_error = $&error_out1"
echo "ratio_error = $&error_out2"
echo "ratio = $&ratio_out2"
echo "ratio_out1 = $&ratio_out1"
.endc
.end
