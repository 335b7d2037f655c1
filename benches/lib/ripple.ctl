* ripple bench of either macro: false trips at code 1 with supply ripple at four phases
.include wake.inc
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
