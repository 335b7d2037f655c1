sylis trip point at code 4 and flag over a strap ramp
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/spice/sylis.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/macro.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n clk pd code0 code1 code2 flag ready sylis

.control
set num_threads=1
save v(flag) v(ready) v(pad) v(core) v(tsense) v(supply)
let tstop = 12u
.endc
.include $ROOT/benches/lib/wake.inc
.control
let lo = 0
let hi = 3*thr
let steps = 11
.endc
.include $ROOT/benches/lib/search.inc
.control
if flagged > 0.5
  let trip_ratio = drop_hi/thr
  let trip_mv = drop_hi*1000
  echo "trip_mv = $&trip_mv"
  echo "trip_ratio = $&trip_ratio"
else
  echo "no flag in the search range, trip ratio not printed"
end

* ramp to twice the threshold and back, one decision a cycle
let wrong = 0
let step = 0
let target = 0.2*thr
let current = target/rstrap
alter vctl dc = $&current
while step < 20
  let tnext = tnext + period
  delete all
  stop when time > $&tnext
  resume
  let n = length(time)
  let drop = v(pad)[n-1] - v(core)[n-1]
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
  if step < 10
    let target = 0.2*thr*(step + 1)
  else
    let target = 0.2*thr*(20 - step) - 0.1*thr
  end
  let current = target/rstrap
  alter vctl dc = $&current
end
echo "wrong_decisions = $&wrong"
let mark_us = time[length(time)-1]*1e6
echo "cpu mark compare $&mark_us"
rusage time
.endc
.end
