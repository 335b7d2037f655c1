sylis_gnd preamplifier and stage 2 settling after auto-zero release
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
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
xdut vdd_m vss_m sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1

* second channel with both kelvin lines on the ground pad at code 0, so its plates
* see no step and its stage 2 output shows the release residue alone
rsp_hold sense_line sense_hold 2
vzero zero_src 0 dc 0
rcode_hold zero_src code_hold 1k
xhold vdd_m vss_m sense_hold sense_hold pd code_hold code_hold code_hold phase lclk dec_hold biasok_hold sylis_gcore
xdec_hold_load dec_hold 0 0 vdd_m vdd_m dec_hold_buf sky130_fd_sc_hd__buf_1
xbiasok_hold_load biasok_hold 0 0 vdd_m vdd_m biasok_hold_buf sky130_fd_sc_hd__buf_1

.control
set plate_p = xdut.snc
set plate_n = xdut.vthg
set hold_p = xhold.snc
set hold_n = xhold.vthg
set stored_p = xdut.xpre.gp
set stored_n = xdut.xpre.gn
.endc
.include $ROOT/benches/lib/settling.ctl
.end
