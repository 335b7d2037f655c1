sylis preamplifier and stage 2 settling after auto-zero release
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/pins.inc

* one release from an operating point in auto-zero
* PHASE falls at 15 ns, where the clock would fall, and the compare phase is then held.
* The value at 40 ns, the next rising edge, is the one a decision would see, and the
* value at 100 ns is final. The latch is held in reset.
vphase phase_src 0 pwl(0 {vdd} 15n {vdd} 15.3n 0)
rphase phase_src phase 500
vlclk lclk_src 0 dc 0
rlclk lclk_src lclk 500
vpd pd_src 0 dc 0
rpd pd_src pd 1k

* channel under test, plates stepped by about 2 mV at compare
xdut vdd_m 0 sense_p sense_n pd code0 code1 code2 phase lclk dec biasok sylis_core
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1

* second channel with both kelvin lines on the strap pad end at code 0, so its plates
* see no step and its stage 2 output shows the release residue alone
rsp_hold sense_line sense_hold 2
vzero zero_src 0 dc 0
rcode_hold zero_src code_hold 1k
xhold vdd_m 0 sense_hold sense_hold pd code_hold code_hold code_hold phase lclk dec_hold biasok_hold sylis_core
xdec_hold_load dec_hold 0 0 vdd_m vdd_m dec_hold_buf sky130_fd_sc_hd__buf_1
xbiasok_hold_load biasok_hold 0 0 vdd_m vdd_m biasok_hold_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* strap current for a plate step of 2 mV above the threshold
op
let threshold = v(xdut.snp) - v(xdut.vth)
set threshold_value = "$&threshold"
alter vctl dc = 4m
op
let threshold = $threshold_value
let rstrap = (v(pad) - v(core))/4m
let current = (threshold + 2m)/rstrap
alter vctl dc = $&current

save v(xdut.pre_p) v(xdut.pre_n) v(xdut.lat_p) v(xdut.lat_n) v(xhold.lat_p) v(xhold.lat_n)
+ v(xdut.vth) v(xdut.snp) v(xhold.vth) v(xhold.snp) v(xdut.cmp_b) v(xhold.az2_b) v(supply)
tran 20p 100n
linearize
let vdd = v(supply)[0]
let cmp_level = 0.9*vdd
let az2_level = 0.5*vdd
meas tran t_compare when v(xdut.cmp_b)=cmp_level fall=1
meas tran t_release when v(xhold.az2_b)=az2_level rise=1

let preamp = v(xdut.pre_p) - v(xdut.pre_n)
let output = v(xdut.lat_p) - v(xdut.lat_n)
let hold = v(xhold.lat_p) - v(xhold.lat_n)
let start = floor(t_compare/20p)
let decision = 40n/20p
let release = floor(t_release/20p)
let final = length(output) - 1
let step_in = v(xdut.vth)[final] - v(xdut.snp)[final]
let a1 = (preamp[final] - preamp[start])/step_in
let settled_s = (output[decision] - output[start])/(output[final] - output[start])

* The tap tree leaks into the lower taps at 125 C, which leaves a few microvolts between
* the second channel's plates at code 0. Its amplified part is removed with the gain of
* the channel under test, so the release residue stays alone.
let hold_step = v(xhold.vth)[final] - v(xhold.snp)[final]
let a1a2 = (output[final] - output[start])/step_in
let residue_mv = 1e3*(hold[final] - hold[release] - a1a2*hold_step)/a1
let step_mv = step_in*1e3
echo "step_mv = $&step_mv"
echo "a1 = $&a1"
echo "settled_s = $&settled_s"
echo "residue_mv = $&residue_mv"
.endc
.end
