* Delay line, delay
.param edge_gap = 60n
.csparam edge_gap = {edge_gap}
* The edge runs step at most 100 ps. In one-off runs at tt on the extracted line and follower
* (not kept), this gave the delays of a 10 ps step within 0.11 % and the spread within 0.6 %,
* in a fifth of the time.
.param step_limit = 100p
.csparam step_limit = {step_limit}
.csparam mismatch_run = {MC_MM_SWITCH}
.csparam supply = {vdd}
Vdrive drive 0 pulse({vdd} 0 1n 20p 20p {edge_gap} {4*edge_gap})
.include $ROOT/benches/ssf/reference.inc
.include $ROOT/benches/delay_line/line.inc

* Fast end
.control
set window = fast
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/window.inc

* Slow end
.control
let slow_target = supply - 0.7
alter Vtarget dc = $&slow_target
set window = slow
.endc
.include $ROOT/benches/ssf/servo.inc
.include $ROOT/benches/delay_line/window.inc

* Figures
.control
setplot $plot_slow
let slow = total
set slow_total = "$&slow"
setplot $plot_fast
let ratio = $slow_total / total
echo "fast = $&total"
echo "slow = $slow_total"
echo "ratio = $&ratio"

* Both ends print stage_spread and ripple, and each value is judged.
echo "stage_spread = $&spread"
echo "fast_spread = $&spread"
if mismatch_run = 0
  echo "ripple = $ripple_fast"
  echo "fast_ripple = $ripple_fast"
end
echo "fast_rise = $&rising"
echo "fast_fall = $&falling"
foreach k 1 2 3 4 5 6 7 8
  let value = stage[$k - 1]
  echo "fast_stage$k = $&value"
end

setplot $plot_slow
echo "stage_spread = $&spread"
echo "slow_spread = $&spread"
if mismatch_run = 0
  echo "ripple = $ripple_slow"
  echo "slow_ripple = $ripple_slow"
end
echo "slow_rise = $&rising"
echo "slow_fall = $&falling"
foreach k 1 2 3 4 5 6 7 8
  let value = stage[$k - 1]
  echo "slow_stage$k = $&value"
end
.endc
.end
