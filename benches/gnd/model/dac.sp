sylis_bias and sylis_gdac threshold step at code 7 and bias start from pd falling

* gear integration, because trapezoidal steps put false current spikes on the mirror outputs
.option method=gear

vsupply supply 0 {vdd}
rsupply supply pad 1
rgpad gpad 0 1
vcore core_src gpad 3m
rcore core_src core 2
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd pd_src pd 1k
cpd pd 0 0.3p
vhigh code_high 0 {vdd}

* reference loaded by the preamplifier and the stage 2 tail turn-rounds
xbias pad gpad pd ib_pre ib_st2 ib_dac biasok sylis_bias
xlst2 ib_st2 ib_st2 gpad gpad sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage 2 turn-round input
xbiasok_load biasok gpad gpad pad pad biasok_buf sky130_fd_sc_hd__buf_1

* code 7, the whole string
rc0 code_high c0 1k
rc1 code_high c1 1k
rc2 code_high c2 1k
xdac pad gpad pd gpad core c0 c1 c2 ib_dac vthg snc sylis_gdac

* the preamplifier in unity feedback with its compare switches closed, so both plates load the taps
vaz1 az1 0 {vdd}
vaz1_b az1_b 0 0
vsense_g sense_g 0 {vdd}
vcmp_g cmp_g 0 0
xpre pad gpad pd gpad vthg snc ib_pre az1 az1_b sense_g cmp_g out_p out_n sylis_gpreamp

.control
set tap_hi = vthg
set tap_lo = gpad
.endc
.include $ROOT/benches/lib/model_dac.ctl
.end
