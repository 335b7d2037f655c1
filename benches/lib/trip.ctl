* trip bench of either macro: wake, the code 4 search and the strap ramp
.include wake.inc
.control
* 0.4 to 1.9 times the nominal threshold in ten steps, the resolution of zero to three times it
* in eleven; a trip point outside fails the row either way
let lo = 0.4*thr
let hi = 1.9*thr
let steps = 10
.endc
.include search.inc
.control
if flagged > 0.5
  let trip_ratio = drop_hi/thr
  let trip_mv = drop_hi*1000
  echo "trip_mv = $&trip_mv"
  echo "trip_ratio = $&trip_ratio"
else
  echo "no flag in the search range, trip ratio not printed"
end

* up to twice the threshold and back, one decision a cycle, each outside 0.7 to 1.4 of it
compose ramp values 0.3 0.65 1.45 1.75 2 1.75 1.45 0.65 0.3
let wrong = 0
let step = 0
let current = ramp[0]*thr/rstrap
alter vctl dc = $&current
while step < length(ramp)
  let tnext = tnext + period
  delete all
  stop when time > $&tnext
  resume
  let n = length(time)
  let drop = v(sdrop)[n-1]
  let dropmv = drop*1000
  let bit = 0
  if v(flag)[n-1] > half
    let bit = 1
  end
  if drop < 0.7*thr
    if bit > 0.5
      let wrong = wrong + 1
    end
  end
  if drop > 1.4*thr
    if bit < 0.5
      let wrong = wrong + 1
    end
  end
  echo "ramp step $&step drop $&dropmv mV flag $&bit"
  let step = step + 1
  if step < length(ramp)
    let current = ramp[step]*thr/rstrap
    alter vctl dc = $&current
  end
end
echo "wrong_decisions = $&wrong"
let mark_us = time[length(time)-1]*1e6
echo "cpu mark compare $&mark_us"
rusage time
.endc
