* supply ramp bench of either macro, PD low, ramped or held where BIASOK first rises
.control
set num_threads=1
save v(supply) v(vdd_m) v(sdrop) v(tsense) v(clk) v(flag) v(ready) v(xdut.biasok)

* temperature and strap resistance at 0 V, then twice the threshold on the strap
alter vctl dc = 10m
op
let temp_c = 27 + (v(tsense) - 1)/0.01
let rstrap = v(sdrop)/10m
let thr = 4m*(temp_c + 273.15)/300
let current = 2*thr/rstrap
alter vctl dc = $&current
set current_value = "$&current"
let drop_mv = 2*thr*1000
echo "strap drop $&drop_mv mV at $&temp_c C"

* the loop variables must live in the constant plot to be seen from the transient
setplot const
let half_current = $current_value/4
let period = 50n
let step = 2*period
let tstop = tramp + 5u
let tnext = step + 3n
let checks = 0
let last = floor((tstop - tnext)/step)
let is_ready = 0

* steps of at most 1 ns with gear integration (set by the deck); with trapezoidal steps of
* 1 ns the counter flops raced and the wake count came out wrong, below 1.3 V and in one run
* at 1.5 V
stop when time > $&tnext
tran 0.5n $&tstop 0 1n

* every 0.1 us until READY and BIASOK are both high
let frozen = 0
while checks < last
  let n = length(time)
  let half = 0.5*v(vdd_m)[n-1]
  if hold > 0.5
    if frozen < 0.5
      if v(xdut.biasok)[n-1] > half
        let vheld = v(supply)[n-1]
        alter vheld dc = $&vheld
        alter vfrozen dc = 1
        let frozen = 1
        echo "held_vdd = $&vheld"
      end
    end
  end
  if v(vdd_m)[n-1] > 0.5*vdd_end
    if v(ready)[n-1] > half
      if v(xdut.biasok)[n-1] > half
        let is_ready = 1
        break
      end
    end
  end
  let tnext = tnext + step
  delete all
  stop when time > $&tnext
  resume
  let checks = checks + 1
end

* on past the falling edge after READY, then half the threshold for three decisions
if is_ready > 0.5
  let tnext = tnext + 2*period
  delete all
  stop when time > $&tnext
  resume
  alter vctl dc = $&half_current
  let tnext = tnext + 3*period
  delete all
  stop when time > $&tnext
  resume
end

* READY against BIASOK, both read at half the final supply because below about 1 V
* every logic node sits near 0.6 VDD
let high = 0.5*vdd_end
let biasok_low = v(xdut.biasok) lt high
let early = (v(ready) gt high) and biasok_low
let early_ready = vecmax(early)
let ready_low_ok = vecmax(v(ready)*biasok_low)
echo "highest READY with BIASOK low $&ready_low_ok V"
echo "early_ready = $&early_ready"

let n = length(time)
let ok_level = v(xdut.biasok) - 0.5*v(vdd_m)
let ready_level = v(ready) - 0.5*v(vdd_m)
if ok_level[n-1] > 0
  meas tran t_biasok when ok_level=0 rise=last
  meas tran vdd_biasok find v(vdd_m) at=t_biasok
  let biasok_vdd = vdd_biasok
  echo "biasok_vdd = $&biasok_vdd"
else
  echo "BIASOK never rose"
end

* first decision, with READY and at the next falling edge
if is_ready > 0.5
  meas tran t_ready when ready_level=0 rise=last
  meas tran vdd_ready find v(vdd_m) at=t_ready
  let t_first = t_ready + 3n
  let t_second = t_ready + period + 3n
  meas tran flag_first find v(flag) at=$&t_first
  meas tran flag_second find v(flag) at=$&t_second
  let wrong_first_flag = 0
  if flag_first < 0.5*vdd_ready
    let wrong_first_flag = 1
  end
  if flag_second < 0.5*vdd_ready
    let wrong_first_flag = 1
  end
  let n_end = length(time)
  let flag_half = v(flag)[n_end-1]
  if flag_half > 0.5*vdd_ready
    let wrong_first_flag = wrong_first_flag + 1
    echo "FLAG high at half the threshold"
  end
  let ready_vdd = vdd_ready
  let ready_us = t_ready*1e6
  let ready_after_biasok_us = (t_ready - t_biasok)*1e6
  let wake_cycles = floor((t_ready - 25n)/period) - floor((t_biasok - 25n)/period)
  echo "ready_vdd = $&ready_vdd"
  echo "ready_us = $&ready_us"
  echo "ready_after_biasok_us = $&ready_after_biasok_us"
  echo "wake_cycles = $&wake_cycles"
  echo "wrong_first_flag = $&wrong_first_flag"
else
  echo "READY never rose with BIASOK high, no ready figures"
end
let ready_rose = is_ready
echo "ready_rose = $&ready_rose"

* READY still low long after BIASOK rose
let wake_missed = 0
let n = length(time)
if is_ready < 0.5
  if ok_level[n-1] > 0
    if time[n-1] - t_biasok > 4u
      let wake_missed = 1
    end
  end
end
echo "wake_missed = $&wake_missed"
rusage time
.endc
