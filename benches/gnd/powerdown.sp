sylis_gnd power-down current with the clock stopped, sequencer as kit cells
.param code0=0 code1=0 code2=1
.include $ROOT/spice/sylis_gcore.spice
.include $ROOT/spice/sylis_gnd.spice
.include $ROOT/spice/sylis_control.spice
.include $ROOT/spice/sylis_seq_gl.spice
.include $ROOT/build/rtl/sylis_seq_cells.spice
.include $ROOT/benches/lib/gsupply.inc
.include $ROOT/benches/lib/gstrap.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m vss_m sense_r sense_c clk pd code0 code1 code2 flag ready sylis_gnd

* clock stopped low, PD high throughout
vclk clk_src 0 dc 0
rclk clk_src clk 500
vpd pd_src 0 dc {vdd}
rpd pd_src pd 1k

* output loads
xflag_load flag 0 0 vdd_m vdd_m flag_b sky130_fd_sc_hd__inv_1
xready_load ready 0 0 vdd_m vdd_m ready_b sky130_fd_sc_hd__inv_1

.control
set sense_from_supply = 0
.endc
.include $ROOT/benches/lib/powerdown.ctl
.end
