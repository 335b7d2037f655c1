.subckt sylis_gstage2 VDD VSS PD INP INN IB_ST2 AZ2 AZ2_B OUTP OUTN

* tail bias: IB_ST2 turned round by a local nmos mirror into a pmos diode
* 3 uA in, l 1 as in sylis_stage2
xmbias IB_ST2 IB_ST2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmturn pbias IB_ST2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pd clamp, leakage only
xmclamp IB_ST2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet_01v8 for the power-down leakage, the preamplifier's finger
xmpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* ten fingers of the diode, 30 uA
xmtail tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 nf=10 ad=6.525 as=7.178 pd=47.9 ps=52.69

* input pair, lvt in its own n-well tied to vdd, as in sylis_gpreamp
* l 0.75, w 60: twice the w/l of w 40, l 1 for about the same gate area, since its gate and miller
* capacitance set the preamplifier's output pole; gm/id 15.4 against 13.9 at 13 uA and 27 c, and
* 0.06 v less VSG, which leaves its tail 0.04 v more where BIASOK rises
xminp dn INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=6 ad=8.7 as=10.15 pd=61.74 ps=72.03
xminn dp INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=6 ad=8.7 as=10.15 pd=61.74 ps=72.03

* loads to ground
* 52 kohm, 0.68 v at 13 uA and 27 c; at ff, 125 c, 1.62 v the pair keeps 0.38 v of VSD, and
* 56 kohm took it near triode there (A1*A2 48 against 51)
xrloadp dp VSS VSS sky130_fd_pr__res_high_po w=0.69 l=109.13
xrloadn dn VSS VSS sky130_fd_pr__res_high_po w=0.69 l=109.13

* output capacitors, the latch side reset to vdd, so sylis_latch is used unchanged
* 1 pf, four times sylis_stage2's, so the divider into the latch's input keeps 0.96 of A2
* against 0.93 with 0.5 pf; bottom plate on the driven side
xcoutp OUTP dp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcoutn OUTN dn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* reset to vdd, as in sylis_stage2
* l 0.5 keeps the off-state leakage from eroding the floating latch inputs at 125 c
xmrstp OUTP AZ2_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstn OUTN AZ2_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring, until drawn: drains and outputs about 30 um
cw_dp dp VSS 3f
cw_dn dn VSS 3f
cw_outp OUTP VSS 2f
cw_outn OUTN VSS 2f
cw_tail tail VSS 3f
cw_pbias pbias VSS 2f

.ends sylis_gstage2
