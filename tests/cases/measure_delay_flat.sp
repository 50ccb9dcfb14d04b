delay measure: a signal that never moves
vref ref 0 pwl(0 0 100n 0 101n 1.8 400n 1.8 401n 0)
vsig sig 0 0
.tran 0.1n 600n
.control
run
let delay_ref = v(ref)
let delay_half = 0.9
let delay_sig = v(sig)
let delay_inverted = 0
source benches/measure/delay.ctl
echo "rise = $&delay_rise"
echo "fall = $&delay_fall"
.endc
.end
