* feedback switch bench of either macro: the deck holds a channel in auto-zero and a second
* preamplifier, xswitch, with its pair off, whose switch carries a 1 uA probe from its gp node to
* the port vnode; the deck sets sweep_lo and sweep_hi, the range of vnode, and the script gives
* the worst resistance within 0.1 V of the channel's stored level and over the whole sweep
.control
set num_threads=1
op
let stored_v = v(xdut.xpre.gp)
set stored_value = "$&stored_v"
dc vnode $sweep_lo $sweep_hi 0.01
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
