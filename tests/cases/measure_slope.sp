slope measure: 0.7 to 1.2 V in 50 ns (10 V/us), back in 100 ns (5 V/us)
vsig a 0 pwl(0 0.7 1.5u 0.7 1.55u 1.2 2.5u 1.2 2.6u 0.7 3.5u 0.7)
rsig a 0 1k
.tran 0.5n 3.5u
.control
run
let slope_sig = v(a)
let slope_low_from = 1.4u
let slope_high_from = 2.4u
source benches/measure/slope.ctl
echo "rise = $&slope_rise"
echo "fall = $&slope_fall"
echo "step = $&slope_step"
.endc
.end
