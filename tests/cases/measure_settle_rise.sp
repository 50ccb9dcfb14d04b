settle measure: rising edge with overshoot, known last exit at 460 ns
vsig a 0 pwl(0 0 100n 0 200n 1.0 300n 1.01 400n 0.995 500n 1.0 1u 1.0)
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
echo "settle_final = $&settle_final"
.endc
.end
