sylis preamplifier feedback switch resistance against node voltage

vsupply VDD 0 {vdd}
vsense SENSE_P 0 {vdd}
vthreshold VTH 0 {vdd}
vstrap SNP 0 {vdd}

* stored level from a biased copy in auto-zero
bptat ptat 0 v=0.0275*(temper+273.15)/300.15
xrref ptat rref 0 sky130_fd_pr__res_high_po w=0.69 l=57
vref rref 0 0
fpre 0 ib_az vref 4
vpd_on pd_on 0 0
vaz1 az1 0 {vdd}
vaz1b az1_b 0 0
vsazb saz_b 0 0
vcmpb cmp_b 0 {vdd}
xstored VDD 0 pd_on SENSE_P VTH SNP ib_az az1 az1_b saz_b cmp_b az_p az_n sylis_preamp

* switch under test, pair asleep so that only the switch carries current
* A 1 uA probe current is drawn from the gate node, and the drain port is swept.
vpd_off pd_off 0 {vdd}
vnode node 0 0.8
xswitch VDD 0 pd_off SENSE_P VTH SNP ib_off az1 az1_b saz_b cmp_b sw_p node sylis_preamp
iprobe xswitch.gp 0 dc 1u

.control
set num_threads=1
op
let stored_v = v(xstored.gp)
set stored_value = "$&stored_v"
dc vnode 0.8 1.6 0.01
let stored_v = $stored_value
let low = stored_v - 0.1
let high = stored_v + 0.1
let ron = (v(node) - v(xswitch.gp))/1u
let points = length(ron)
let worst = 0
let worst_band = 0
let index = 0
while index < points
  if ron[index] gt worst
    let worst = ron[index]
  end
  if v(node)[index] ge low
    if v(node)[index] le high
      if ron[index] gt worst_band
        let worst_band = ron[index]
      end
    end
  end
  let index = index + 1
end
let ron_max_kohm = worst_band/1e3
let ron_sweep_max_kohm = worst/1e3
echo "stored_v = $&stored_v"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_sweep_max_kohm = $&ron_sweep_max_kohm"
.endc
.end
