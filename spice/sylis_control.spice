.subckt sylis_control VDD VSS CLK PD DEC BIASOK PHASE LCLK FLAG READY
* the sequencer with its input buffers and output gating, shared by sylis and sylis_gnd;
* sylis_seq_view is the sequencer in d_cosim (sylis_seq_cosim.spice) or as kit cells
* (sylis_seq_gl.spice), whichever file the bench includes

* sequencer inputs
xin_clk CLK VSS VSS VDD VDD clk_in sky130_fd_sc_hd__buf_1
xin_pd PD VSS VSS VDD VDD pd_in sky130_fd_sc_hd__buf_1
xin_biasok BIASOK VSS VSS VDD VDD biasok_in sky130_fd_sc_hd__buf_1
xin_dec DEC VSS VSS VDD VDD dec_in sky130_fd_sc_hd__buf_1
cw_clk_in clk_in VSS 2f
cw_pd_in pd_in VSS 2f
cw_biasok_in biasok_in VSS 2f
cw_dec_in dec_in VSS 2f

* sequencer
xseq clk_in pd_in biasok_in dec_in phase_a lclk_a flag_a ready_a VDD VSS sylis_seq_view

* sequencer outputs
xout_phase phase_a VSS VSS VDD VDD PHASE sky130_fd_sc_hd__buf_2
xout_lclk lclk_a VSS VSS VDD VDD LCLK sky130_fd_sc_hd__buf_2
* FLAG and READY are forced low while BIASOK is low, because below about 1 V the
* sequencer's nodes sit near mid-supply, while BIASOK is held low by the bias block
xout_biasok BIASOK VSS VSS VDD VDD biasok_n sky130_fd_sc_hd__inv_1
xout_flag_n flag_a VSS VSS VDD VDD flag_n sky130_fd_sc_hd__inv_1
xout_ready_n ready_a VSS VSS VDD VDD ready_n sky130_fd_sc_hd__inv_1
xout_flag flag_n biasok_n VSS VSS VDD VDD FLAG sky130_fd_sc_hd__nor2_4
xout_ready ready_n biasok_n VSS VSS VDD VDD READY sky130_fd_sc_hd__nor2_4
cw_biasok_n biasok_n VSS 2f
cw_phase PHASE VSS 5f
cw_lclk LCLK VSS 5f

.ends sylis_control
