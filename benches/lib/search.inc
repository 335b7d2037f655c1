.control
* successive approximation of the strap current between lo and hi, one decision a cycle,
* the current changed 3 ns after the falling edge that registers each decision
let current = (lo + hi)/2
let drop_hi = 0
let flagged = 0
let rstrap = 1
let step = 0
alter vctl dc = $&current
while step < steps
  let tnext = tnext + period
  delete all
  stop when time > $&tnext
  resume
  let n = length(time)
  let drop = v(sdrop)[n-1]
  let rstrap = drop/current
  if v(flag)[n-1] > half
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
.endc
