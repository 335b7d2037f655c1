* power-down bench of either macro: PD high, clock stopped, sequencer as kit cells
.control
set num_threads=1
save i(vimacro) i(visense) @m.xdut.xcore.xbias.xmleak2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xbias.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xmsen1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xmsen2.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u
meas tran i_supply avg i(vimacro) from=2u to=3u
meas tran i_sense avg i(visense) from=2u to=3u
* the sense line draws from the supply in sylis and returns to ground in sylis_gnd
let idd_ua = (i_supply + $sense_from_supply*i_sense)*1e6
echo "idd_ua = $&idd_ua"

* start-up branch: leaker, injection and the two sense copies
let startup = abs(@m.xdut.xcore.xbias.xmleak2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xbias.xminj.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xbias.xmsen1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xbias.xmsen2.msky130_fd_pr__nfet_01v8[id])
meas tran i_startup avg startup from=2u to=3u
let startup_na = i_startup*1e9
echo "startup_na = $&startup_na"
* analysis time for the bench's CPU record
rusage time
.endc
