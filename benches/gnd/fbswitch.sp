sylis_gnd preamplifier feedback switch resistance against node voltage
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/pins.inc

* channel held in auto-zero for the stored level
vphase phase_src 0 dc {vdd}
rphase phase_src phase 500
vlclk lclk_src 0 dc 0
rlclk lclk_src lclk 500
vpd pd_src 0 dc 0
rpd pd_src pd 1k
xdut vdd_m vss_m sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1

* switch under test, the transmission gate from OUTN to gp, in a second preamplifier on the
* channel's own switch lines and plates. Its PD is high, so its tail and pair are off and only
* the switch carries the probe current.
vpd_off pd_off_src 0 dc {vdd}
rpd_off pd_off_src pd_off 1k
vnode node 0 0.8
xswitch vdd_m vss_m pd_off sense_r xdut.vthg xdut.snc ib_off xdut.az1 xdut.az1_b xdut.saz_b
+ xdut.cmp_b sw_p node sylis_gpreamp
iprobe xswitch.gp 0 dc 1u

* the stored level is 0.55 to 1.06 v at the corners and crossings
.control
set sweep_lo = 0.3
set sweep_hi = 1.3
.endc
.include $ROOT/benches/lib/fbswitch.ctl
.end
