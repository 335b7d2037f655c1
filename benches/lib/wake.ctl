* wake bench of either macro: two wakes, at zero drop and at twice the threshold
.include wake.inc
.control
let wrong = 0

* first wake, no strap current
meas tran t_ready1 when v(ready)=$&half rise=1
let wake1 = (t_ready1 - 100.25n)*1e6
let n = length(time)
if v(flag)[n-1] > half
  let wrong = wrong + 1
  echo "first decision wrong at zero drop"
end
echo "zero drop: READY $&wake1 us after PD falls"

* sleep for 1 us with twice the threshold on the strap
let current = 2*thr
alter vctl dc = $&current
alter vpd_again dc = $&vdd
let tpd = tnext + 1u
delete all
stop when time > $&tpd
resume
alter vpd_again dc = 0
let n = length(time)
let t_fall = time[n-1]
let tnext = tnext + 1u + 2u
delete all
stop when time > $&tnext
resume

* second wake, each falling edge until READY is set
let checks = 0
let is_ready = 0
while checks < 100
  let n = length(time)
  if v(ready)[n-1] > half
    let is_ready = 1
    break
  end
  let tnext = tnext + period
  delete all
  stop when time > $&tnext
  resume
  let checks = checks + 1
end
if is_ready < 0.5
  echo "READY never rose after the second wake"
  quit
end
meas tran t_ready2 when v(ready)=$&half rise=last
let wake2 = (t_ready2 - t_fall)*1e6
let n = length(time)
if v(flag)[n-1] < half
  let wrong = wrong + 1
  echo "first decision wrong at twice the threshold"
end
echo "twice the threshold: READY $&wake2 us after PD falls"

if wrong < 0.5
  let worst = wake1
  if wake2 > worst
    let worst = wake2
  end
  echo "ready_us = $&worst"
else
  echo "a first decision was wrong, wake time not printed"
end
* analysis time for the bench's CPU record
rusage time
.endc
