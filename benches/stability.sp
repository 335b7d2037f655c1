sylis preamplifier loop gain in auto-zero

* supply and strap end
vsupply supply 0 {vdd}
rsupply supply VDD 1
cdecouple VDD 0 1n
rsense supply SENSE_P 5
vthreshold VTH 0 {vdd-6m}
vstrap SNP 0 {vdd-6m}

* ptat bias currents
bptat ptat 0 v=0.0275*(temper+273.15)/300.15
xrref ptat rref 0 sky130_fd_pr__res_high_po w=0.69 l=57
vref rref 0 0
fpre 0 IB_PRE vref 4
fst2 0 IB_ST2 vref 3

* held in auto-zero
vpd PD 0 0
vaz1 AZ1 0 {vdd}
vaz1b AZ1_B 0 0
vsazb SAZ_B 0 0
vcmpb CMP_B 0 {vdd}
vaz2 AZ2 0 {vdd}
vaz2b AZ2_B 0 0

xpre VDD 0 PD SENSE_P VTH SNP IB_PRE AZ1 AZ1_B SAZ_B CMP_B pre_p pre_n sylis_preamp
xst2 VDD 0 PD pre_p pre_n IB_ST2 AZ2 AZ2_B lat_p lat_n sylis_stage2
xlatch VDD 0 lat_p lat_n 0 DEC sylis_latch

* differential test current at the drains
* The return ratio of the input device is taken from this closed-loop run as
* T = gm*v(gate)/(i - gm*v(gate)), because the loop has no port at which it can be opened.
iinjn 0 pre_n dc 0 ac 0.5
iinjp 0 pre_p dc 0 ac 0.5 180

.control
set num_threads=1
save v(xpre.gp) v(pre_n)
op
let gm_input = @m.xpre.xminp.msky130_fd_pr__nfet_01v8[gm]
set gm_value = "$&gm_input"
ac dec 40 1k 10g
let gm_input = $gm_value
let loop = gm_input*v(xpre.gp)/(0.5 - gm_input*v(xpre.gp))
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
let points = length(magnitude)
let index = 1
let found = 0
while index < points
  if found eq 0
    if magnitude[index] lt 1
      let ratio = ln(magnitude[index-1])/(ln(magnitude[index-1]) - ln(magnitude[index]))
      let ugf = exp(ln(frequency[index-1]) + ratio*(ln(frequency[index]) - ln(frequency[index-1])))
      let crossing = phase[index-1] + ratio*(phase[index] - phase[index-1])
      let found = 1
    end
  end
  let index = index + 1
end
let dc_gain = magnitude[0]
let ugf_mhz = real(ugf)/1e6
let phase_margin_deg = 180 + real(crossing)
echo "loop_gain_dc = $&dc_gain"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
* analysis time for the bench's CPU record
rusage time
.endc
.end
