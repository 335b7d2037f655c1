sylis_gnd comparator chain decisions at small inputs
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/core.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m vss_m sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore

.control
set plate_p = xdut.snc
set plate_n = xdut.vthg
.endc
.include $ROOT/benches/lib/chain.ctl
.end
