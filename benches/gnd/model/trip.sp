sylis_gcore trip point at code 4
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/core.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m vss_m sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore

.include $ROOT/benches/lib/model_trip.ctl
.end
