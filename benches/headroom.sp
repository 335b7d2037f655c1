sylis preamplifier and stage 2 headroom and gain
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/pins.inc

* one release from an operating point in auto-zero, then a held compare phase
vphase phase_src 0 pwl(0 {vdd} 15n {vdd} 15.3n 0)
rphase phase_src phase 500
vlclk lclk_src 0 dc 0
rlclk lclk_src lclk 500
vpd pd_src 0 dc 0
rpd pd_src pd 1k

* channel, plates stepped by about 2 mV at compare, latch held in reset
xdut vdd_m 0 sense_p sense_n pd code0 code1 code2 phase lclk dec biasok sylis_core
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1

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

op
let stored_v = v(xdut.xpre.gp)
let tail_vds_pre = v(xdut.xpre.tail)
let tail_vds_st2 = v(xdut.xst2.tail)
echo "stored_v = $&stored_v"
echo "tail_vds_pre = $&tail_vds_pre"
echo "tail_vds_st2 = $&tail_vds_st2"

save v(xdut.lat_p) v(xdut.lat_n) v(xdut.xpre.tail) v(xdut.xst2.tail) v(xdut.vth) v(xdut.snp)
+ v(xdut.cmp_b) v(supply)
tran 20p 100n
linearize
let vdd = v(supply)[0]
let cmp_level = 0.9*vdd
meas tran t_compare when v(xdut.cmp_b)=cmp_level fall=1
let output = v(xdut.lat_p) - v(xdut.lat_n)
let start = floor(t_compare/20p)
let final = length(output) - 1
let step_in = v(xdut.vth)[final] - v(xdut.snp)[final]
let a1a2 = (output[final] - output[start])/step_in
let compare_tail_pre = v(xdut.xpre.tail)[final]
let compare_tail_st2 = v(xdut.xst2.tail)[final]
let step_mv = step_in*1e3
echo "step_mv = $&step_mv"
echo "a1a2 = $&a1a2"
echo "compare_tail_vds_pre = $&compare_tail_pre"
echo "compare_tail_vds_st2 = $&compare_tail_st2"
.endc
.end
