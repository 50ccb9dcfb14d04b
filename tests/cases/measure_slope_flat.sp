slope measure: no step, so no crossing and no figure
vsig a 0 0.7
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
.endc
.end
