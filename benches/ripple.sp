sylis false trips at code 1 with 10 MHz supply ripple on both strap ends
.param code0=1 code1=0 code2=0
.include $ROOT/spice/sylis_core.spice
.include $ROOT/spice/sylis.spice

* supply with 50 mV peak to peak of 10 MHz ripple, its phase to CLK set by two quadrature amplitudes
vsup supply_dc 0 {vdd}
vamp_sin amp_sin 0 dc 25m
vamp_cos amp_cos 0 dc 0
bripple supply supply_dc v = v(amp_sin)*sin(2*pi*10e6*time) + v(amp_cos)*cos(2*pi*10e6*time)
rsup supply pad 0.2

.include $ROOT/benches/lib/strap.inc
.include $ROOT/benches/lib/macro.inc
.include $ROOT/benches/lib/pins.inc
xdut vdd_m 0 sense_p sense_n clk pd code0 code1 code2 flag ready sylis

.control
set num_threads=1
save v(flag) v(ready) v(pad) v(core) v(tsense) v(supply)
let tstop = 10u
let max_step = 1n
.endc
.include $ROOT/benches/lib/wake.inc
.control
* zero strap current, 8 decisions at each of 4 phases; the first 2 after a phase change are not counted
let false_trips = 0
let quarter = 0
while quarter < 4
  let angle = quarter*pi/2
  let amp_s = 25m*cos(angle)
  let amp_c = 25m*sin(angle)
  alter vamp_sin dc = $&amp_s
  alter vamp_cos dc = $&amp_c
  let decision = 0
  while decision < 8
    let tnext = tnext + period
    delete all
    stop when time > $&tnext
    resume
    let n = length(time)
    if decision > 1
      if v(flag)[n-1] > 0.5*v(supply)[n-1]
        let false_trips = false_trips + 1
      end
    end
    let decision = decision + 1
  end
  let degrees = quarter*90
  echo "after the ripple at $&degrees degrees: $&false_trips false trips"
  let quarter = quarter + 1
end
echo "false_trips = $&false_trips"
* analysis time for the bench's CPU record
rusage time
.endc
.end
