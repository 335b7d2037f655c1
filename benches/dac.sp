sylis_dac threshold taps and plate settling at codes 4 and 7

.option method=gear

vsupply supply 0 {vdd}
rsupply supply pad 1
vcore core_src pad -3m
rcore core_src core 1
vpd pd_src 0 0
rpd pd_src pd 5k
vhigh code_high 0 {vdd}

* code 4
xbias_4 pad 0 pd pre_4 st2_4 dac_4 ok_4 sylis_bias
xlst2_4 st2_4 st2_4 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
rc0_4 0 c0_4 10k
rc1_4 0 c1_4 10k
rc2_4 code_high c2_4 10k
xdac_4 pad 0 pd pad core c0_4 c1_4 c2_4 dac_4 vth_4 snp_4 sylis_dac

* code 7
xbias_7 pad 0 pd pre_7 st2_7 dac_7 ok_7 sylis_bias
xlst2_7 st2_7 st2_7 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
rc0_7 code_high c0_7 10k
rc1_7 code_high c1_7 10k
rc2_7 code_high c2_7 10k
xdac_7 pad 0 pd pad core c0_7 c1_7 c2_7 dac_7 vth_7 snp_7 sylis_dac

* each dac drives its own preamplifier, auto-zeroed until 2 us, then sense off and compare on
vaz1 az1_src 0 pwl(0 {vdd} 1.999u {vdd} 1.9995u 0)
raz1 az1_src az1 1k
vaz1_b az1_b_src 0 pwl(0 0 1.999u 0 1.9995u {vdd})
raz1_b az1_b_src az1_b 1k
vsense_g sense_src 0 pwl(0 0 2u 0 2.0005u {vdd})
rsense_g sense_src sense_g 1k
vcmp_g cmp_src 0 pwl(0 {vdd} 2.002u {vdd} 2.0025u 0)
rcmp_g cmp_src cmp_g 1k
xpre_4 pad 0 pd pad vth_4 snp_4 pre_4 az1 az1_b sense_g cmp_g out_p4 out_n4 sylis_preamp
xpre_7 pad 0 pd pad vth_7 snp_7 pre_7 az1 az1_b sense_g cmp_g out_p7 out_n7 sylis_preamp

.control
set num_threads=1
save pad core vth_4 vth_7 snp_4 xpre_4.platep xpre_4.platen xpre_7.platep
tran 1n 2.1u 0 0.2n
meas tran vp find pad at=1.99u
meas tran vn find core at=1.99u
meas tran v4 find vth_4 at=1.99u
meas tran v7 find vth_7 at=1.99u
let code4_mv = (vp - v4)/1m
let step_mv = (vp - v7)/7m
let sense_n_mv = (vp - vn)/1m

* time constant from the settling tail, after the compare switch kick, and time to within 0.1 mV
meas tran pf_vth find v(xpre_4.platep) at=2.1u
meas tran pa_vth find v(xpre_4.platep) at=2.004u
meas tran pb_vth find v(xpre_4.platep) at=2.006u
let tau_vth_ns = 2/ln((pa_vth - pf_vth)/(pb_vth - pf_vth))
let err_vth = abs(v(xpre_4.platep) - pf_vth)
meas tran tin_vth when err_vth=0.1m cross=last from=2.0025u
let settle_vth_ns = (tin_vth - 2.002u)/1n

meas tran pf_snp find v(xpre_4.platen) at=2.1u
meas tran pa_snp find v(xpre_4.platen) at=2.004u
meas tran pb_snp find v(xpre_4.platen) at=2.006u
let tau_snp_ns = 2/ln((pa_snp - pf_snp)/(pb_snp - pf_snp))
let err_snp = abs(v(xpre_4.platen) - pf_snp)
meas tran tin_snp when err_snp=0.1m cross=last from=2.0025u
let settle_snp_ns = (tin_snp - 2.002u)/1n

meas tran pf_vth7 find v(xpre_7.platep) at=2.1u
meas tran pa_vth7 find v(xpre_7.platep) at=2.004u
meas tran pb_vth7 find v(xpre_7.platep) at=2.006u
let tau_vth7_ns = 2/ln((pa_vth7 - pf_vth7)/(pb_vth7 - pf_vth7))
let err_vth7 = abs(v(xpre_7.platep) - pf_vth7)
meas tran tin_vth7 when err_vth7=0.1m cross=last from=2.0025u
let settle_vth7_ns = (tin_vth7 - 2.002u)/1n

echo "code4_mv = $&code4_mv"
echo "step_mv = $&step_mv"
echo "sense_n_mv = $&sense_n_mv"
echo "tau_vth_ns = $&tau_vth_ns"
echo "tau_snp_ns = $&tau_snp_ns"
echo "tau_vth7_ns = $&tau_vth7_ns"
echo "settle_vth_ns = $&settle_vth_ns"
echo "settle_snp_ns = $&settle_snp_ns"
echo "settle_vth7_ns = $&settle_vth7_ns"
.endc
.end
