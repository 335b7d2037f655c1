.subckt sylis_bias VDD VSS PD IB_PRE IB_ST2 IB_DAC BIASOK

* power-down logic
xpdinv PD VSS VSS VDD VDD pd_b sky130_fd_sc_hd__inv_1

* beta multiplier, k = 8
xmn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/id 22.5 at 1 ua, edge of weak inversion
xmn2_1 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight units
xmn2_2 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2_3 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2_4 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2_5 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2_6 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2_7 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2_8 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1 nb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, l 4 for rout
xmp2 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference resistor, 72 dac units in series
xrref1 ns nr1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref2 nr1 nr2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref3 nr2 nr3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref4 nr3 nr4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref5 nr4 nr5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref6 nr5 nr6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref7 nr6 nr7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref8 nr7 nr8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref9 nr8 nr9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref10 nr9 nr10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref11 nr10 nr11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref12 nr11 nr12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref13 nr12 nr13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref14 nr13 nr14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref15 nr14 nr15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref16 nr15 nr16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref17 nr16 nr17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref18 nr17 nr18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref19 nr18 nr19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref20 nr19 nr20 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref21 nr20 nr21 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref22 nr21 nr22 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref23 nr22 nr23 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref24 nr23 nr24 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref25 nr24 nr25 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref26 nr25 nr26 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref27 nr26 nr27 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref28 nr27 nr28 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref29 nr28 nr29 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref30 nr29 nr30 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref31 nr30 nr31 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref32 nr31 nr32 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref33 nr32 nr33 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref34 nr33 nr34 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref35 nr34 nr35 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref36 nr35 nr36 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref37 nr36 nr37 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref38 nr37 nr38 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref39 nr38 nr39 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref40 nr39 nr40 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref41 nr40 nr41 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref42 nr41 nr42 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref43 nr42 nr43 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref44 nr43 nr44 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref45 nr44 nr45 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref46 nr45 nr46 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref47 nr46 nr47 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref48 nr47 nr48 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref49 nr48 nr49 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref50 nr49 nr50 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref51 nr50 nr51 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref52 nr51 nr52 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref53 nr52 nr53 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref54 nr53 nr54 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref55 nr54 nr55 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref56 nr55 nr56 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref57 nr56 nr57 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref58 nr57 nr58 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref59 nr58 nr59 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref60 nr59 nr60 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref61 nr60 nr61 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref62 nr61 nr62 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref63 nr62 nr63 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref64 nr63 nr64 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref65 nr64 nr65 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref66 nr65 nr66 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref67 nr66 nr67 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref68 nr67 nr68 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref69 nr68 nr69 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref70 nr69 nr70 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref71 nr70 nr71 VSS sky130_fd_pr__res_high_po w=1.41 l=3.14
xrref72 nr71 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.14

* power-down clamps
xmclp pb pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcln nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up
xmsen1 sense nb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two loop units against the leaker
xmsen2 sense nb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt leaker, because it must hold sense high from about 0.7 v of supply while the loop cannot run
xmleak1 sense VSS nl1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series set 0.3 to 1.1 ua
xmleak2 nl1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsclp sense pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gate capacitor to vdd, so that sense follows a supply ramp and the start-up fires before the leaker can
xmscap VDD sense VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 140 ff
xseninv sense VSS VSS VDD VDD sense_b sky130_fd_sc_hd__inv_1
xstnor sense_b PD VSS VSS VDD VDD start sky130_fd_sc_hd__nor2_1
xminj pb start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kick of a few ua

* headroom replica of one preamplifier half at 2 ua, in unity feedback as in auto-zero, so that its
* tail vds follows the preamplifier's; whole mirror units and devices 4 um wide keep its current at
* its share, with a mismatch sigma of about 2%
xmhbp1 hbias pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two whole mirror units, 2 ua
xmhbp2 hbias pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbias hbias hbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the preamplifier tail's 3 ua per square, l 6 for matching
xmhtail htail hbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to its diode
xmhin hout hout htail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the input pair's 0.5 ua per square, l 1 for matching
xrhload1 VDD hl1 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5 $ fifteen preamplifier loads, the 0.55 v drop at 27 c
xrhload2 hl1 hl2 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload3 hl2 hl3 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload4 hl3 hl4 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload5 hl4 hl5 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload6 hl5 hl6 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload7 hl6 hl7 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload8 hl7 hl8 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload9 hl8 hl9 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload10 hl9 hl10 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload11 hl10 hl11 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload12 hl11 hl12 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload13 hl12 hl13 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload14 hl13 hl14 VSS sky130_fd_pr__res_high_po w=0.69 l=37.5
xrhload15 hl14 hout VSS sky130_fd_pr__res_high_po w=0.69 l=37.5

* headroom reference, about 0.16 v at 27 c
xmhrp href pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrhref1 href hr1 VSS sky130_fd_pr__res_high_po w=0.69 l=57
xrhref2 hr1 hr2 VSS sky130_fd_pr__res_high_po w=0.69 l=57
xrhref3 hr2 hr3 VSS sky130_fd_pr__res_high_po w=0.69 l=57
xrhref4 hr3 hr4 VSS sky130_fd_pr__res_high_po w=0.69 l=57
xrhref5 hr4 hr5 VSS sky130_fd_pr__res_high_po w=0.69 l=57
xrhref6 hr5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=57

* headroom comparator, pmos pair for inputs near ground
xmhcs hcs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half mirror unit
xmhca hca htail hcs VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for the least input level, area for a few mv of offset
xmhcb hcb href hcs VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmhla hca hca VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so the loads add little offset
xmhlb hcb hca VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhclp hcb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhdinv hcb VSS VSS VDD VDD head_b sky130_fd_sc_hd__inv_1

* supply detector
* the grounded-gate stack outruns a sink of i_ref only once vdd exceeds the mirror's vsg at four
* times its current density, about 0.25 v above the supply that the loop itself needs
xmsdet1 sdet1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four mirror units in series, a quarter of the mirror's w/l
xmsdet2 sdet2 VSS sdet1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsdet3 sdet3 VSS sdet2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsdet4 supply_ok VSS sdet3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmssink1 supply_ok nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter loop unit, i_ref/4 each
xmssink2 supply_ok nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmssink3 supply_ok nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmssink4 supply_ok nb shys VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ switched quarter, about 80 mv of hysteresis
xmshys shys supply_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop at i_ref/4
* clear the detector while the start-up injects, because the sink carries no current yet and
* the stack would pass a glitch to biasok as sense falls
xmsclr supply_ok start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, far stronger than the stack below 1.2 v
xsupinv supply_ok VSS VSS VDD VDD supply_low sky130_fd_sc_hd__inv_1

* bias detector
xoknor sense PD head_b supply_low VSS VSS VDD VDD BIASOK sky130_fd_sc_hd__nor4_1

* output mirrors
xmib_pre_1 IB_PRE pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_pre_2 IB_PRE pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_pre_3 IB_PRE pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_pre_4 IB_PRE pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_pre_5 IB_PRE pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_pre_6 IB_PRE pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_st2_1 IB_ST2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_st2_2 IB_ST2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_st2_3 IB_ST2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_st2_4 IB_ST2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_st2_5 IB_ST2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_dac_1 IB_DAC pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_pb pb VSS 10f
cw_nb nb VSS 5f
cw_ns ns VSS 3f
cw_pd_b pd_b VSS 2f
cw_sense sense VSS 2f
cw_start start VSS 1f
cw_sense_b sense_b VSS 1f
cw_nl1 nl1 VSS 0.5f
cw_hbias hbias VSS 2f
cw_htail htail VSS 2f
cw_hout hout VSS 3f
cw_href href VSS 2f
cw_hcs hcs VSS 2f
cw_hca hca VSS 1f
cw_hcb hcb VSS 1f
cw_head_b head_b VSS 1f
cw_supply_ok supply_ok VSS 2f
cw_supply_low supply_low VSS 1f
cw_shys shys VSS 0.5f
cw_sdet1 sdet1 VSS 0.5f
cw_sdet2 sdet2 VSS 0.5f
cw_sdet3 sdet3 VSS 0.5f
.ends sylis_bias
