* model bench of either macro: the transistor trip point at code 4
.control
set num_threads=1
save v(dec) v(sdrop) v(supply) v(tsense)
let period = 50n

* four cycles of auto-zero before the search
let tnext = 25n + 4*period + 10n
stop when time > $&tnext
tran 0.1n 1.2u
let vdd = v(supply)[0]
let half = 0.5*vdd

* search from zero to three times 4 mV*T/300 K, as the model's search does
let temp_c = 27 + (v(tsense)[0] - 1)/0.01
let thr = 4m*(temp_c + 273.15)/300
let lo = 0
let hi = 3*thr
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
  let trip_mv = drop_hi*1000
  echo "trip_mv = $&trip_mv"
else
  echo "no decision above threshold in the search range, trip point not printed"
end
rusage time
.endc
