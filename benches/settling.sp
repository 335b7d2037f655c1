sylis preamplifier and stage 2 settling after auto-zero release

* supply and strap ends
vsupply supply 0 {vdd}
rsupply supply VDD 1
cdecouple VDD 0 1n
rsense supply SENSE_P 5

* a 2 mV step at the plates
vthreshold thsrc 0 {vdd-6m}
rthreshold thsrc VTH 1.5k
vstrap snpsrc 0 {vdd-8m}
rstrap snpsrc SNP 1.5k

* ptat bias currents through a resistor of the load kind
bptat ptat 0 v=0.0275*(temper+273.15)/300.15
xrref ptat rref 0 sky130_fd_pr__res_high_po w=0.69 l=57
vref rref 0 0
fpre 0 IB_PRE vref 4
fst2 0 IB_ST2 vref 3
fpre_hold 0 ib_pre_hold vref 4
fst2_hold 0 ib_st2_hold vref 3
vpd PD 0 0

* one release from an operating point in auto-zero
* Time zero lies 10 ns into a cycle. The compare phase is then held, so the value
* at 40 ns is the one a decision would see and the value at 100 ns is final.
vcmpb cmpb_drv 0 pwl(0 {vdd} 24.5n {vdd} 24.8n 0)
vsazb sazb_drv 0 pwl(0 0 24n 0 24.3n {vdd})
vaz1 az1_drv 0 pwl(0 {vdd} 15n {vdd} 15.3n 0)
vaz1b az1b_drv 0 pwl(0 0 15n 0 15.3n {vdd})
vaz2 az2_drv 0 pwl(0 {vdd} 23n {vdd} 23.3n 0)
vaz2b az2b_drv 0 pwl(0 0 23n 0 23.3n {vdd})
rcmpb cmpb_drv CMP_B 1k
rsazb sazb_drv SAZ_B 1k
raz1 az1_drv AZ1 1k
raz1b az1b_drv AZ1_B 1k
raz2 az2_drv AZ2 1k
raz2b az2b_drv AZ2_B 1k

* chain entering compare
xpre VDD 0 PD SENSE_P VTH SNP IB_PRE AZ1 AZ1_B SAZ_B CMP_B pre_p pre_n sylis_preamp
xst2 VDD 0 PD pre_p pre_n IB_ST2 AZ2 AZ2_B lat_p lat_n sylis_stage2
xlatch VDD 0 lat_p lat_n 0 DEC sylis_latch

* chain kept on the strap pad end, for the release residue alone
vsazb_hold SAZ_B_hold 0 0
vcmpb_hold CMP_B_hold 0 {vdd}
xpre_hold VDD 0 PD SENSE_P VTH SNP ib_pre_hold AZ1 AZ1_B SAZ_B_hold CMP_B_hold hold_p hold_n sylis_preamp
xst2_hold VDD 0 PD hold_p hold_n ib_st2_hold AZ2 AZ2_B hold_lat_p hold_lat_n sylis_stage2
xlatch_hold VDD 0 hold_lat_p hold_lat_n 0 DEC_hold sylis_latch

.control
set num_threads=1
save v(pre_p) v(pre_n) v(lat_p) v(lat_n) v(hold_p) v(hold_n)
tran 20p 100n
linearize v(pre_p) v(pre_n) v(lat_p) v(lat_n) v(hold_p) v(hold_n)
let preamp = v(pre_p) - v(pre_n)
let output = v(lat_p) - v(lat_n)
let hold = v(hold_p) - v(hold_n)
let start = 24.4n/20p
let decision = 40n/20p
let release = 23n/20p
let final = length(output) - 1
let a1 = (preamp[final] - preamp[start])/2m
let settled_s = (output[decision] - output[start])/(output[final] - output[start])
let residue_mv = 1e3*(hold[final] - hold[release])/a1
echo "a1 = $&a1"
echo "settled_s = $&settled_s"
echo "residue_mv = $&residue_mv"
.endc
.end
