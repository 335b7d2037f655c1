* auto-zero loop gain of either macro's preamplifier; the deck runs op and sets gm_value,
* the gm of its replica of one input device
.control
ac dec 40 1k 10g
let gm_input = $gm_value
let loop = gm_input*v(xdut.xpre.gp)/(0.5 - gm_input*v(xdut.xpre.gp))
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
let points = length(magnitude)
let index = 1
let found = 0
while index < points
  if found eq 0
    if magnitude[index] lt 1
      let ratio = ln(magnitude[index-1])/(ln(magnitude[index-1]) - ln(magnitude[index]))
      let ugf = exp(ln(frequency[index-1]) + ratio*(ln(frequency[index]) - ln(frequency[index-1])))
      let crossing = phase[index-1] + ratio*(phase[index] - phase[index-1])
      let found = 1
    end
  end
  let index = index + 1
end
let dc_gain = magnitude[0]
let ugf_mhz = real(ugf)/1e6
let phase_margin_deg = 180 + real(crossing)
echo "loop_gain_dc = $&dc_gain"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
* analysis time for the bench's CPU record
rusage time
.endc
