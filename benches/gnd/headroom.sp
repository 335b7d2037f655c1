sylis_gnd preamplifier and stage 2 headroom and gain
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/pins.inc

* one release from an operating point in auto-zero, then a held compare phase
vphase phase_src 0 pwl(0 {vdd} 15n {vdd} 15.3n 0)
rphase phase_src phase 500
vlclk lclk_src 0 dc 0
rlclk lclk_src lclk 500
vpd pd_src 0 dc 0
rpd pd_src pd 1k

* channel, plates stepped by about 2 mV at compare, latch held in reset
xdut vdd_m vss_m sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1

.control
set plate_p = xdut.snc
set plate_n = xdut.vthg
set tails_from_vdd = 1
.endc
.include $ROOT/benches/lib/headroom.ctl
.end
