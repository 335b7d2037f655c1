.control
set num_threads=1
save v(dec) v(sdrop) v(supply)
let period = 50n

* two cycles of auto-zero before the search
let tnext = 25n + 2*period + 10n
stop when time > $&tnext
* tstep also caps every step at 0.1 ns, and is kept: with 0.5 ns single samples moved by up to
* 65 uV at ss_cold
tran 0.1n 1.2u
let vdd = v(supply)[0]
let half = 0.5*vdd

* successive approximation of the strap drop, read at the latch 10 ns after each decision
let lo = -2m
let hi = 2.1m
let current = (lo + hi)/2
let drop_hi = 0
let flagged = 0
let step = 0
alter vctl dc = $&current
while step < 9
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
* analysis time for the bench's CPU record
rusage time
.endc
