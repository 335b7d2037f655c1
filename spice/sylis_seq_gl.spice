.subckt sylis_seq_view clk_in pd_in biasok_in dec_in phase_a lclk_a flag_a ready_a VDD VSS
* the synthesised sequencer as kit cells (build/rtl/sylis_seq_cells.spice), for the
* power-down current and the supply ramp

xseq clk_in pd_in biasok_in dec_in phase_a lclk_a flag_a ready_a VDD VSS sylis_seq_cells
cw_phase_a phase_a VSS 2f
cw_lclk_a lclk_a VSS 2f
cw_flag_a flag_a VSS 2f
cw_ready_a ready_a VSS 2f

.ends sylis_seq_view
