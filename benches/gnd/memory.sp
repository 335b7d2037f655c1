sylis_gnd offset after a decision 2 mV above and below threshold, at code 0
.param code0=0 code1=0 code2=0
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/core.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m vss_m sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore

.include $ROOT/benches/lib/memory.ctl
.end
