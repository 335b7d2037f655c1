sylis preamplifier loop gain in auto-zero
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/pins.inc

* auto-zero held, latch in reset, bias running
vphase phase_src 0 dc {vdd}
rphase phase_src phase 500
vlclk lclk_src 0 dc 0
rlclk lclk_src lclk 500
vpd pd_src 0 dc 0
rpd pd_src pd 1k
xdut vdd_m 0 sense_p sense_n pd code0 code1 code2 phase lclk dec biasok sylis_core
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1

* differential test current at the preamplifier drains
* The return ratio of the input device is taken from this closed-loop run as
* T = gm*v(gate)/(i - gm*v(gate)), because the loop has no port at which it can be opened.
iinjn 0 xdut.pre_n dc 0 ac 0.5
iinjp 0 xdut.pre_p dc 0 ac 0.5 180

* replica of one input device at the operating point, for its gm
* The drawn preamplifier is simulated finger by finger under names that the extraction
* chooses, so gm is read from copies of the four drawn fingers whose terminals follow the
* real ones. A 1% error in gm gives about 10% in a loop gain of 10, so the copies are the
* drawn fingers, not one nf=4 device, which carries 1.5% more current.
egate replica_gate 0 xdut.xpre.gp 0 1
edrain replica_drain 0 xdut.pre_n 0 1
esource replica_source 0 xdut.xpre.tail 0 1
xmreplica1 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
xmreplica2 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
xmreplica3 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
xmreplica4 replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=1.0875 as=1.0875 pd=7.79 ps=7.79

.control
set num_threads=1
save v(xdut.xpre.gp) v(xdut.pre_n)
op
let gm_input = @m.xmreplica1.msky130_fd_pr__nfet_01v8[gm] + @m.xmreplica2.msky130_fd_pr__nfet_01v8[gm] + @m.xmreplica3.msky130_fd_pr__nfet_01v8[gm] + @m.xmreplica4.msky130_fd_pr__nfet_01v8[gm]
set gm_value = "$&gm_input"
.endc
.include $ROOT/benches/lib/stability.ctl
.end
