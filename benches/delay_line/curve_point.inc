* One point of the tuning curve: the delay from in to t8 on the rising input edge, at the servo's point
.control
if $?servo_failed
  quit
end
set step_time = "$&step_limit"
set end_time = "$&stop_edge"
tran 5p $end_time 0 $step_time
let half = supply / 2
let edge_in = -1
let edge_out = -1
meas tran edge_in when v(in)=$&half rise=1
meas tran edge_out when v(t8)=$&half rise=1
if edge_in < 0 or edge_out < edge_in
  echo "curve: t8 does not follow the input at $below V below VDD, no figure is printed"
  quit
end
let delay = edge_out - edge_in
echo "below_vdd = $below"
echo "delay = $&delay"
.endc
