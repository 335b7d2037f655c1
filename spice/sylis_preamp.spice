.subckt sylis_preamp VDD VSS PD SENSE_P VTH SNP IB_PRE AZ1 AZ1_B SAZ_B CMP_B OUTP OUTN

* tail mirror
* 6 uA in, l 1 for matching with the tail fingers
xmbias IB_PRE IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ten fingers of the bias device, 60 uA; the current sets how fast the auto-zero loop settles
xmtail tail IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* pd clamp, leakage only
xmclamp IB_PRE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* gm/id 18.5 at 30 uA, l 0.5 for gm/gds above 100
xminp OUTN gp tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=5.44 pd=31.16 ps=38.95
xminn OUTP gn tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=5.44 pd=31.16 ps=38.95

* loads
* 18.3 kohm, 0.55 v at 30 uA and 27 c; the current buys bandwidth at the same gain
xrloadp VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrloadn VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=37.5

* feedback switches
* 1.5 kohm at the ss cold stored level, l 0.35 is the shortest lvt bin
xmfbpp OUTN AZ1_B gp VDD sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmfbpn OUTP AZ1_B gn VDD sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 ad=1.885 as=1.885 pd=13.58 ps=13.58
* minimum size, conducts only near the top of the stored range
* 0.49 um drain and source, in line with the pfet above
xmfbnp OUTN AZ1 gp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.206 as=0.206 pd=1.82 ps=1.82
xmfbnn OUTP AZ1 gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.206 as=0.206 pd=1.82 ps=1.82

* input capacitors
* 1.5 pf each, for the input noise; bottom plate on the plate side
xcinp gp platep sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcinn gn platen sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* sense switches
* plate settles within 1 ns at ss cold
* the two share one SENSE_P source strip
xmsensep platep SAZ_B SENSE_P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmsensen platen SAZ_B SENSE_P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29

* compare switches
* equal to the sense switches, so both plate paths match
xmcmpp platep CMP_B VTH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmpn platen CMP_B SNP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
