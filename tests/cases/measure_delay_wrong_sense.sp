delay measure: an inverting output measured as a follower
vref ref 0 pwl(0 0 100n 0 101n 1.8 400n 1.8 401n 0)
vinv inv 0 pwl(0 1.8 110n 1.8 111n 0 420n 0 421n 1.8)
.tran 0.1n 600n
.control
run
let delay_ref = v(ref)
let delay_half = 0.9
let delay_sig = v(inv)
let delay_inverted = 0
source benches/measure/delay.ctl
echo "rise = $&delay_rise"
.endc
.end
