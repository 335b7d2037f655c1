.subckt sylis VDD VSS SENSE_P SENSE_N CLK PD CODE0 CODE1 CODE2 FLAG READY
* the supply monitor: its core and the shared sequencer (sylis_control.spice)

xcore VDD VSS SENSE_P SENSE_N PD CODE0 CODE1 CODE2 PHASE LCLK DEC BIASOK sylis_core
xcontrol VDD VSS CLK PD DEC BIASOK PHASE LCLK FLAG READY sylis_control

.ends sylis
