.subckt sylis_gdac VDD VSS PD SENSE_R SENSE_C CODE0 CODE1 CODE2 IB_DAC VTHG SNC

* code buffers
xinvb0 CODE0 VSS VSS VDD VDD code0_b sky130_fd_sc_hd__inv_1
xinvt0 code0_b VSS VSS VDD VDD code0_t sky130_fd_sc_hd__inv_1
xinvb1 CODE1 VSS VSS VDD VDD code1_b sky130_fd_sc_hd__inv_1
xinvt1 code1_b VSS VSS VDD VDD code1_t sky130_fd_sc_hd__inv_1
xinvb2 CODE2 VSS VSS VDD VDD code2_b sky130_fd_sc_hd__inv_1
xinvt2 code2_b VSS VSS VDD VDD code2_t sky130_fd_sc_hd__inv_1

* turn-round: the nmos mirror of IB_DAC sinks from a pmos diode, whose mirror sources
* I_DAC into the top of the string
* each device 64 um2, twice the sylis_dac sink, so the two mirrors together keep the 3% term
xmdiode IB_DAC IB_DAC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
xmturn pgate IB_DAC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
xmclamp IB_DAC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pd clamp, leakage only
* pfet l 8 for rout; the source sits near vdd, so its headroom is the whole supply
xmpdiode pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
xmsource tap7 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87

* tap string from SENSE_R up, r_u of 1 kohm at 27 c with its head, the units of sylis_dac
xru1 tap1 SENSE_R VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru4 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru5 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru6 tap6 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xru7 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14

* tap tree of nmos switches, the plates sitting within millivolts of ground
* each pair shares its source strip; an even tap is taken while its bit is low
xms0_0 SENSE_R code0_b lev0_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ about 0.5 kohm at ss, 1.62 v, -40 c, like the sylis_dac pfet
xms0_1 tap1 code0_t lev0_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms0_2 tap2 code0_b lev0_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms0_3 tap3 code0_t lev0_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms0_4 tap4 code0_b lev0_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms0_5 tap5 code0_t lev0_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms0_6 tap6 code0_b lev0_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms0_7 tap7 code0_t lev0_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms1_0 lev0_0 code1_b lev1_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms1_1 lev0_1 code1_t lev1_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms1_2 lev0_2 code1_b lev1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms1_3 lev0_3 code1_t lev1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms2_0 lev1_0 code2_b VTHG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xms2_1 lev1_1 code2_t VTHG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29

* matched SENSE_C path
* a replica of the string and tree from SENSE_C, carrying no current, so the SNC plate sees
* the same resistance and switch kick as the VTHG plate at every code
xmsource_dummy rep7 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 $ drain load of the source, held off
xrr1 rep1 SENSE_C VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr2 rep2 rep1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr3 rep3 rep2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr4 rep4 rep3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr5 rep5 rep4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr6 rep6 rep5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr7 rep7 rep6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xmr0_0 SENSE_C code0_b rlev0_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr0_1 rep1 code0_t rlev0_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr0_2 rep2 code0_b rlev0_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr0_3 rep3 code0_t rlev0_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr0_4 rep4 code0_b rlev0_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr0_5 rep5 code0_t rlev0_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr0_6 rep6 code0_b rlev0_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr0_7 rep7 code0_t rlev0_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr1_0 rlev0_0 code1_b rlev1_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr1_1 rlev0_1 code1_t rlev1_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr1_2 rlev0_2 code1_b rlev1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr1_3 rlev0_3 code1_t rlev1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr2_0 rlev1_0 code2_b SNC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmr2_1 rlev1_1 code2_t SNC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29

* wiring, the string and its replica about 60 um, the trees about 30 um
cw_pgate pgate VSS 3f
cw_tap7 tap7 VSS 2f
cw_rep7 rep7 VSS 2f

.ends sylis_gdac
