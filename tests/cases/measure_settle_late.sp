settle measure: still moving in the final window, last exit at about 900 ns
vsig a 0 pwl(0 0 100n 0 200n 1.0 850n 1.0 950n 1.01 1u 1.01)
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
