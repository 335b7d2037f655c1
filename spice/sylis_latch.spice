.subckt sylis_latch VDD VSS INP INN LCLK DEC

* clocked tail
* l 0.5 slows the discharge, so the input pair integrates longer
xmtail tail LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* input pair
* w*l 16 um2 for an offset sigma near 5 mv at a vdd input level
xminp dp INP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xminn dn INN tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* regenerative pairs
* l 0.5 to keep their own offset below that of the input pair
xmnp op on dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=1.16 pd=5.16 ps=10.32
xmnn on op dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=1.16 pd=5.16 ps=10.32
xmpp op on VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmpn on op VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* precharge
* minimum size, full reset in the 25 ns low phase
xmrop op LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xmron on LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xmrdp dp LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xmrdn dn LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.0725 pd=1.58 ps=0.79

* output buffers
* The inverters keep the state-dependent input load of the set-reset gates off the
* regenerating nodes, which otherwise gives the latch hysteresis.
xinvp op VSS VSS VDD VDD setp sky130_fd_sc_hd__inv_1
xinvn on VSS VSS VDD VDD setn sky130_fd_sc_hd__inv_1

* set-reset latch
xnorq setn qb VSS VSS VDD VDD DEC sky130_fd_sc_hd__nor2_1
xnorqb setp DEC VSS VSS VDD VDD qb sky130_fd_sc_hd__nor2_1

.ends
