sylis_gnd pmos tail headroom where BIASOK rises on a slow supply ramp with PD low
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice

* gear integration, because trapezoidal steps put false current spikes on the mirror outputs
.option method=gear

* up to the corner's supply in 30 us, slow against the settling, with the core in auto-zero
vsupply supply 0 pwl(0 0 30u {vdd})
rsupply supply vdd 10
vpd pd_src 0 0
rpd pd_src pd 5k
* the core's pins through the impedances of the other benches: PHASE high (auto-zero) and
* LCLK low through 500 ohm, code 4 through 1 kohm, both kelvin lines on ground through 2 ohm
bphase phase_src 0 v = v(vdd)
rphase phase_src phase 500
vlclk lclk_src 0 dc 0
rlclk lclk_src lclk 500
vcode_low code_low 0 dc 0
rcode0 code_low code0 1k
rcode1 code_low code1 1k
bcode2 code2_src 0 v = v(vdd)
rcode2 code2_src code2 1k
rsr sense_r 0 2
rsc sense_c 0 2
xdut vdd 0 sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore
xdec_load dec 0 0 vdd vdd dec_b sky130_fd_sc_hd__inv_1
xok_load biasok 0 0 vdd vdd ok_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd biasok xdut.xpre.tail xdut.xst2.tail
tran 20n 30u 0 20n

* last rise on the way up, because below about 0.6 V the logic levels mean nothing
let ok_level = v(biasok) - 0.5*v(vdd)
meas tran t_ok_rise when ok_level=0 rise=last
meas tran biasok_rise_vdd find v(vdd) at=t_ok_rise
let tail_pre = v(vdd) - v(xdut.xpre.tail)
let tail_st2 = v(vdd) - v(xdut.xst2.tail)
meas tran release_tail_vds_pre find tail_pre at=t_ok_rise
meas tran release_tail_vds_st2 find tail_st2 at=t_ok_rise
echo "biasok_rise_vdd = $&biasok_rise_vdd"
echo "release_tail_vds_pre = $&release_tail_vds_pre"
echo "release_tail_vds_st2 = $&release_tail_vds_st2"
rusage time
.endc
.end
