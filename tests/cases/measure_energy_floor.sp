energy measure: the sleep stretch, 1300 to 1600 ns, overlaps the second read
vdd vdd 0 1.8
ven en 0 pwl(0 0 100n 0 101n 1.8 600n 1.8 601n 0 900n 0 901n 1.8 1400n 1.8 1401n 0)
ren en 0 1k
iload vdd 0 pwl(0 100u 149.5n 100u 150.5n 1.1m 649.5n 1.1m 650.5n 100u
+ 949.5n 100u 950.5n 2.1m 1199.5n 2.1m 1200.5n 100u
+ 1449.5n 100u 1450.5n 1.1m 1549.5n 1.1m 1550.5n 100u)
.tran 1n 2000n 0 1n
.control
run
let energy_count = 2
let energy_current = -i(vdd)
let energy_window = 250n
let energy_floor_from = 1300n
let energy_floor_to = 1600n
source benches/measure/energy.ctl
let first = energy_reads[0]
let second = energy_reads[1]
echo "floor = $&energy_floor"
echo "first_energy = $&first"
echo "second_energy = $&second"
echo "worst_energy = $&energy_worst"
.endc
.end
