worst measure: unequal values in both orders
v1 a 0 1
r1 a 0 1k
.tran 1n 10n
.control
run
let worst_values = vector(3)
let worst_values[0] = 1e-3
let worst_values[1] = -3e-3
let worst_values[2] = 2e-3
source benches/measure/worst.ctl
echo "first_max = $&worst_max"
echo "first_signed = $&worst_signed"
let worst_values = vector(3)
let worst_values[0] = -1e-3
let worst_values[1] = 3e-3
let worst_values[2] = -2e-3
source benches/measure/worst.ctl
echo "second_max = $&worst_max"
echo "second_signed = $&worst_signed"
let worst_values = vector(2)
let worst_values[0] = 2e-3
let worst_values[1] = -1e-3
source benches/measure/worst.ctl
echo "third_max = $&worst_max"
echo "third_signed = $&worst_signed"
.endc
.end
