.control
set num_threads=1
save v(dec) v(sdrop) v(supply)
let period = 50n
let previous = 2m

* two cycles of auto-zero before the searches
let tnext = 25n + 2*period + 10n
stop when time > $&tnext
tran 0.1n 2.2u
let vdd = v(supply)[0]
let half = 0.5*vdd

* the offset searched twice, each decision one cycle after a decision at the previous input,
* first +2 mV from threshold, then -2 mV
let offsets = vector(2)
let pass = 0
while pass < 2
  let lo = -2m
  let hi = 2.1m
  let current = (lo + hi)/2
  let drop_hi = 0
  let flagged = 0
  let step = 0
  while step < 9
    alter vctl dc = $&previous
    let tnext = tnext + period
    delete all
    stop when time > $&tnext
    resume
    alter vctl dc = $&current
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
    let step = step + 1
  end
  if flagged < 0.5
    echo "no decision above threshold in the search range, memory not printed"
    quit 1
  end
  let offsets[pass] = drop_hi*1000
  let previous = -previous
  let pass = pass + 1
end

let after_high_mv = offsets[0]
let after_low_mv = offsets[1]
let memory_mv = (after_high_mv - after_low_mv)/2
echo "after_high_mv = $&after_high_mv"
echo "after_low_mv = $&after_low_mv"
echo "memory_mv = $&memory_mv"
rusage time
.endc
