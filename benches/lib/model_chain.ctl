* model bench of either macro: residual offset at code 0 and the compare window
.control
set num_threads=1
save v(dec) v(sdrop) v(supply) v(phase) v(lclk) v(xdut.cmp_b) v(xdut.lclk_l)
let period = 50n

* four cycles of auto-zero before the search
let tnext = 25n + 4*period + 10n
stop when time > $&tnext
tran 0.1n 1.2u
let vdd = v(supply)[0]
let half = 0.5*vdd

* phase timing of the third cycle, in which the chain already runs
meas tran phase_fall_s when v(phase)=half fall=3
meas tran compare_on_s when v(xdut.cmp_b)=half fall=1 from=$&phase_fall_s
meas tran lclk_rise_s when v(lclk)=half rise=1 from=$&phase_fall_s
meas tran latch_clock_s when v(xdut.lclk_l)=half rise=1 from=$&phase_fall_s
echo "phase_fall_s = $&phase_fall_s"
echo "compare_on_s = $&compare_on_s"
echo "lclk_rise_s = $&lclk_rise_s"
echo "latch_clock_s = $&latch_clock_s"

* successive approximation of the strap drop, read at the latch 10 ns after each decision
let lo = -2m
let hi = 2.1m
let current = (lo + hi)/2
let drop_hi = 0
let flagged = 0
let step = 0
alter vctl dc = $&current
while step < 11
  let tnext = tnext + period
  delete all
  stop when time > $&tnext
  resume
  let n = length(time)
  let drop = v(sdrop)[n-1]
  if v(dec)[n-1] > half
    let hi = current
    let drop_hi = drop
    let flagged = 1
  else
    let lo = current
  end
  let current = (lo + hi)/2
  alter vctl dc = $&current
  let step = step + 1
end
if flagged > 0.5
  let offset_mv = drop_hi*1000
  echo "offset_mv = $&offset_mv"
else
  echo "no decision above threshold in the search range, offset not printed"
end
rusage time
.endc
