delay measure: reference up at 100.5 ns and down at 400.5 ns, signal 10 ns after the rise and 20 ns after the fall
vref ref 0 pwl(0 0 100n 0 101n 1.8 400n 1.8 401n 0)
vsig sig 0 pwl(0 0 110n 0 111n 1.8 420n 1.8 421n 0)
vinv inv 0 pwl(0 1.8 110n 1.8 111n 0 420n 0 421n 1.8)
.tran 0.1n 600n
.control
run
let delay_ref = v(ref)
let delay_half = 0.9
let delay_sig = v(sig)
let delay_inverted = 0
source benches/measure/delay.ctl
echo "same_rise = $&delay_rise"
echo "same_fall = $&delay_fall"
let delay_sig = v(inv)
let delay_inverted = 1
source benches/measure/delay.ctl
echo "inverted_rise = $&delay_rise"
echo "inverted_fall = $&delay_fall"
.endc
.end
