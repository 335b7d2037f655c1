sylis comparator chain decisions at small inputs
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/core.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n pd code0 code1 code2 phase lclk dec biasok sylis_core

.control
set num_threads=1

* threshold and strap resistance at this corner
op
let threshold = v(xdut.snp) - v(xdut.vth)
set threshold_value = "$&threshold"
alter vctl dc = 4m
op
let threshold = $threshold_value
let rstrap = (v(pad) - v(core))/4m
set rstrap_value = "$&rstrap"
let threshold_mv = threshold*1e3
echo "threshold_mv = $&threshold_mv"

* plate inputs of +0.3, -0.3, +1, -1, +5, -5 and +0.1 mV beyond the threshold, one a decision,
* each set 10 ns after a decision and read at the latch 10 ns after the next
let current = (threshold + 0.3m)/rstrap
alter vctl dc = $&current

save v(dec) v(supply)
stop when time > 135n
tran 0.1n 500n
let inputs = vector(7)
let expected = vector(7)
let inputs[0] = 0.3m
let inputs[1] = -0.3m
let inputs[2] = 1m
let inputs[3] = -1m
let inputs[4] = 5m
let inputs[5] = -5m
let inputs[6] = 0.1m
compose expected values 1 0 1 0 1 0 1
let threshold = $threshold_value
let rstrap = $rstrap_value
let period = 50n
let tnext = 135n
let vdd = v(supply)[0]
let half = 0.5*vdd
let wrong = 0
let k = 1
while k <= 7
  let n = length(time)
  let bit = v(dec)[n-1] gt half
  echo "dec$&k = $&bit"
  if bit ne expected[k-1]
    let wrong = wrong + 1
  end
  if k < 7
    let current = (threshold + inputs[k])/rstrap
    alter vctl dc = $&current
    let tnext = tnext + period
    delete all
    stop when time > $&tnext
    resume
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong"
.endc
.end
