.control
* wake, then each falling edge from 2 us on until READY is set
let period = 50n
let tnext = 2u + 3n
stop when time > $&tnext
* the co-simulated sequencer makes ngspice cut trtol to 1; xtrtol = 7 keeps its default, the
* one the core benches run with. Each bench sets its largest step in max_step; the clock, PD and
* strap-current edges are breakpoints (design notes, CI time and CI on two cores)
set xtrtol=7
tran 0.1n $&tstop 0 $&max_step
let vdd = v(supply)[0]
let half = 0.5*vdd
let mark_us = time[length(time)-1]*1e6
echo "cpu mark start $&mark_us"
rusage time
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
  echo "READY never rose"
  quit
end
let nready = length(time)
let t_ready_us = (time[nready-1] - 3n)*1e6
echo "READY after the falling edge at $&t_ready_us us"
let mark_us = time[nready-1]*1e6
echo "cpu mark wake $&mark_us"
rusage time

* threshold at this temperature, 4 mV at 300 K
let temp_c = 27 + (v(tsense)[nready-1] - 1)/0.01
let thr = 4m*(temp_c + 273.15)/300
.endc
