* One point of the tuning curve: the delay from in to t8 on the rising input edge, at the servo's point
.control
if $?servo_failed
  quit
end
set step_time = "$&step_limit"
set end_time = "$&stop_edge"
tran 5p $end_time 0 $step_time
let half = supply / 2
meas tran edge_in when v(in)=$&half rise=1
meas tran edge_out when v(t8)=$&half rise=1
let delay = edge_out - edge_in
echo "below_vdd = $below"
echo "delay = $&delay"
.endc
