* settling bench of either macro. The deck names the sources of the two plates in compare:
* plate_p and plate_n for the channel under test, hold_p and hold_n for the second channel,
* and may name the preamplifier's gates in stored_p and stored_n
.control
set num_threads=1

* strap current for a plate step of 2 mV above the threshold
op
let threshold = v($plate_n) - v($plate_p)
set threshold_value = "$&threshold"
alter vctl dc = 4m
op
let threshold = $threshold_value
let rstrap = v(sdrop)/4m
let current = (threshold + 2m)/rstrap
alter vctl dc = $&current

save v(xdut.pre_p) v(xdut.pre_n) v(xdut.lat_p) v(xdut.lat_n) v(xhold.lat_p) v(xhold.lat_n)
+ v($plate_p) v($plate_n) v($hold_p) v($hold_n) v(xdut.cmp_b) v(xhold.az2_b) v(supply)
+ v(xdut.az1) v(xdut.az2)
if $?stored_p
  save v($stored_p) v($stored_n)
end
tran 20p 100n
linearize
let vdd = v(supply)[0]
let cmp_level = 0.9*vdd
let az2_level = 0.5*vdd
meas tran t_compare when v(xdut.cmp_b)=cmp_level fall=1
meas tran t_release when v(xhold.az2_b)=az2_level rise=1
* the release order: AZ1 and AZ2 of the channel under test falling
meas tran t_az1 when v(xdut.az1)=az2_level fall=1
meas tran t_az2 when v(xdut.az2)=az2_level fall=1

let preamp = v(xdut.pre_p) - v(xdut.pre_n)
let output = v(xdut.lat_p) - v(xdut.lat_n)
let hold = v(xhold.lat_p) - v(xhold.lat_n)
let start = floor(t_compare/20p)
let decision = 40n/20p
let release = floor(t_release/20p)
let final = length(output) - 1
let step_in = v($plate_p)[final] - v($plate_n)[final]
let a1 = (preamp[final] - preamp[start])/step_in
let settled_s = (output[decision] - output[start])/(output[final] - output[start])

* The tap tree leaks into the lower taps at 125 C, which leaves a few microvolts between
* the second channel's plates at code 0. Its amplified part is removed with the gain of
* the channel under test, so the release residue stays alone.
let hold_step = v($hold_p)[final] - v($hold_n)[final]
let a1a2 = (output[final] - output[start])/step_in
let residue_mv = 1e3*(hold[final] - hold[release] - a1a2*hold_step)/a1

* the preamplifier's output time constant: from the compare switches closing to 63% of the
* preamplifier's final step; the AZ2 delay is counted in it
let pre_63 = preamp[start] + 0.632*(preamp[final] - preamp[start])
meas tran t_pre63 when preamp=pre_63 td=t_compare cross=1
let tau_pre_ns = (t_pre63 - t_compare)*1e9
let az2_delay_tau = (t_az2 - t_az1)/(t_pre63 - t_compare)
let a1a2s = a1a2*settled_s

* two equal poles fitted to the settled fraction over the compare window, 1 - exp(-x)(1 + x) = s,
* and the half cycle that AZ2 two of their time constants after AZ1 and 3.4 of compare would need
let x_lo = 0.1
let x_hi = 20
let iteration = 0
while iteration < 40
  let x_mid = (x_lo + x_hi)/2
  if 1 - exp(-x_mid)*(1 + x_mid) < settled_s
    let x_lo = x_mid
  else
    let x_hi = x_mid
  end
  let iteration = iteration + 1
end
let tau_fit_ns = (40n - t_compare)*1e9/x_mid
let az2_delay_fit = (t_az2 - t_az1)*1e9/tau_fit_ns
let half_cycle_ns = (t_az1 - 15n + t_compare - t_az2)*1e9 + 5.4*tau_fit_ns
let step_mv = step_in*1e3
echo "step_mv = $&step_mv"
echo "a1 = $&a1"
echo "a1a2 = $&a1a2"
echo "settled_s = $&settled_s"
echo "a1a2s = $&a1a2s"
echo "tau_pre_ns = $&tau_pre_ns"
echo "az2_delay_tau = $&az2_delay_tau"
echo "residue_mv = $&residue_mv"
echo "tau_fit_ns = $&tau_fit_ns"
echo "az2_delay_fit = $&az2_delay_fit"
echo "half_cycle_ns = $&half_cycle_ns"

* the stored level, read where a deck names the preamplifier's gates
if $?stored_p
  let az1_index = floor(t_az1/20p)
  let stored_v = (v($stored_p)[az1_index] + v($stored_n)[az1_index])/2
  echo "stored_v = $&stored_v"
end
.endc
