sylis comparator chain decisions at small inputs
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/core.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n pd code0 code1 code2 phase lclk dec biasok sylis_core

.control
set plate_p = xdut.vth
set plate_n = xdut.snp
.endc
.include $ROOT/benches/lib/chain.ctl
.end
