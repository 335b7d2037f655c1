sylis active supply current while comparing at 20 MHz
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
save v(flag) v(ready) v(pad) v(core) v(tsense) v(supply) i(vimacro) i(visense)
let tstop = 8u
let max_step = 1n
.endc
.include $ROOT/benches/lib/wake.inc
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
let idd_ua = (i_supply + i_sense)*1e6
let sense_ua = i_sense*1e6
echo "sense line current $&sense_ua uA"
echo "idd_ua = $&idd_ua"
* analysis time for the bench's CPU record
rusage time
.endc
.end
