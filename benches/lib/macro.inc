* clock, first rising edge at 25 ns
vclk clk_src 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
rclk clk_src clk 500

* PD falling at 100 ns; vpd_again raises it once more where a bench alters it
vpd pd_wave 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vpd_again pd_src pd_wave dc 0
rpd pd_src pd 1k
cpd pd 0 0.3p

* output loads
xflag_load flag 0 0 vdd_m vdd_m flag_b sky130_fd_sc_hd__inv_1
xready_load ready 0 0 vdd_m vdd_m ready_b sky130_fd_sc_hd__inv_1
