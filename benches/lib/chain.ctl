* chain bench of either macro: decisions at small plate inputs around the code 4 threshold;
* the deck names the sources of the two plates in compare, plate_p and plate_n
.control
set num_threads=1

* threshold and strap resistance at this corner
op
let threshold = v($plate_n) - v($plate_p)
set threshold_value = "$&threshold"
alter vctl dc = 4m
op
let threshold = $threshold_value
let rstrap = v(sdrop)/4m
set rstrap_value = "$&rstrap"
let threshold_mv = threshold*1e3
echo "threshold_mv = $&threshold_mv"

* plate inputs of +0.3, -0.3, +1, -1, +5, -5 and +0.1 mV beyond the threshold, then a zero strap
* drop and twice the threshold, one a decision, each set 10 ns after a decision and read at the
* latch 10 ns after the next
let current = (threshold + 0.3m)/rstrap
alter vctl dc = $&current

save v(dec) v(supply)
stop when time > 135n
tran 0.1n 600n
let inputs = vector(9)
let expected = vector(9)
let inputs[0] = 0.3m
let inputs[1] = -0.3m
let inputs[2] = 1m
let inputs[3] = -1m
let inputs[4] = 5m
let inputs[5] = -5m
let inputs[6] = 0.1m
let threshold = $threshold_value
let inputs[7] = -threshold
let inputs[8] = threshold
compose expected values 1 0 1 0 1 0 1 0 1
let rstrap = $rstrap_value
let period = 50n
let tnext = 135n
let vdd = v(supply)[0]
let half = 0.5*vdd
let wrong = 0
let k = 1
while k <= 9
  let n = length(time)
  let bit = v(dec)[n-1] gt half
  echo "dec$&k = $&bit"
  if bit ne expected[k-1]
    let wrong = wrong + 1
  end
  if k < 9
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
