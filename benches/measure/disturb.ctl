*ng_script
* disturbance of the selected input pin in successive reads, one en pulse each
* in: disturb_channels (channel of each read), disturb_window, disturb_r (source resistor),
*     v(en), v(ready), v(vdd), v(s0) to v(s7), v(in0) to v(in7)
* out: disturb_wake, disturb_shutdown (pin minus source, largest magnitude, signed, V),
*      disturb_charge (into the pin through disturb_r, C), one value per read, and
*      disturb_wake_worst, disturb_shutdown_worst, disturb_charge_worst (largest magnitude, signed)
.control
let disturb_count = length(disturb_channels)
let disturb_half = mean(v(vdd)) / 2
let disturb_end = time[length(time) - 1]

* An unmeasured read keeps 1 kV or 1 kC, and any such value voids the worst figures.
let disturb_wake = vector(disturb_count) * 0 + 1e3
let disturb_shutdown = vector(disturb_count) * 0 + 1e3
let disturb_charge = vector(disturb_count) * 0 + 1e3

let disturb_index = 0
while disturb_index < disturb_count
  let disturb_edge = disturb_index + 1
  let disturb_channel_number = disturb_channels[disturb_index]
  set disturb_channel = "$&disturb_channel_number"
  let disturb_diff = v(in$disturb_channel) - v(s$disturb_channel)
  let disturb_current = (v(s$disturb_channel) - v(in$disturb_channel)) / disturb_r

  * windows
  unlet disturb_rise disturb_fall disturb_ready disturb_next disturb_stop disturb_charge_stop
  meas tran disturb_rise when v(en)=$&disturb_half rise=$&disturb_edge
  meas tran disturb_fall when v(en)=$&disturb_half fall=$&disturb_edge
  meas tran disturb_ready when v(ready)=$&disturb_half rise=1 td=$&disturb_rise
  let disturb_stop = disturb_fall + disturb_window
  let disturb_charge_stop = disturb_fall + disturb_window
  if disturb_index < disturb_count - 1
    let disturb_next_edge = disturb_edge + 1
    meas tran disturb_next when v(en)=$&disturb_half rise=$&disturb_next_edge
    if disturb_next < disturb_stop
      let disturb_stop = disturb_next
    end
  end

  * A ready that rises only after en fell belongs to no read of this one.
  if disturb_ready > disturb_fall
    echo "Error: disturb: no ready while en was high in read $&disturb_edge"
    unlet disturb_ready
  end
  if disturb_charge_stop > disturb_end
    echo "Error: disturb: read $&disturb_edge needs the simulation to $&disturb_charge_stop s"
    unlet disturb_charge_stop
  end

  * pin excursions and charge
  unlet disturb_wake_max disturb_wake_min disturb_shutdown_max disturb_shutdown_min disturb_read_charge
  meas tran disturb_wake_max max disturb_diff from=$&disturb_rise to=$&disturb_ready
  meas tran disturb_wake_min min disturb_diff from=$&disturb_rise to=$&disturb_ready
  meas tran disturb_shutdown_max max disturb_diff from=$&disturb_fall to=$&disturb_stop
  meas tran disturb_shutdown_min min disturb_diff from=$&disturb_fall to=$&disturb_stop
  meas tran disturb_read_charge integ disturb_current from=$&disturb_rise to=$&disturb_charge_stop

  let disturb_wake[disturb_index] = disturb_wake_max
  if abs(disturb_wake_min) > abs(disturb_wake_max)
    let disturb_wake[disturb_index] = disturb_wake_min
  end
  let disturb_shutdown[disturb_index] = disturb_shutdown_max
  if abs(disturb_shutdown_min) > abs(disturb_shutdown_max)
    let disturb_shutdown[disturb_index] = disturb_shutdown_min
  end
  let disturb_charge[disturb_index] = disturb_read_charge
  let disturb_index = disturb_index + 1
end

* worst of the reads
let worst_values = disturb_wake
source benches/measure/worst.ctl
let disturb_wake_worst = worst_signed
let worst_values = disturb_shutdown
source benches/measure/worst.ctl
let disturb_shutdown_worst = worst_signed
let worst_values = disturb_charge
source benches/measure/worst.ctl
let disturb_charge_worst = worst_signed

let disturb_unmeasured = vecmax(abs(disturb_wake)) ge 1e3 or vecmax(abs(disturb_shutdown)) ge 1e3
let disturb_unmeasured = disturb_unmeasured or vecmax(abs(disturb_charge)) ge 1e3
if disturb_unmeasured
  echo "Error: disturb: a read was not measured"
  unlet disturb_wake_worst disturb_shutdown_worst disturb_charge_worst
end
.endc
