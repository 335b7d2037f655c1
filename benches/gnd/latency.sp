sylis_gnd latency from a strap step 1 mV beyond the trip point to FLAG
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/spice/sylis_gnd.spice
.include $ROOT/spice/sylis_control.spice
.include $ROOT/spice/sylis_seq_cosim.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/macro.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m vss_m sense_r sense_c clk pd code0 code1 code2 flag ready sylis_gnd

.control
set num_threads=1
save v(flag) v(ready) v(sdrop) v(tsense) v(supply) v(ctl_f)
let tstop = 12u
* 2 ns steps moved the latency at ff_hot by 1.9 ns
let max_step = 1n
.endc
.include $ROOT/benches/lib/latency.ctl
.end
