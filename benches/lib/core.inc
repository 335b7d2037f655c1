* phase and latch clock as the running sequencer makes them, first rising edge at 25 ns
vclk clk_src 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
rphase clk_src phase 500
rlclk clk_src lclk 500

* PD low from the start
vpd pd_src 0 dc 0
rpd pd_src pd 1k

* the sequencer's input buffers as loads
xdec_load dec 0 0 vdd_m vdd_m dec_buf sky130_fd_sc_hd__buf_1
xbiasok_load biasok 0 0 vdd_m vdd_m biasok_buf sky130_fd_sc_hd__buf_1
