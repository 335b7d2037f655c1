sylis_gnd preamplifier loop gain in auto-zero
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

* differential test current at the preamplifier drains
* The return ratio of the input device is taken from this closed-loop run as
* T = gm*v(gate)/(i - gm*v(gate)), because the loop has no port at which it can be opened.
iinjn 0 xdut.pre_n dc 0 ac 0.5
iinjp 0 xdut.pre_p dc 0 ac 0.5 180

* replica of one input device at the operating point, for its gm: the pmos pair of
* sylis_gpreamp, in its n-well tied to vdd, with the cell's width and fingers
egate replica_gate 0 xdut.xpre.gp 0 1
edrain replica_drain 0 xdut.pre_n 0 1
esource replica_source 0 xdut.xpre.tail 0 1
xmreplica replica_drain replica_gate replica_source vdd_m sky130_fd_pr__pfet_01v8_lvt w=100 l=0.75 nf=10 ad=14.5 as=15.95 pd=102.9 ps=113.2

.control
set num_threads=1
save v(xdut.xpre.gp) v(xdut.pre_n)
op
let gm_input = @m.xmreplica.msky130_fd_pr__pfet_01v8_lvt[gm]
set gm_value = "$&gm_input"
.endc
.include $ROOT/benches/lib/stability.ctl
.end
