.subckt sylis_gstage2 VDD VSS PD INP INN IB_ST2 AZ2 AZ2_B OUTP OUTN

* tail bias: IB_ST2 turned round by a local nmos mirror into a pmos diode
* 5 uA in, l 1 as in sylis_stage2
xmbias IB_ST2 IB_ST2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmturn pbias IB_ST2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pd clamp, leakage only
xmclamp IB_ST2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet_01v8 for the power-down leakage, two of the preamplifier's fingers
xmpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
* six times the diode in twelve fingers, 30 uA
xmtail tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=1 nf=12 ad=7.83 as=8.61 pd=57.48 ps=63.23

* input pair, lvt in its own n-well tied to vdd, as in sylis_gpreamp
* 0.375 uA/um at 15 uA, gm/id near 12; l 1 for gm/gds near 60, and narrow, since its gate
* and miller capacitance set the preamplifier's output pole
xminp dn INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45
xminn dp INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45

* loads to ground
* 46.7 kohm, 0.7 v at 15 uA and 27 c; at ff, 125 c the drains stay 0.4 v below the pair's source
xrloadp dp VSS VSS sky130_fd_pr__res_high_po w=0.69 l=97.89
xrloadn dn VSS VSS sky130_fd_pr__res_high_po w=0.69 l=97.89

* output capacitors, the latch side reset to vdd, so sylis_latch is used unchanged
* 0.5 pf, twice sylis_stage2's, so the divider into the latch's input loses less of A2;
* bottom plate on the driven side
xcoutp OUTP dp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcoutn OUTN dn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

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
