sylis_dac threshold at codes 0 to 7, settled in the compare phase
.param code0=0 code1=0 code2=0
.include $ROOT/spice/sylis_bias.spice
.include $ROOT/spice/sylis_phase.spice
.include $ROOT/spice/sylis_preamp.spice
.include $ROOT/spice/sylis_stage2.spice
.include $ROOT/spice/sylis_latch.spice
.include $ROOT/spice/sylis_core.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/core.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n pd code0 code1 code2 phase lclk dec biasok sylis_core

.control
set num_threads=1
save v(xdut.vth) v(xdut.snp) v(supply)
let period = 50n

* code 0 is read 1 ns before the fourth decision, every later code three cycles after it is set
let tread = 25n + 4*period - 1n
stop when time > $&tread
* steps of at most 0.5 ns; without a maximum ngspice steps at tstep, 0.1 ns, throughout
tran 0.1n 2u 0 0.5n
let vdd = v(supply)[0]

let worst = 0
let missing = 0
let code = 0
while code < 8
  if code > 0
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4)
    let level0 = bit0*vdd
    let level1 = bit1*vdd
    let level2 = bit2*vdd
    alter vcode0 dc = $&level0
    alter vcode1 dc = $&level1
    alter vcode2 dc = $&level2
    let tread = tread + 3*period
    delete all
    stop when time > $&tread
    resume
  end

  * the reading must be the point just after tread, or the run ended early
  let n = length(time)
  let late = time[n-1] - tread
  if late < 0 or late > 0.5n
    let missing = missing + 1
    echo "code $&code: no reading at $&tread s"
  else
    let output_mv = 1e3*(v(xdut.snp)[n-1] - v(xdut.vth)[n-1])
    let error_mv = abs(output_mv - code)
    if error_mv > worst
      let worst = error_mv
    end
    echo "code $&code: snp - vth $&output_mv mV, error $&error_mv mV"
  end
  let code = code + 1
end

if missing < 0.5
  echo "code_error_mv = $&worst"
else
  echo "$&missing codes have no reading, code error not printed"
end
rusage time
.endc
.end
