* latency bench of either macro: the search, then strap steps at eleven phases
.include wake.inc
.control
let lo = 0
let hi = 3*thr
let steps = 10
.endc
.include search.inc
.control
if flagged < 0.5
  echo "no flag in the search range, latency not measured"
  quit
end
let high = (drop_hi + 1m)/rstrap
let worst = 0
let missed = 0

* one step a trial, at 30 to 50 ns after a decision, 2 ns apart
let trial = 0
while trial < 11
  let phase = 30n + 2n*trial

  * strap low for one decision, FLAG must fall
  alter vctl dc = 0
  let tnext = tnext + period
  delete all
  stop when time > $&tnext
  resume
  let n = length(time)
  if v(flag)[n-1] > half
    let missed = missed + 1
    echo "FLAG did not fall before the step"
  end

  * tnext sits 28 ns after the last decision
  let tstep = tnext - 28n + phase
  delete all
  stop when time > $&tstep
  resume
  alter vctl dc = $&high
  let mid = high/2
  let tnext = tnext + period
  let waited = 0
  let seen = 0
  while waited < 4
    delete all
    stop when time > $&tnext
    resume
    let n = length(time)
    if v(flag)[n-1] > half
      let seen = 1
      break
    end
    let tnext = tnext + period
    let waited = waited + 1
  end
  if seen > 0.5
    meas tran t_edge when v(ctl_f)=$&mid rise=last
    meas tran t_flag when v(flag)=$&half rise=last
    let latency = (t_flag - t_edge)*1e9
    let phase_ns = phase*1e9
    echo "step $&phase_ns ns after a decision: latency $&latency ns"
    if latency > worst
      let worst = latency
    end
  else
    let missed = missed + 1
    echo "step $&phase ns after a decision: FLAG never rose"
  end
  let trial = trial + 1
end
if missed < 0.5
  echo "latency_ns = $&worst"
else
  echo "$&missed trials went wrong, latency not printed"
end
* analysis time for the bench's CPU record
rusage time
.endc
