* Input servo of the follower benches, setting out below_vdd under vdd
.control
set num_threads=1
set numdgt=12
op
let servo_start = v(target) - 0.5
set servo_target = "$&v(target)"
set servo_vin = "$&servo_start"
set servo_slope = 1
set servo_prev = 0
set servo_fprev = 0
set servo_step = 0
repeat 40
  alter Vin dc = $servo_vin
  op
  let servo_error = v(out) - $servo_target
  set servo_f = "$&servo_error"
  if abs(servo_error) < 2e-6
    break
  end
  if $servo_step > 0
    let servo_moved = $servo_vin - $servo_prev
    if abs(servo_moved) < 1e-9
      break
    end
    let servo_gain = (servo_error - $servo_fprev) / servo_moved
    if servo_gain < 0.05
      let servo_gain = 0.05
    end
    set servo_slope = "$&servo_gain"
  end
  set servo_prev = $servo_vin
  set servo_fprev = $servo_f
  let servo_next = $servo_vin - servo_error / $servo_slope
  set servo_vin = "$&servo_next"
  let servo_count = $servo_step + 1
  set servo_step = "$&servo_count"
end
if abs(servo_error) > 1e-4
  echo "servo: out stays $&servo_error V off the window point, no figure is printed"
  set servo_failed
end
.endc
