sylis false trips at code 1 with 10 MHz supply ripple on both strap ends
.param code0=1 code1=0 code2=0
.include $ROOT/spice/sylis_core.spice
.include $ROOT/spice/sylis.spice
.include $ROOT/spice/sylis_control.spice
.include $ROOT/spice/sylis_seq_cosim.spice

* supply with 50 mV peak to peak of 10 MHz ripple, its phase to CLK set by two quadrature amplitudes
vsup supply_dc 0 {vdd}
vamp_sin amp_sin 0 dc 25m
vamp_cos amp_cos 0 dc 0
bripple supply supply_dc v = v(amp_sin)*sin(2*pi*10e6*time) + v(amp_cos)*cos(2*pi*10e6*time)
rsup supply pad 0.2

.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/macro.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n clk pd code0 code1 code2 flag ready sylis

.control
set num_threads=1
save v(flag) v(ready) v(sdrop) v(tsense) v(supply)
let tstop = 10u
let max_step = 1n
.endc
.include $ROOT/benches/lib/ripple.ctl
.end
