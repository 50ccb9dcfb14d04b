*ng_script
* energy drawn from the supply by successive reads, above the sleep floor
* in: energy_count (reads), energy_current (drawn from vdd, A), energy_window (s after each fall
*     of en), energy_floor_from, energy_floor_to (a stretch of sleep, whole clock cycles),
*     v(en), v(vdd)
* out: energy_floor (sleep power, W), energy_reads (J, one value per read), energy_worst (largest, J)
.control
let energy_half = mean(v(vdd)) / 2
let energy_end = time[length(time) - 1]
let energy_power = v(vdd) * energy_current

* An unmeasured read keeps 1 kJ, and any such value voids the worst figure.
let energy_reads = vector(energy_count) * 0 + 1e3
let energy_ok = 1

* sleep floor
unlet energy_floor
let energy_floor = 1e3
if energy_floor_to > energy_end
  echo "Error: energy: the sleep stretch ends after the simulation"
  let energy_ok = 0
end
meas tran energy_floor avg energy_power from=$&energy_floor_from to=$&energy_floor_to

let energy_index = 0
while energy_index < energy_count
  let energy_edge = energy_index + 1
  unlet energy_rise energy_fall energy_next energy_read energy_stop
  meas tran energy_rise when v(en)=$&energy_half rise=$&energy_edge
  meas tran energy_fall when v(en)=$&energy_half fall=1 td=$&energy_rise
  let energy_stop = energy_fall + energy_window

  * The window must hold the whole shutdown and no part of the next read or of the floor.
  if energy_stop > energy_end
    echo "Error: energy: read $&energy_edge needs the simulation to $&energy_stop s"
    let energy_ok = 0
  end
  if energy_index < energy_count - 1
    let energy_next_edge = energy_edge + 1
    meas tran energy_next when v(en)=$&energy_half rise=$&energy_next_edge
    if energy_next < energy_stop
      echo "Error: energy: the window of read $&energy_edge runs into the next read"
      let energy_ok = 0
    end
  end
  if energy_floor_from < energy_stop and energy_floor_to > energy_rise
    echo "Error: energy: the sleep stretch overlaps read $&energy_edge"
    let energy_ok = 0
  end

  meas tran energy_read integ energy_power from=$&energy_rise to=$&energy_stop
  let energy_reads[energy_index] = energy_read - energy_floor * (energy_stop - energy_rise)
  let energy_index = energy_index + 1
end

let worst_values = energy_reads
source benches/measure/worst.ctl
let energy_worst = worst_max

if energy_ok = 0 or vecmax(abs(energy_reads)) ge 1e3 or energy_floor ge 1e3
  echo "Error: energy: a read or the floor was not measured"
  unlet energy_worst
end
.endc
