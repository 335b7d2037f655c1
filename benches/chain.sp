sylis comparator chain decisions at small inputs

* supply and strap ends
vsupply supply 0 {vdd}
rsupply supply VDD 1
cdecouple VDD 0 1n
rsense supply SENSE_P 5

* threshold and strap core end through the dac output resistance
* inputs of +0.3, -0.3, +1, -1, +5, -5 and +0.1 mV, one a decision
vthreshold thsrc 0 {vdd-6m}
rthreshold thsrc VTH 1.5k
vstrap snpsrc 0 pwl(0 {vdd-6.3m} 45n {vdd-6.3m} 46n {vdd-5.7m} 95n {vdd-5.7m} 96n {vdd-7m}
+ 145n {vdd-7m} 146n {vdd-5m} 195n {vdd-5m} 196n {vdd-11m} 245n {vdd-11m} 246n {vdd-1m}
+ 295n {vdd-1m} 296n {vdd-6.1m})
rstrap snpsrc SNP 1.5k

* ptat bias currents through a resistor of the load kind
bptat ptat 0 v=0.0275*(temper+273.15)/300.15
xrref ptat rref 0 sky130_fd_pr__res_high_po w=0.69 l=57
vref rref 0 0
fpre 0 IB_PRE vref 4
fst2 0 IB_ST2 vref 3
vpd PD 0 0

* phase drivers
* Time zero lies 10 ns into a cycle, so the operating point is taken in auto-zero.
vlclk lclk_drv 0 pwl(0 {vdd} 15n {vdd} 15.3n 0 40n 0 40.3n {vdd} 50n {vdd}) r=0
vcmpb cmpb_drv 0 pwl(0 {vdd} 24.5n {vdd} 24.8n 0 44n 0 44.3n {vdd} 50n {vdd}) r=0
vsazb sazb_drv 0 pwl(0 0 24n 0 24.3n {vdd} 44.5n {vdd} 44.8n 0 50n 0) r=0
vaz1 az1_drv 0 pwl(0 {vdd} 15n {vdd} 15.3n 0 44.5n 0 44.8n {vdd} 50n {vdd}) r=0
vaz1b az1b_drv 0 pwl(0 0 15n 0 15.3n {vdd} 44.5n {vdd} 44.8n 0 50n 0) r=0
vaz2 az2_drv 0 pwl(0 {vdd} 23n {vdd} 23.3n 0 44.5n 0 44.8n {vdd} 50n {vdd}) r=0
vaz2b az2b_drv 0 pwl(0 0 23n 0 23.3n {vdd} 44.5n {vdd} 44.8n 0 50n 0) r=0
rlclk lclk_drv LCLK 1k
rcmpb cmpb_drv CMP_B 1k
rsazb sazb_drv SAZ_B 1k
raz1 az1_drv AZ1 1k
raz1b az1b_drv AZ1_B 1k
raz2 az2_drv AZ2 1k
raz2b az2b_drv AZ2_B 1k

* chain
xpre VDD 0 PD SENSE_P VTH SNP IB_PRE AZ1 AZ1_B SAZ_B CMP_B pre_p pre_n sylis_preamp
xst2 VDD 0 PD pre_p pre_n IB_ST2 AZ2 AZ2_B lat_p lat_n sylis_stage2
xlatch VDD 0 lat_p lat_n LCLK DEC sylis_latch

* sequencer input
xload DEC 0 0 VDD VDD dec_b sky130_fd_sc_hd__inv_1
cload DEC 0 5f

.control
set num_threads=1
save v(DEC) v(dec_b)
tran 20p 360n
linearize v(DEC) v(dec_b)
let expected = vector(7)
compose expected values 1 0 1 0 1 0 1
let wrong = 0
let k = 1
while k <= 7
  let index = (50n*k + 5n)/20p
  let bit = v(DEC)[index] gt v(dec_b)[index]
  echo "dec$&k = $&bit"
  if bit ne expected[k-1]
    let wrong = wrong + 1
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong"
.endc
.end
