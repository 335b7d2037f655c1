sylis_bias supply current in power-down

.option method=gear

vsupply supply 0 {vdd}
rsupply supply vdd_sense 10
vidd vdd_sense vdd 0
vpd pd_src 0 {vdd}
rpd pd_src pd 5k
xbias vdd 0 pd pre st2 dac ok sylis_bias
xlpre pre pre 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlst2 st2 st2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xldac dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlok ok 0 0 vdd vdd ok_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vidd#branch ok @m.xbias.xmleak2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmsen1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmsen2.msky130_fd_pr__nfet_01v8[id]
tran 5n 2u

let startup = abs(@m.xbias.xmleak2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias.xminj.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xmsen1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xmsen2.msky130_fd_pr__nfet_01v8[id])
meas tran idd avg vidd#branch from=1.5u to=2u
meas tran istart avg startup from=1.5u to=2u
meas tran ok_max max ok from=1.5u to=2u
let biasok_max_mv = ok_max/1m
let idd_na = idd/1n
let startup_na = istart/1n
echo "idd_na = $&idd_na"
echo "startup_na = $&startup_na"
echo "biasok_max_mv = $&biasok_max_mv"
.endc
.end
