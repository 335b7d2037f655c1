.subckt sylis_phase VDD VSS PHASE LCLK AZ1 AZ1_B AZ2 AZ2_B SAZ_B CMP_B LCLK_L

* every short device is drawn at l 0.2 because at l 0.15 the block leaks 2.6 uA at ff, 1.98 V, 125 C

* input
xphase_n phase_n PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three gate loads
xphase_p phase_n PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, three gate loads
cw_phase_n phase_n VSS 1f

* compare release delay
xearly_pull early_pull phase_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small against the resistor
xr_early early_pull early_charge VSS sky130_fd_pr__res_high_po w=0.35 l=34 $ 35 kohm, with the capacitor opens compare 4 ns after clk
xc_early early_charge VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, bottom plate grounded
xearly_reset early_charge phase_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the capacitor in 0.1 ns
cw_early_pull early_pull VSS 1f
cw_early_charge early_charge VSS 2f
xearly_restore_n early_n early_charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l limits crowbar on the slow edge
xearly_restore_p early_n early_charge VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide p lowers the trip point at ss to offset the slower rc
xearly_n early early_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xearly_p early early_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
cw_early_n early_n VSS 1.5f
cw_early early VSS 1f

* az2 release delay
xlate_pull late_pull early VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ under 10% of the resistor at ss, -40 c
xr_late late_pull late_charge VSS sky130_fd_pr__res_high_po w=0.35 l=37 $ 34 kohm, opens az2 2.0 to 2.2 stage time constants after az1
xc_late late_charge VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 fF, bottom plate grounded
xlate_reset late_charge early VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the capacitor in 0.1 ns
cw_late_pull late_pull VSS 1f
cw_late_charge late_charge VSS 2f
xlate_restore_n late late_charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long l limits crowbar on the slow edge
xlate_restore_p late late_charge VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ strong p trips high at tt and ff and near mid-supply at ss, -40 c, which offsets the slower gates there; its gate is most of the timing capacitance
xlate_n late_n late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlate_p late_n late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
cw_late late VSS 1.5f
cw_late_n late_n VSS 1f

* sense release delay
xhold_pull hold_pull late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small against the resistor
xr_hold hold_pull hold_charge VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ 3 kohm, gate delays make most of the 1 ns
xc_hold hold_charge VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, bottom plate grounded
xhold_reset hold_charge late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the capacitor in 0.1 ns
cw_hold_pull hold_pull VSS 1f
cw_hold_charge hold_charge VSS 2f
xhold_restore_n hold hold_charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l limits crowbar on the slow edge
xhold_restore_p hold hold_charge VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide p lowers the trip point at ss to offset the slower rc
xhold_n hold_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_p hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
cw_hold hold VSS 1.5f
cw_hold_n hold_n VSS 1f

* break before make
xsense_na sense_n hold sense_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the unit width
xsense_nb sense_stack compare_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the unit width
xsense_pa sense_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit width, three gate loads
xsense_pb sense_n compare_fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit width, three gate loads
xcompare_na compare_n hold_n compare_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the unit width
xcompare_nb compare_stack sense_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the unit width
xcompare_pa compare_n hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit width, one gate load
xcompare_pb compare_n sense_fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit width, one gate load
cw_sense_n sense_n VSS 2f
cw_compare_n compare_n VSS 1.5f
cw_sense_stack sense_stack VSS 0.5f
cw_compare_stack compare_stack VSS 0.5f
xr_sense_fb SAZ_B sense_fb VSS sky130_fd_pr__res_high_po w=0.35 l=26 $ 27 kohm, with the capacitor half the 0.5 to 1 ns gap
xc_sense_fb sense_fb VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, bottom plate grounded
xr_compare_fb CMP_B compare_fb VSS sky130_fd_pr__res_high_po w=0.35 l=26 $ 27 kohm, with the capacitor half the 0.5 to 1 ns gap
xc_compare_fb compare_fb VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, bottom plate grounded
cw_sense_fb sense_fb VSS 1f
cw_compare_fb compare_fb VSS 1f

* sense and compare drivers
xsense_buffer_n sense_drive sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fan-out 4 into the driver
xsense_buffer_p sense_drive sense_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out 4 into the driver
xsense_driver_n SAZ_B sense_drive VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 ns edge into 30 fF
xsense_driver_p SAZ_B sense_drive VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.1 ns edge into 30 fF
xcompare_buffer_n compare_drive compare_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fan-out 4 into the driver
xcompare_buffer_p compare_drive compare_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out 4 into the driver
xcompare_driver_n CMP_B compare_drive VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 ns edge into 30 fF
xcompare_driver_p CMP_B compare_drive VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.1 ns edge into 30 fF
cw_sense_drive sense_drive VSS 1f
cw_compare_drive compare_drive VSS 1f

* az1 gate and drivers
xaz1_na az1_gate phase_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xaz1_nb az1_gate sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xaz1_pa az1_stack phase_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the unit width
xaz1_pb az1_gate sense_n az1_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the unit width
cw_az1_stack az1_stack VSS 0.5f
xaz1_buffer_n az1_mid az1_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xaz1_buffer_p az1_mid az1_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xaz1_driver_n AZ1 az1_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.1 ns edge into 15 fF
xaz1_driver_p AZ1 az1_mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 0.1 ns edge into 15 fF
xaz1_b_driver_n AZ1_B az1_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.1 ns edge into 15 fF
xaz1_b_driver_p AZ1_B az1_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 0.1 ns edge into 15 fF
cw_az1_gate az1_gate VSS 1.5f
cw_az1_mid az1_mid VSS 1f

* az2 gate and drivers
xaz2_na az2_gate late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xaz2_nb az2_gate sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xaz2_pa az2_stack late_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the unit width
xaz2_pb az2_gate sense_n az2_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the unit width
cw_az2_stack az2_stack VSS 0.5f
xaz2_buffer_n az2_mid az2_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xaz2_buffer_p az2_mid az2_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xaz2_driver_n AZ2 az2_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.1 ns edge into 10 fF
xaz2_driver_p AZ2 az2_mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.1 ns edge into 10 fF
xaz2_b_driver_n AZ2_B az2_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.1 ns edge into 10 fF
xaz2_b_driver_p AZ2_B az2_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.1 ns edge into 10 fF
cw_az2_gate az2_gate VSS 1.5f
cw_az2_mid az2_mid VSS 1f

* latch clock
xlclk_buffer_n lclk_n LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fan-out 4 into the driver
xlclk_buffer_p lclk_n LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out 4 into the driver
xlclk_driver_n LCLK_L lclk_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.15 ns edge into 40 fF
xlclk_driver_p LCLK_L lclk_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.15 ns edge into 40 fF
cw_lclk_n lclk_n VSS 1f

.ends sylis_phase
