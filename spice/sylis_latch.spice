.subckt sylis_latch VDD VSS INP INN LCLK DEC

* clocked tail
* l 0.5 slows the discharge, so the input pair integrates longer
xmtail tail LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* w*l 16 um2 for an offset sigma near 5 mv at a vdd input level
xminp dp INP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.4 as=3.5 pd=18 ps=26
xminn dn INN tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.4 as=3.5 pd=18 ps=26

* regenerative pairs
* l 0.5 to keep their own offset below that of the input pair
xmnp op on dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn on op dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp op on VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn on op VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
* minimum size, full reset in the 25 ns low phase
xmrop op LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmron on LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmrdp dp LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmrdn dn LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output buffers
* The inverters keep the state-dependent input load of the set-reset gates off the
* regenerating nodes, which otherwise gives the latch hysteresis.
xinvp op VSS VSS VDD VDD setp sky130_fd_sc_hd__inv_1
xinvn on VSS VSS VDD VDD setn sky130_fd_sc_hd__inv_1

* set-reset latch
xnorq setn qb VSS VSS VDD VDD DEC sky130_fd_sc_hd__nor2_1
xnorqb setp DEC VSS VSS VDD VDD qb sky130_fd_sc_hd__nor2_1

* wiring
cw_tail tail VSS 2f
cw_dp dp VSS 2f
cw_dn dn VSS 2f
cw_op op VSS 2f
cw_on on VSS 2f
cw_setp setp VSS 1f
cw_setn setn VSS 1f
cw_qb qb VSS 1f
.ends
