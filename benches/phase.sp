sylis_phase event times over one running cycle
.param code0=0 code1=0 code2=1
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/pins.inc

* phase generator on its own supply, so its current is read alone
vsupply phase_supply 0 {vdd}
rsupply phase_supply vdd 1
cdecap vdd 0 100p

vclk clock 0 pulse 0 {vdd} 10n 0.2n 0.2n 24.8n 50n
rphase clock phase 1k
rlclk clock lclk 1k
vpd pd 0 dc 0

xdut vdd 0 phase lclk az1 az1_b az2 az2_b saz_b cmp_b lclk_l sylis_phase

* the switches and latch it drives, biased and running
xbias vdd_m 0 pd ib_pre ib_st2 ib_dac biasok sylis_bias
xdac vdd_m 0 pd sense_p sense_n code0 code1 code2 ib_dac vth snp sylis_dac
xpre vdd_m 0 pd sense_p vth snp ib_pre az1 az1_b saz_b cmp_b pre_p pre_n sylis_preamp
xst2 vdd_m 0 pd pre_p pre_n ib_st2 az2 az2_b lat_p lat_n sylis_stage2
xlatch vdd_m 0 lat_p lat_n lclk_l dec sylis_latch
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1

* wiring to the switches, as in sylis_core
cw_az1 az1 0 6f
cw_az1b az1_b 0 6f
cw_az2 az2 0 6f
cw_az2b az2_b 0 6f
cw_saz saz_b 0 6f
cw_cmp cmp_b 0 6f
cw_lclk lclk_l 0 4f

.control
set num_threads=1
save supply clock az1 az2 saz_b cmp_b i(vsupply)
tran 10p 420n
let half = v(supply)[0]/2

meas tran t_clock when v(clock)=half rise=6
let start = t_clock - 1n
let stop = t_clock + 50n
meas tran t_az1_on when v(az1)=half rise=1 from=$&start to=$&stop
meas tran t_az1_off when v(az1)=half fall=1 from=$&start to=$&stop
meas tran t_az2_off when v(az2)=half fall=1 from=$&start to=$&stop
meas tran t_saz_on when v(saz_b)=half fall=1 from=$&start to=$&stop
meas tran t_saz_off when v(saz_b)=half rise=1 from=$&start to=$&stop
meas tran t_cmp_off when v(cmp_b)=half rise=1 from=$&start to=$&stop
meas tran t_cmp_on when v(cmp_b)=half fall=1 from=$&start to=$&stop

let az1_on_ns = (t_az1_on - t_clock)/1n
let az1_off_ns = (t_az1_off - t_clock)/1n
let az2_off_ns = (t_az2_off - t_clock)/1n
let saz_off_ns = (t_saz_off - t_clock)/1n
let cmp_on_ns = (t_cmp_on - t_clock)/1n
let cmp_off_ns = (t_cmp_off - t_clock)/1n
let saz_on_ns = (t_saz_on - t_clock)/1n
let gap_rise = saz_on_ns - cmp_off_ns
let gap_fall = cmp_on_ns - saz_off_ns
let nonoverlap_ns = min(gap_rise, gap_fall)

* mean over the three cycles before the measured one
let window_start = t_clock - 150n
meas tran supply_mean avg i(vsupply) from=$&window_start to=$&t_clock
let idd_ua = -supply_mean/1u

echo "az1_on_ns = $&az1_on_ns"
echo "az1_off_ns = $&az1_off_ns"
echo "az2_off_ns = $&az2_off_ns"
echo "saz_off_ns = $&saz_off_ns"
echo "cmp_on_ns = $&cmp_on_ns"
echo "cmp_off_ns = $&cmp_off_ns"
echo "saz_on_ns = $&saz_on_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
