*ng_script
* pad error of successive reads, sampled a fixed delay after each rise of ready
* in: reads_channels (channel of each read), reads_delay, v(ready), v(pad), v(s0) to v(s7), v(vdd)
* out: reads_errors (pad minus monitored node, V), reads_max_err (largest magnitude, V)
.control
let reads_count = length(reads_channels)
* A failed meas keeps its old value, so each result is cleared first and an
* unmeasured read stays at 1 kV, which no limit passes.
let reads_errors = vector(reads_count) * 0 + 1e3
let reads_half = mean(v(vdd)) / 2
let read_index = 0
while read_index < reads_count
  let read_rise = read_index + 1
  unlet read_ready read_at read_pad read_node
  meas tran read_ready when v(ready)=$&reads_half rise=$&read_rise
  let read_at = read_ready + reads_delay
  let read_channel_number = reads_channels[read_index]
  set read_channel = "$&read_channel_number"
  meas tran read_pad find v(pad) at=$&read_at
  meas tran read_node find v(s$read_channel) at=$&read_at
  let reads_errors[read_index] = read_pad - read_node
  let read_index = read_index + 1
end
let reads_max_err = vecmax(abs(reads_errors))
.endc
