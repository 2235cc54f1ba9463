* One end of the control window
.control
if $?servo_failed
  quit
end

let stop = 1n + 2 * edge_gap
let period = 4 * edge_gap
set stop_time = "$&stop"
set gap_time = "$&edge_gap"
set period_time = "$&period"
set step_time = "$&step_limit"
tran 5p $stop_time 0 $step_time
let half = supply / 2
let band = 0.05 * supply

* Two crossings per node
foreach node t1 t2 t3 t4 t5 t6 t7 t8 in
  let high = v($node) gt half
  let last = length(high) - 1
  let before = last - 1
  let moved = abs(high[1,last] - high[0,before])
  let crossings = mean(moved) * length(moved)
  if abs(crossings - 2) > 0.5
    echo "delay: $node crosses mid-rail $&crossings times at the $window end, no figure is printed"
    quit
  end
end

* Rail-to-rail swing
let settled = 1n + edge_gap
foreach node t2 t4 t6 t8 in
  meas tran low_first find v($node) at=1n
  meas tran high_rise find v($node) at=$&settled
  meas tran low_end find v($node) at=$stop_time
  if low_first > band or low_end > band or high_rise < supply - band
    echo "delay: $node does not swing rail to rail at the $window end, no figure is printed"
    quit
  end
end
foreach node t1 t3 t5 t7
  meas tran high_first find v($node) at=1n
  meas tran low_rise find v($node) at=$&settled
  meas tran high_end find v($node) at=$stop_time
  if high_first < supply - band or high_end < supply - band or low_rise > band
    echo "delay: $node does not swing rail to rail at the $window end, no figure is printed"
    quit
  end
end

* Crossing times
let up = vector(9)
let down = vector(9)
meas tran crossing when v(in)=$&half rise=1
let up[0] = crossing
meas tran crossing when v(in)=$&half fall=1
let down[0] = crossing
foreach k 1 3 5 7
  meas tran crossing when v(t$k)=$&half fall=1
  let up[$k] = crossing
  meas tran crossing when v(t$k)=$&half rise=1
  let down[$k] = crossing
end
foreach k 2 4 6 8
  meas tran crossing when v(t$k)=$&half rise=1
  let up[$k] = crossing
  meas tran crossing when v(t$k)=$&half fall=1
  let down[$k] = crossing
end

* Stage delays
let stage = up[1,8] - up[0,7]
let stage_down = down[1,8] - down[0,7]
let total = up[8] - up[0]
let mean_stage = mean(stage)
let spread = vecmax(abs(stage - mean_stage)) / mean_stage
let odd = 1 - vector(8) % 2
let rising = mean(stage * (1 - odd) + stage_down * odd)
let falling = mean(stage * odd + stage_down * (1 - odd))
set plot_$window = "$curplot"

* Ripple on vctrl
* A mismatch sample skips this run, which takes half the deck's time, because ripple is
* judged at the corners only.
if mismatch_run = 0
  alter @Vdrive[pulse] = [ $&supply 0 1n 50p 50p 950p 2n ]
  tran 5p 60n 0 $step_time
  meas tran swing pp v(out) from=40n to=60n
  set ripple_$window = "$&swing"
  alter @Vdrive[pulse] = [ $&supply 0 1n 20p 20p $gap_time $period_time ]
end
.endc
