sylis_seq through d_cosim from power-down to READY

vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecap vdd 0 100p

vclk clock_src 0 pulse 0 {vdd} 10n 0.2n 0.2n 24.8n 50n
rclk clock_src clk 1k
vpd pd_src 0 pwl 0 {vdd} 200n {vdd} 201n 0
rpd pd_src pd 1k
vbiasok biasok_src 0 pwl 0 0 500n 0 501n {vdd}
rbiasok biasok_src biasok 10k
cbiasok biasok 0 20f

* decision changes 2 ns after every other rising edge, as the latch would
vdec dec_src 0 pulse 0 {vdd} 12n 0.5n 0.5n 49.5n 100n
rdec dec_src dec 10k
cdec dec 0 5f

* input buffers
xin_clk clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_1
xin_pd pd 0 0 vdd vdd pd_in sky130_fd_sc_hd__buf_1
xin_biasok biasok 0 0 vdd vdd biasok_in sky130_fd_sc_hd__buf_1
xin_dec dec 0 0 vdd vdd dec_in sky130_fd_sc_hd__buf_1
cw_clk_in clk_in 0 2f
cw_pd_in pd_in 0 2f
cw_biasok_in biasok_in 0 2f
cw_dec_in dec_in 0 2f

* sequencer
abridge_in [dec_in biasok_in pd_in clk_in] [dec_d biasok_d pd_d clk_d] seq_adc
aseq [dec_d biasok_d pd_d clk_d] [ready_d flag_d lclk_d phase_d] seq_cosim
abridge_out [ready_d flag_d lclk_d phase_d] [ready_a flag_a lclk_a phase_a] seq_dac
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model seq_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/sylis_seq_cosim.vvp"]

* output buffers and their loads
xout_phase phase_a 0 0 vdd vdd phase sky130_fd_sc_hd__buf_2
xout_lclk lclk_a 0 0 vdd vdd lclk sky130_fd_sc_hd__buf_2
xout_flag flag_a 0 0 vdd vdd flag sky130_fd_sc_hd__buf_4
xout_ready ready_a 0 0 vdd vdd ready sky130_fd_sc_hd__buf_4
cl_phase phase 0 8f
cl_lclk lclk 0 8f
xload_flag flag 0 0 vdd vdd flag_n sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1
cw_flag flag 0 5f
cw_ready ready 0 5f

.control
set num_threads=1
save supply clk dec phase lclk flag ready
let stop_us = 4.2
tran 1n 4.2u
let half = v(supply)[0]/2

meas tran t_ready when v(ready)=half rise=1
meas tran t_lclk when v(lclk)=half rise=1
meas tran t_phase when v(phase)=half fall=1
let ready_us = t_ready/1u
let first_lclk_us = t_lclk/1u
let phase_fall_us = t_phase/1u

* the first FLAG is the decision made at the first LCLK edge
meas tran dec_first find v(dec) at=$&t_ready
meas tran flag_first find v(flag) at=$&t_ready+2n
let flag_error = floor(abs(flag_first - dec_first)/v(supply)[0] + 0.5)

* rusage prints text only, so its line is rewritten into a script and read back
echo *ng_script > cpu_time.txt
rusage trantime >> cpu_time.txt
shell sed -i -e s/^Transient.analysis/let/ -e s/time/cpu_s/ cpu_time.txt
source cpu_time.txt
let cpu_s_per_us = cpu_s/stop_us

echo "ready_us = $&ready_us"
echo "first_lclk_us = $&first_lclk_us"
echo "phase_fall_us = $&phase_fall_us"
echo "flag_error = $&flag_error"
echo "cpu_s_per_us = $&cpu_s_per_us"
.endc
.end
