sylis preamplifier residual offset after auto-zero release
.param code0=0 code1=0 code2=0
.include $ROOT/spice/sylis_bias.spice
.include $ROOT/spice/sylis_dac.spice
.include $ROOT/spice/sylis_phase.spice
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
save v(xdut.pre_p) v(xdut.pre_n) v(xdut.vth) v(xdut.snp)
let period = 50n

* two cycles of auto-zero with zero strap current before the cycle that is read
let t_rise = 25n + 2*period
let tnext = t_rise + period + 3n
stop when time > $&tnext
* steps of at most 0.25 ns; without a maximum ngspice steps at tstep, 0.1 ns, throughout
tran 0.1n 400n 0 0.25n

* then 2 mV on the strap from just after the next decision
alter vctl dc = 2m
let tnext = t_rise + 3*period
delete all
stop when time > $&tnext
resume

* output at the end of auto-zero and just before each decision
linearize v(xdut.pre_p) v(xdut.pre_n) v(xdut.vth) v(xdut.snp)
let output = v(xdut.pre_p) - v(xdut.pre_n)
let plates = v(xdut.vth) - v(xdut.snp)
let step_t = time[1] - time[0]
let az_zero = floor((t_rise + 24n)/step_t)
let cmp_zero = floor((t_rise + 49n)/step_t)
let az_drop = floor((t_rise + 2*period + 24n)/step_t)
let cmp_drop = floor((t_rise + 2*period + 49n)/step_t)
let step_zero = output[cmp_zero] - output[az_zero]
let step_drop = output[cmp_drop] - output[az_drop]
let input_zero = plates[cmp_zero]
let input_drop = plates[cmp_drop]

* gain from the 2 mV cycle, then the zero cycle's step referred to the input
let a1 = (step_drop - step_zero)/(input_drop - input_zero)
let residue_mv = 1e3*(step_zero/a1 - input_zero)
let plates_uv = 1e6*input_zero
echo "a1 = $&a1"
echo "plates_uv = $&plates_uv"
echo "residue_mv = $&residue_mv"
rusage time
.endc
.end
