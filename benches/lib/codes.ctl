* code bench of either macro: trip points of codes 0 to 7 on the core
* the search windows scale by window away from 27 C (make sweep)
.param window=1
.csparam window={window}

.control
set num_threads=1
save v(dec) v(sdrop) v(supply)
let period = 50n

let tnext = 25n + 4*period + 10n
stop when time > $&tnext
* steps of at most 0.5 ns; without a maximum ngspice steps at tstep, 0.1 ns, throughout
tran 0.1n 5u 0 0.5n
let vdd = v(supply)[0]
let half = 0.5*vdd

let worst = 0
let missing = 0
let code = 0
while code < 8
  * code pins, then one cycle for the taps to settle
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let level0 = bit0*vdd
  let level1 = bit1*vdd
  let level2 = bit2*vdd
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2

  * successive approximation within 1 mV of the nominal trip point
  let lo = code*1m*window - 1m
  let hi = code*1m*window + 1.05m
  let current = (lo + hi)/2
  let drop_hi = 0
  let flagged = 0
  alter vctl dc = $&current
  let tnext = tnext + period
  delete all
  stop when time > $&tnext
  resume
  let step = 0
  while step < 7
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
    let error = abs(trip_mv - code)
    if error > worst
      let worst = error
    end
    echo "code $&code trip $&trip_mv mV"
  else
    let missing = missing + 1
    echo "code $&code: no decision above threshold in its search range"
  end
  let code = code + 1
end
if missing < 0.5
  echo "code_error_mv = $&worst"
else
  echo "$&missing codes found no trip point, code error not printed"
end
* analysis time for the bench's CPU record
rusage time
.endc
