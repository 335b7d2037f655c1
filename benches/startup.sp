sylis_bias start-up from pd falling and from a supply ramp

* gear integration, because trapezoidal steps put false current spikes on the mirror outputs
.option method=gear

* pd falling with the supply up
vsa supply_a 0 {vdd}
rsa supply_a vdd_a 10
vpda pd_src_a 0 pwl(0 {vdd} 0.1u {vdd} 0.1005u 0)
rpda pd_src_a pd_a 5k
xbias_a vdd_a 0 pd_a pre_a st2_a dac_a ok_a sylis_bias
vmpa pre_a pre_load_a 0
vmsa st2_a st2_load_a 0
vmda dac_a dac_load_a 0
xlpa pre_load_a pre_load_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsa st2_load_a st2_load_a 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlda dac_load_a dac_load_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoka ok_a 0 0 vdd_a vdd_a ok_b_a sky130_fd_sc_hd__inv_1

* supply ramp with pd held low
vsb supply_b 0 pwl(0 0 1u {vdd})
rsb supply_b vdd_b 10
vpdb pd_src_b 0 0
rpdb pd_src_b pd_b 5k
xbias_b vdd_b 0 pd_b pre_b st2_b dac_b ok_b sylis_bias
vmpb pre_b pre_load_b 0
vmsb st2_b st2_load_b 0
vmdb dac_b dac_load_b 0
xlpb pre_load_b pre_load_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsb st2_load_b st2_load_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xldb dac_load_b dac_load_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokb ok_b 0 0 vdd_b vdd_b ok_b_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vsa#branch vdd_a vdd_b ok_a ok_b vmda#branch vmdb#branch vmpa#branch vmsa#branch
tran 2n 3u 0 5n

let ia = vmda#branch
let ib = vmdb#branch
let ia_end = ia[length(ia)-1]
let ib_end = ib[length(ib)-1]
let ea = abs(ia/ia_end - 1)
let eb = abs(ib/ib_end - 1)
meas tran ta_last when ea=0.02 cross=last
meas tran tb_last when eb=0.02 cross=last
let settle_pd_us = (ta_last - 0.1u)/1u
let settle_ramp_us = (tb_last - 1u)/1u
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
let settle_us = settle_pd_us
if settle_ramp_us > settle_us
  let settle_us = settle_ramp_us
end

let oka = ok_a - 0.5*vdd_a
let okb = ok_b - 0.5*vdd_b
meas tran tok_a when oka=0 rise=last
meas tran tok_b when okb=0 rise=last
meas tran vok_b find vdd_b at=tok_b
let biasok_pd_us = (tok_a - 0.1u)/1u
let iref_ua = ia_end/1u
let ipre_ua = vmpa#branch[length(ia)-1]/1u
let ist2_ua = vmsa#branch[length(ia)-1]/1u
meas tran isupply avg vsa#branch from=2.5u to=3u
let idd_ua = -isupply/1u

echo "settle_us = $&settle_us"
echo "settle_pd_us = $&settle_pd_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "biasok_pd_us = $&biasok_pd_us"
echo "biasok_ramp_vdd = $&vok_b"
echo "iref_ua = $&iref_ua"
echo "ipre_ua = $&ipre_ua"
echo "ist2_ua = $&ist2_ua"
echo "idd_ua = $&idd_ua"
* analysis time for the bench's CPU record
rusage time
.endc
.end
