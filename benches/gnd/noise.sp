sylis_gnd comparator noise in the auto-zero phase
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/pins.inc

* auto-zero held, latch in reset, bias running
vphase phase_src 0 dc {vdd}
rphase phase_src phase 500
vlclk lclk_src 0 dc 0
rlclk lclk_src lclk 500
vpd pd_src 0 dc 0
rpd pd_src pd 1k
xdut vdd_m vss_m sense_r sense_c pd code0 code1 code2 phase lclk dec biasok sylis_gcore
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1

* voltage across the two input capacitors
* Only this voltage is held when AZ1 opens. The gates also follow the plates' own wideband
* noise through C_IN, which the compare switches discard, so v(gp,gn) alone reads about twice
* too high. The gates' own capacitance, about a tenth of C_IN, would weigh that plate noise
* by 0.1 and moves the figure by under 1% at tt.
bstored stored 0 v = v(xdut.xpre.gp) - v(xdut.xpre.platep) - v(xdut.xpre.gn) + v(xdut.xpre.platen)

.include $ROOT/benches/lib/noise.ctl
.end
