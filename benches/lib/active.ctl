* active current bench of either macro: 20 decisions after the wake
.include wake.inc
.control
* 20 decisions, the strap alternating at half and one and a half times the threshold
let t_start = tnext
let cycle = 0
while cycle < 20
  let odd = cycle - 2*floor(cycle/2)
  let current = (0.5 + odd)*thr
  alter vctl dc = $&current
  let tnext = tnext + period
  delete all
  stop when time > $&tnext
  resume
  let cycle = cycle + 1
end
let t_end = tnext
meas tran i_supply avg i(vimacro) from=$&t_start to=$&t_end
meas tran i_sense avg i(visense) from=$&t_start to=$&t_end
* the sense line draws from the supply in sylis and returns to ground in sylis_gnd
let idd_ua = (i_supply + $sense_from_supply*i_sense)*1e6
let sense_ua = i_sense*1e6
echo "sense line current $&sense_ua uA"
echo "idd_ua = $&idd_ua"
* analysis time for the bench's CPU record
rusage time
.endc
