* model bench of either macro: threshold step at code 7 and bias start from PD falling;
* the deck names the two ends of the threshold, tap_hi and tap_lo
.control
set num_threads=1
save pad $tap_hi $tap_lo pd biasok
tran 2n 3u 0 5n
let half = v(pad)[0]/2
meas tran pd_fall_s when v(pd)=half fall=1
meas tran biasok_rise_s when v(biasok)=half rise=1
* the difference is taken before printing, which keeps its digits
let tap_drop = v($tap_hi) - v($tap_lo)
meas tran tap_v find tap_drop at=2.99u
echo "pd_fall_s = $&pd_fall_s"
echo "biasok_rise_s = $&biasok_rise_s"
echo "tap_v = $&tap_v"
.endc
