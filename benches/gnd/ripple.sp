sylis_gnd false trips at code 1 with 10 MHz bounce on both ends of the ground strap
.param code0=1 code1=0 code2=0
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/spice/sylis_gnd.spice
.include $ROOT/spice/sylis_control.spice
.include $ROOT/spice/sylis_seq_cosim.spice

* ground pad with 50 mV peak to peak of 10 MHz bounce, which moves both ends of the ground strap,
* its phase to CLK set by two quadrature amplitudes
vsup supply 0 {vdd}
rsup supply pad 0.2
vamp_sin amp_sin 0 dc 25m
vamp_cos amp_cos 0 dc 0
bbounce gbounce 0 v = v(amp_sin)*sin(2*pi*10e6*time) + v(amp_cos)*cos(2*pi*10e6*time)

.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/macro.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m vss_m sense_r sense_c clk pd code0 code1 code2 flag ready sylis_gnd

.control
set num_threads=1
save v(flag) v(ready) v(sdrop) v(tsense) v(supply)
let tstop = 10u
let max_step = 1n
.endc
.include $ROOT/benches/lib/ripple.ctl
.end
