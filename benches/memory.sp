sylis offset after a decision 2 mV above and below threshold, at code 0
.param code0=0 code1=0 code2=0
.include $ROOT/spice/sylis_core.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/core.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n pd code0 code1 code2 phase lclk dec biasok sylis_core

.include $ROOT/benches/lib/memory.ctl
.end
