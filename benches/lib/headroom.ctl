* headroom bench of either macro. The deck names the sources of the two plates in compare,
* plate_p and plate_n, and sets tails_from_vdd to 1 where the tails are pmos and their VDS
* is read from the supply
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

op
let stored_v = v(xdut.xpre.gp)
let tail_vds_pre = v(xdut.xpre.tail)
let tail_vds_st2 = v(xdut.xst2.tail)
if $tails_from_vdd > 0.5
  let tail_vds_pre = v(vdd_m) - v(xdut.xpre.tail)
  let tail_vds_st2 = v(vdd_m) - v(xdut.xst2.tail)
end
echo "stored_v = $&stored_v"
echo "tail_vds_pre = $&tail_vds_pre"
echo "tail_vds_st2 = $&tail_vds_st2"

save v(xdut.lat_p) v(xdut.lat_n) v(xdut.xpre.tail) v(xdut.xst2.tail) v($plate_p) v($plate_n)
+ v(xdut.cmp_b) v(supply) v(vdd_m)
tran 20p 100n
linearize
let vdd = v(supply)[0]
let cmp_level = 0.9*vdd
meas tran t_compare when v(xdut.cmp_b)=cmp_level fall=1
let output = v(xdut.lat_p) - v(xdut.lat_n)
let start = floor(t_compare/20p)
let final = length(output) - 1
let step_in = v($plate_p)[final] - v($plate_n)[final]
let a1a2 = (output[final] - output[start])/step_in
let compare_tail_pre = v(xdut.xpre.tail)[final]
let compare_tail_st2 = v(xdut.xst2.tail)[final]
if $tails_from_vdd > 0.5
  let compare_tail_pre = v(vdd_m)[final] - v(xdut.xpre.tail)[final]
  let compare_tail_st2 = v(vdd_m)[final] - v(xdut.xst2.tail)[final]
end
let step_mv = step_in*1e3
echo "step_mv = $&step_mv"
echo "a1a2 = $&a1a2"
echo "compare_tail_vds_pre = $&compare_tail_pre"
echo "compare_tail_vds_st2 = $&compare_tail_st2"
.endc
