settle measure: the band is not given
vsig a 0 pwl(0 0 100n 0 200n 1.0 1u 1.0)
rsig a 0 1k
.tran 1n 1u
.control
run
let settle_sig = v(a)
let settle_t0 = 50n
let settle_window = 200n
source benches/measure/settle.ctl
echo "settle_time = $&settle_time"
.endc
.end
