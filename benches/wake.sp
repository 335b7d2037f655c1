sylis wake from a cold bias to READY with a correct first decision
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/spice/sylis.spice
.include $ROOT/spice/sylis_control.spice
.include $ROOT/spice/sylis_seq_cosim.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/macro.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n clk pd code0 code1 code2 flag ready sylis

.control
set num_threads=1
save v(flag) v(ready) v(sdrop) v(tsense) v(supply) v(pd)
let tstop = 14u
let max_step = 1n
.endc
.include $ROOT/benches/lib/wake.ctl
.end
