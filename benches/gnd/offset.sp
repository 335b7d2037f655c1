sylis_gnd residual offset at code 0 after auto-zero
.param code0=0 code1=0 code2=0
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/core.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m vss_m sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore

.include $ROOT/benches/lib/offset.inc
.end
