.subckt sylis_seq_view clk_in pd_in biasok_in dec_in phase_a lclk_a flag_a ready_a VDD VSS
* the sequencer's RTL in Icarus through d_cosim, for the benches that judge FLAG and READY

abridge_in [dec_in biasok_in pd_in clk_in] [dec_d biasok_d pd_d clk_d] sylis_seq_adc
aseq [dec_d biasok_d pd_d clk_d] [ready_d flag_d lclk_d phase_d] sylis_seq_cosim
abridge_out [ready_d flag_d lclk_d phase_d] [ready_a flag_a lclk_a phase_a] sylis_seq_dac

* XSPICE delays default to 1 ns, which would shift every edge of the run against CLK
.model sylis_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sylis_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model sylis_seq_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/sylis_seq_cosim.vvp"]

.ends sylis_seq_view
