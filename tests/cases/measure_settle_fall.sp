settle measure: falling edge with undershoot, known last exit at 450 ns
vsig a 0 pwl(0 1.8 100n 1.8 200n 1.0 300n 0.99 400n 1.004 500n 1.0 1u 1.0)
rsig a 0 1k
.tran 1n 1u
.control
run
let settle_sig = v(a)
let settle_t0 = 20n
let settle_band = 2m
let settle_window = 200n
source benches/measure/settle.ctl
echo "settle_time = $&settle_time"
echo "settle_final = $&settle_final"
.endc
.end
