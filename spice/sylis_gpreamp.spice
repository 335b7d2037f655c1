.subckt sylis_gpreamp VDD VSS PD SENSE_R VTHG SNC IB_PRE AZ1 AZ1_B SAZ_B CMP_B OUTP OUTN

* tail bias: IB_PRE turned round by a local nmos mirror into a pmos diode
* 6 uA in, l 1 as in sylis_preamp
xmbias IB_PRE IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmturn pbias IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pd clamp, leakage only; with IB_PRE held low the pmos diode and the tail carry nothing
xmclamp IB_PRE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet_01v8 for the power-down leakage; 4.5 um a finger keeps its overdrive near 0.1 V
xmpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
* ten times the diode in twenty fingers, 60 uA, for the output pole under stage 2's gate and miller load
xmtail tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=1 nf=20 ad=13.05 as=13.92 pd=95.8 ps=102.2

* input pair, lvt in its own n-well, so the substrate on the bouncing core ground is off its body
* the n-well is tied to vdd, whose body effect adds about 0.14 v to VSG at ff, 125 c, so that the
* pair, whose VSD equals its VSG in auto-zero, stays saturated there (A1 7.2 against 5.8 with the
* well on the tail)
* l 0.75, w 100: gm/id 15 at 26 uA and 27 c with a third of the gate capacitance of w 180, l 1,
* so more of the plate step reaches the gates and the outputs carry less of the pair's own load.
* A1 stays near 7.5 although gm/gds falls from 56 to 35
xminp OUTN gp tail VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.75 nf=10 ad=14.5 as=15.95 pd=102.9 ps=113.2
xminn OUTP gn tail VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.75 nf=10 ad=14.5 as=15.95 pd=102.9 ps=113.2

* loads to ground
* 27.5 kohm, 0.77 v of stored level at 27 c: the gain is gm/id times the drop. More drop takes the
* tails' headroom where BIASOK rises, which keeps 0.27 v here at ff, 125 c, 1.98 v with res and cap high
xrloadp OUTP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=57.19
xrloadn OUTN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=57.19

* feedback switches, one transmission gate a side
* the stored level is 0.56 v at ss cold and 0.99 to 1.09 v at ff, 125 c, so the nmos alone, its
* body at ground, has 400 kohm at ff, 1.62 v, 125 c. A pfet_01v8_lvt with its well on vdd carries
* the high levels and the nmos the low ones; at w 4 and 6 the gate stays under 2 kohm within
* 0.1 v of the stored level at ss, -40 c, 1.62 v and at ff, 125 c, 1.62 v (fbswitch bench)
xmfbp OUTN AZ1 gp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfbn OUTP AZ1 gn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfbpp OUTN AZ1_B gp VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfbpn OUTP AZ1_B gn VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input capacitors
* 1.5 pf each, for the input noise; bottom plate on the plate side
xcinp gp platep sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcinn gn platen sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* switch drive: one equal inverter each, so SAZ and CMP keep the order of SAZ_B and CMP_B
* l 0.2 as in sylis_phase, for the leakage at ff, 125 c
xsaz_n SAZ SAZ_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaz_p SAZ SAZ_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_n CMP CMP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp_p CMP CMP_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense switches, nmos, the plates sit within millivolts of ground
* 1.5 pf plate settles within 1 ns at ss cold; the two share one SENSE_R source strip
xmsensep platep SAZ SENSE_R VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
xmsensen platen SAZ SENSE_R VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29

* compare switches, equal to the sense switches
* the plates rise by the threshold and the drop, so VTHG goes to the n-side plate and SNC
* to the p-side plate, and gp - gn is the drop less the threshold
xmcmpp platep CMP SNC VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcmpn platen CMP VTHG VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wiring, until drawn: the outputs and gates about 40 um, the switch drive lines about 30 um
cw_outp OUTP VSS 4f
cw_outn OUTN VSS 4f
cw_gp gp VSS 3f
cw_gn gn VSS 3f
cw_platep platep VSS 4f
cw_platen platen VSS 4f
cw_tail tail VSS 4f
cw_pbias pbias VSS 2f
cw_saz SAZ VSS 4f
cw_cmp CMP VSS 4f

.ends sylis_gpreamp
