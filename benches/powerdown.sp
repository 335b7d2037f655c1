sylis power-down current with the clock stopped, sequencer as kit cells
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_core.spice
.include $ROOT/spice/sylis_gl.spice
.include $ROOT/build/rtl/sylis_seq_cells.spice
.include $ROOT/benches/lib/supply.inc
.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n clk pd code0 code1 code2 flag ready sylis_gl

* clock stopped low, PD high throughout
vclk clk_src 0 dc 0
rclk clk_src clk 500
vpd pd_src 0 dc {vdd}
rpd pd_src pd 1k

* output loads
xflag_load flag 0 0 vdd_m vdd_m flag_b sky130_fd_sc_hd__inv_1
xready_load ready 0 0 vdd_m vdd_m ready_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vimacro) i(visense) @m.xdut.xcore.xbias.xmleak2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xmsen1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xmsen2.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u
meas tran i_supply avg i(vimacro) from=2u to=3u
meas tran i_sense avg i(visense) from=2u to=3u
let idd_ua = (i_supply + i_sense)*1e6
echo "idd_ua = $&idd_ua"

* start-up branch: leaker, injection and the two sense copies
let startup = abs(@m.xdut.xcore.xbias.xmleak2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xbias.xminj.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xbias.xmsen1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xbias.xmsen2.msky130_fd_pr__nfet_01v8[id])
meas tran i_startup avg startup from=2u to=3u
let startup_na = i_startup*1e9
echo "startup_na = $&startup_na"
* analysis time for the bench's CPU record
rusage time
.endc
.end
