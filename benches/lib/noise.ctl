* noise bench of either macro: the voltage held across the input capacitors, and the gate density
.control
set num_threads=1
* the input source only names the analysis, the figures are output noise
alter @vctl[acmag] = 1
noise v(stored) vctl dec 20 1k 10g
setplot noise2
let sampled_uv = sqrt(onoise_total^2)*1e6
echo "sampled_uv = $&sampled_uv"

* gate density at 10 MHz, for the compare phase
noise v(xdut.xpre.gp, xdut.xpre.gn) vctl dec 20 1k 10g
setplot noise3
* 20 points a decade from 1 kHz put 10 MHz at index 80
let f_check = frequency[80]/10e6
if abs(f_check - 1) < 0.01
  let density_nv = onoise_spectrum[80]*1e9
  echo "density_nv = $&density_nv"
else
  echo "no noise point at 10 MHz, density not printed"
end
* analysis time for the bench's CPU record
rusage time
.endc
