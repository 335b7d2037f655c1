sylis latch offset at its own inputs, driven like stage 2 drives it
.include $ROOT/spice/sylis_phase.spice
vsup vdd 0 {vdd}

* phase generator from a clock with real edges, first rising edge at 25 ns
vclk clk_src 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
rphase clk_src phase 500
rlclk clk_src lclk 500
xphase vdd 0 phase lclk az1 az1_b az2 az2_b saz_b cmp_b lclk_l sylis_phase

* stage 2 output side: resistor loads, output capacitors and reset switches to vdd
vdrive_p drive_p 0 dc 1.25
vdrive_n drive_n 0 dc 1.25
rload_p drive_p bottom_p 37k
rload_n drive_n bottom_n 37k
cbottom_p bottom_p 0 30f
cbottom_n bottom_n 0 30f
xcout_p inp bottom_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcout_n inn bottom_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xreset_p inp az2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n inn az2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut vdd 0 inp inn lclk_l dec sylis_latch
xdec_load dec 0 0 vdd vdd dec_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(dec) v(inp) v(inn) v(vdd)
let period = 50n
let half = 0.9

* the drive steps after AZ2 opens (CLK + 33 ns) and returns to zero 10 ns after the decision
let lo = -80m
let hi = 80m
let step = 0
let found = 0
let input_hi = 0
let drive = (lo + hi)/2
let t_release = 25n + 2*period + 35n
stop when time > $&t_release
tran 0.05n 1.2u
while step < 14
  let half = 0.5*v(vdd)[0]
  let p_level = 1.25 + drive/2
  let n_level = 1.25 - drive/2
  alter vdrive_p dc = $&p_level
  alter vdrive_n dc = $&n_level
  let t_read = t_release + 14.5n
  delete all
  stop when time > $&t_read
  resume
  let n = length(time)
  let input = v(inp)[n-1] - v(inn)[n-1]
  let t_back = t_release + 25n
  delete all
  stop when time > $&t_back
  resume
  let n = length(time)
  if v(dec)[n-1] > half
    let hi = drive
    let input_hi = input
    let found = 1
  else
    let lo = drive
  end
  alter vdrive_p dc = 1.25
  alter vdrive_n dc = 1.25
  let drive = (lo + hi)/2
  let t_release = t_release + period
  delete all
  stop when time > $&t_release
  resume
  let step = step + 1
end
if found > 0.5
  let offset_mv = input_hi*1000
  echo "offset_mv = $&offset_mv"
else
  echo "no decision above threshold in the search range, offset not printed"
end
rusage time
.endc
.end
