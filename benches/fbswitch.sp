sylis preamplifier feedback switch resistance against node voltage
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/pins.inc

* channel held in auto-zero for the stored level
vphase phase_src 0 dc {vdd}
rphase phase_src phase 500
vlclk lclk_src 0 dc 0
rlclk lclk_src lclk 500
vpd pd_src 0 dc 0
rpd pd_src pd 1k
xdut vdd_m 0 sense_p sense_n pd code0 code1 code2 phase lclk dec biasok sylis_core
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1

* switch under test in a second preamplifier on the channel's own switch lines and plates
* Its PD is high, so the pair is off and only the switch carries current. A 1 uA probe
* current is drawn from the gate node, and the drain port is swept.
vpd_off pd_off_src 0 dc {vdd}
rpd_off pd_off_src pd_off 1k
vnode node 0 0.8
xswitch vdd_m 0 pd_off sense_p xdut.vth xdut.snp ib_off xdut.az1 xdut.az1_b xdut.saz_b xdut.cmp_b
+ sw_p node sylis_preamp
iprobe xswitch.gp 0 dc 1u

.control
set sweep_lo = 0.8
set sweep_hi = 1.6
.endc
.include $ROOT/benches/lib/fbswitch.ctl
.end
