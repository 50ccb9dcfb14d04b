ramp measure: a rise from 160 to 260 ns and a fall from 140 to 340 ns, reference at 100 ns
* 10 and 90 % of 1.8 V: the rise crosses them at 170 and 250 ns, the fall at 160 and 320 ns.
vup up 0 pwl(0 0 160n 0 260n 1.8)
vdown down 0 pwl(0 1.8 140n 1.8 340n 0)
rup up 0 1k
rdown down 0 1k
.tran 1n 400n 0 1n
.control
run
let ramp_after = 100n
let ramp_sig = v(up)
let ramp_rising = 1
let ramp_near = 0.18
let ramp_far = 1.62
source benches/measure/ramp.ctl
echo "up_start = $&ramp_start"
echo "up_end = $&ramp_end"
let ramp_sig = v(down)
let ramp_rising = 0
let ramp_near = 1.62
let ramp_far = 0.18
source benches/measure/ramp.ctl
echo "down_start = $&ramp_start"
echo "down_end = $&ramp_end"
.endc
.end
