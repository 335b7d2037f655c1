.subckt sylis_gnd VDD VSS SENSE_R SENSE_C CLK PD CODE0 CODE1 CODE2 FLAG READY
* the ground-return monitor: its core and the shared sequencer (sylis_control.spice)

xcore VDD VSS SENSE_R SENSE_C PD CODE0 CODE1 CODE2 PHASE LCLK DEC BIASOK sylis_gcore
xcontrol VDD VSS CLK PD DEC BIASOK PHASE LCLK FLAG READY sylis_control

.ends sylis_gnd
