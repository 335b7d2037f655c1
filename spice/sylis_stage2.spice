.subckt sylis_stage2 VDD VSS PD INP INN IB_ST2 AZ2 AZ2_B OUTP OUTN

* tail mirror
* 5 uA in, l 1 for matching with the tail fingers
xmbias IB_ST2 IB_ST2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ten fingers of the bias device, 50 uA
xmtail tail IB_ST2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* pd clamp, leakage only
xmclamp IB_ST2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* gm/id 18 at 25 uA
xminp dn INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45
xminn dp INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45

* loads
* 27.7 kohm, 0.69 v at 25 uA and 27 c: the preamplifier's bandwidth with a gain of 10 at the latch
xrloadp VDD dp VSS sky130_fd_pr__res_high_po w=0.69 l=57.5
xrloadn VDD dn VSS sky130_fd_pr__res_high_po w=0.69 l=57.5

* output capacitors
* 0.25 pf, bottom plate on the driven side
xcoutp OUTP dp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcoutn OUTN dn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* reset to vdd
* The latch inputs float during compare and sit off vdd by the signal, so l is 0.5
* to keep the off-state leakage of these switches from eroding it at 125 c.
xmrstp OUTP AZ2_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstn OUTN AZ2_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
