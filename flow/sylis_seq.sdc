create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers on every pin
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [all_inputs]
set_load 0.005 [all_outputs]

# dec moves only after the latch decides on the rising edge, and settles long before the falling edge registers it
set_input_delay -clock clk -max 12.5 [get_ports dec]
set_input_delay -clock clk -min 0 [get_ports dec]

# pd and biasok clear the flops asynchronously. Every flop must leave reset within a fifth of a cycle,
# long before the synchroniser lets the count run, and the release has no hold time to meet.
set_max_delay 10 -ignore_clock_latency -from [get_ports {pd biasok}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {pd biasok}]

# flag and ready change on the falling edge and are read at the next rising edge
set_output_delay -clock clk -max 20 [get_ports {flag ready}]
set_output_delay -clock clk -min 0 [get_ports {flag ready}]

# phase and lclk are clk gated by run, and the phase generator's timing counts from clk
set_max_delay 3 -from [get_ports clk] -to [get_ports {phase lclk}]
