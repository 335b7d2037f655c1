sylis_seq as kit cells, wake and power-down leakage

.include $ROOT/build/rtl/sylis_seq_cells.spice

* the cells have their own supply so that their leakage is read alone
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecap vdd 0 100p
vseq vdd seq_vdd 0

* 80 clock cycles, then the clock stops low
vclk clock_src 0 pulse 0 {vdd} 10n 0.2n 0.2n 24.8n 50n 80
rclk clock_src clk 1k
vpd pd_src 0 pwl 0 {vdd} 200n {vdd} 201n 0 4020n 0 4021n {vdd}
rpd pd_src pd 1k
vbiasok biasok_src 0 pwl 0 0 500n 0 501n {vdd} 4030n {vdd} 4031n 0
rbiasok biasok_src biasok 10k
cbiasok biasok 0 20f

* decision changes 2 ns after every other rising edge, as the latch would
vdec dec_src 0 pulse 0 {vdd} 12n 0.5n 0.5n 49.5n 100n 40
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
xseq clk_in pd_in biasok_in dec_in phase_a lclk_a flag_a ready_a seq_vdd 0 sylis_seq_cells
cw_phase_a phase_a 0 2f
cw_lclk_a lclk_a 0 2f
cw_flag_a flag_a 0 2f
cw_ready_a ready_a 0 2f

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
save supply clk dec phase lclk flag ready i(vseq) i(vsupply)
tran 1n 5u
let half = v(supply)[0]/2

meas tran t_ready when v(ready)=half rise=1
meas tran t_lclk when v(lclk)=half rise=1
meas tran t_phase when v(phase)=half fall=1
let ready_us = t_ready/1u
let first_lclk_us = t_lclk/1u
let phase_fall_us = t_phase/1u

meas tran dec_first find v(dec) at=$&t_ready
meas tran flag_first find v(flag) at=$&t_ready+2n
let flag_error = floor(abs(flag_first - dec_first)/v(supply)[0] + 0.5)

* asleep with the clock stopped, 0.5 us after PD rose
meas tran seq_mean avg i(vseq) from=4.5u to=5u
meas tran total_mean avg i(vsupply) from=4.5u to=5u
meas tran ready_asleep find v(ready) at=5u
let idd_ua = seq_mean/1u
let idd_buffers_ua = -total_mean/1u - idd_ua

echo "ready_us = $&ready_us"
echo "first_lclk_us = $&first_lclk_us"
echo "phase_fall_us = $&phase_fall_us"
echo "flag_error = $&flag_error"
echo "idd_ua = $&idd_ua"
echo "idd_buffers_ua = $&idd_buffers_ua"
.endc
.end
