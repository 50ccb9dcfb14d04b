settle measure: a signal that never leaves the band has no settling edge
vsig a 0 1.0
rsig a 0 1k
.tran 1n 1u
.control
run
let settle_sig = v(a)
let settle_t0 = 50n
let settle_band = 2m
let settle_window = 200n
source benches/measure/settle.ctl
echo "settle_time = $&settle_time"
.endc
.end
