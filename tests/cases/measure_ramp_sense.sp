ramp measure: a falling edge measured as a rising one has no crossings
vdown down 0 pwl(0 1.8 140n 1.8 340n 0)
rdown down 0 1k
.tran 1n 400n 0 1n
.control
run
let ramp_after = 100n
let ramp_sig = v(down)
let ramp_rising = 1
let ramp_near = 0.18
let ramp_far = 1.62
source benches/measure/ramp.ctl
echo "start = $&ramp_start"
echo "end = $&ramp_end"
.endc
.end
