sylis preamplifier and stage 2 headroom and gain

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
vpd PD 0 0

* one release from an operating point in auto-zero, then a held compare phase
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

* chain
xpre VDD 0 PD SENSE_P VTH SNP IB_PRE AZ1 AZ1_B SAZ_B CMP_B pre_p pre_n sylis_preamp
xst2 VDD 0 PD pre_p pre_n IB_ST2 AZ2 AZ2_B lat_p lat_n sylis_stage2
xlatch VDD 0 lat_p lat_n 0 DEC sylis_latch

.control
set num_threads=1
save v(lat_p) v(lat_n) v(xpre.gp) v(xpre.tail) v(xst2.tail)
op
let stored_v = v(xpre.gp)
let tail_vds_pre = v(xpre.tail)
let tail_vds_st2 = v(xst2.tail)
echo "stored_v = $&stored_v"
echo "tail_vds_pre = $&tail_vds_pre"
echo "tail_vds_st2 = $&tail_vds_st2"
tran 20p 100n
linearize v(lat_p) v(lat_n) v(xpre.tail) v(xst2.tail)
let output = v(lat_p) - v(lat_n)
let start = 24.4n/20p
let final = length(output) - 1
let a1a2 = (output[final] - output[start])/2m
let compare_tail_pre = v(xpre.tail)[final]
let compare_tail_st2 = v(xst2.tail)[final]
echo "a1a2 = $&a1a2"
echo "compare_tail_vds_pre = $&compare_tail_pre"
echo "compare_tail_vds_st2 = $&compare_tail_st2"
.endc
.end
