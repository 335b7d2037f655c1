sylis_gnd supply ramp with PD low, READY held until the bias has headroom
.param hold=0 hold_vdd=0
.param final={vdd}
.param target={hold_vdd > 0 ? hold_vdd : final}
.param fast_end={min(1.2, target - 0.05)}
.param tramp={1u + (target - fast_end)/0.15e6}
.csparam tramp={tramp}
.csparam hold={hold}
.csparam hold_vdd={hold_vdd}
.csparam vdd_end={target}
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/spice/sylis_gnd.spice
.include $ROOT/spice/sylis_control.spice
.include $ROOT/spice/sylis_seq_gl.spice
.include $ROOT/build/rtl/sylis_seq_cells.spice
.include $ROOT/benches/lib/gstrap.inc
xdut vdd_m vss_m sense_r sense_c clk pd code0 code1 code2 flag ready sylis_gnd

* gear integration, because with trapezoidal steps of 0.5 ns the kit flops can lose their state on
* a clock edge, which neither 0.25 ns steps nor gear showed
.option method=gear

* supply ramp from 0 V, to 1.2 V in 1 us and then at 0.15 V/us to the final supply or to
* hold_vdd, then held; with hold=1 the bench freezes it where BIASOK first rises, the limit of
* an arbitrarily slow ramp
vramp ramp 0 pwl(0 0 1u {fast_end} {tramp} {target})
vheld held 0 dc 0
vfrozen frozen 0 dc 0
bsup supply 0 v = v(frozen) > 0.5 ? v(held) : v(ramp)
rsup supply pad 0.2
vbounce gbounce 0 dc 0

* the clock and the code pins are scaled by the ramping supply, because a pin driven
* above VDD would forward-bias the input junctions
vclk_unit clk_unit 0 pulse(0 1 25n 0.3n 0.3n 24.7n 50n)
bclk clk_src 0 v = v(supply)*v(clk_unit)
rclk clk_src clk 500

* code 4
vcode0 code0_src 0 dc 0
vcode1 code1_src 0 dc 0
bcode2 code2_src 0 v = v(supply)
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k

* PD low throughout
vpd pd_src 0 dc 0
rpd pd_src pd 1k
cpd pd 0 0.3p

* output loads
xflag_load flag 0 0 vdd_m vdd_m flag_b sky130_fd_sc_hd__inv_1
xready_load ready 0 0 vdd_m vdd_m ready_b sky130_fd_sc_hd__inv_1

.include $ROOT/benches/lib/ramp.ctl
.end
