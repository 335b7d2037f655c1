.subckt sylis_dac VDD VSS PD SENSE_P SENSE_N CODE0 CODE1 CODE2 IB_DAC VTH SNP

* code buffers
xinvb0 CODE0 VSS VSS VDD VDD code0_b sky130_fd_sc_hd__inv_1
xinvt0 code0_b VSS VSS VDD VDD code0_t sky130_fd_sc_hd__inv_1
xinvb1 CODE1 VSS VSS VDD VDD code1_b sky130_fd_sc_hd__inv_1
xinvt1 code1_b VSS VSS VDD VDD code1_t sky130_fd_sc_hd__inv_1
xinvb2 CODE2 VSS VSS VDD VDD code2_b sky130_fd_sc_hd__inv_1
xinvt2 code2_b VSS VSS VDD VDD code2_t sky130_fd_sc_hd__inv_1

* current sink
* two fingers each, so the diode, the sink and its dummy share one diffusion with every drain between sources
xmdiode IB_DAC IB_DAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87 $ 32 um2 each for about 2% ratio sigma, l 8 for rout
xmsink tap7 IB_DAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclamp IB_DAC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tap string, r_u of 1 kohm at 27 c with its head
xru1 SENSE_P tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru2 tap1 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru3 tap2 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru4 tap3 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru5 tap4 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru6 tap5 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru7 tap6 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14

* tap tree
* each pair of switches shares its source strip
xms0_0 SENSE_P code0_t lev0_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ about 1 kohm at ss, 1.62 v, -40 c
xms0_1 tap1 code0_b lev0_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms0_2 tap2 code0_t lev0_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms0_3 tap3 code0_b lev0_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms0_4 tap4 code0_t lev0_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms0_5 tap5 code0_b lev0_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms0_6 tap6 code0_t lev0_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms0_7 tap7 code0_b lev0_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms1_0 lev0_0 code1_t lev1_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms1_1 lev0_1 code1_b lev1_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms1_2 lev0_2 code1_t lev1_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms1_3 lev0_3 code1_b lev1_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms2_0 lev1_0 code2_t VTH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xms2_1 lev1_1 code2_b VTH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29

* matched sense_n path
* a replica of the string and tree, carrying no current, so the sense_n plate sees the
* same resistance and switch kick as the vth plate at every code
xmsink_dummy rep7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87 $ drain load of the sink, held off
xrr1 SENSE_N rep1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr2 rep1 rep2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr3 rep2 rep3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr4 rep3 rep4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr5 rep4 rep5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr6 rep5 rep6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr7 rep6 rep7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xmr0_0 SENSE_N code0_t rlev0_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr0_1 rep1 code0_b rlev0_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr0_2 rep2 code0_t rlev0_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr0_3 rep3 code0_b rlev0_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr0_4 rep4 code0_t rlev0_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr0_5 rep5 code0_b rlev0_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr0_6 rep6 code0_t rlev0_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr0_7 rep7 code0_b rlev0_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr1_0 rlev0_0 code1_t rlev1_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr1_1 rlev0_1 code1_b rlev1_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr1_2 rlev0_2 code1_t rlev1_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr1_3 rlev0_3 code1_b rlev1_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr2_0 rlev1_0 code2_t SNP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmr2_1 rlev1_1 code2_b SNP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29

.ends sylis_dac
