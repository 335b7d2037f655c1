sylis_bias release threshold on a slow supply ramp up and down with PD low

* gear integration, because trapezoidal steps put false current spikes on the mirror outputs
.option method=gear

* up to the corner's supply in 30 us, down to 1.2 V in the next 30 us, slow against the settling
vsupply supply 0 pwl(0 0 30u {vdd} 60u 1.2)
rsupply supply vdd 10
vpd pd_src 0 0
rpd pd_src pd 5k
xbias vdd 0 pd pre st2 dac ok sylis_bias
xlpre pre pre 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlst2 st2 st2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xldac dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlok ok 0 0 vdd vdd ok_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd ok xbias.supply_ok
tran 20n 60u 0 20n

* last rise on the way up, because below about 0.6 V the logic levels mean nothing
let ok_level = v(ok) - 0.5*v(vdd)
let detector_level = v(xbias.supply_ok) - 0.5*v(vdd)
meas tran t_ok_rise when ok_level=0 rise=last from=0 to=30u
meas tran t_ok_fall when ok_level=0 fall=1 from=30u to=60u
meas tran t_detector_rise when detector_level=0 rise=last from=0 to=30u
meas tran t_detector_fall when detector_level=0 fall=1 from=30u to=60u
meas tran biasok_rise_vdd find v(vdd) at=t_ok_rise
meas tran biasok_fall_vdd find v(vdd) at=t_ok_fall
meas tran detector_rise_vdd find v(vdd) at=t_detector_rise
meas tran detector_fall_vdd find v(vdd) at=t_detector_fall
echo "biasok_rise_vdd = $&biasok_rise_vdd"
echo "biasok_fall_vdd = $&biasok_fall_vdd"
echo "detector_rise_vdd = $&detector_rise_vdd"
echo "detector_fall_vdd = $&detector_fall_vdd"
rusage time
.endc
.end
