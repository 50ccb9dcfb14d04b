ramp measure: the far level crossed before the near one is an edge the other way
* The signal waits at 1.0 V, steps up through the far level at 150 ns, drops to 0 at 200 ns
* and rises from 250 to 350 ns: its first rising crossing of the near level comes last.
vsig sig 0 pwl(0 1.0 150n 1.0 151n 1.8 200n 1.8 201n 0 250n 0 350n 1.8)
rsig sig 0 1k
.tran 0.5n 400n 0 0.5n
.control
run
let ramp_after = 100n
let ramp_sig = v(sig)
let ramp_rising = 1
let ramp_near = 0.18
let ramp_far = 1.62
source benches/measure/ramp.ctl
echo "start = $&ramp_start"
echo "end = $&ramp_end"
.endc
.end
