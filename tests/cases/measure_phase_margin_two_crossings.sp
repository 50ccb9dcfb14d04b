phase margin measure: a 40 dB loop falling through unity at 10 kHz and a bump of gain 3 near 1 MHz, two more crossings
vin in 0 dc 0 ac 1
e1 a 0 in 0 100
r1 a b 1k
c1 b 0 {1 / (6.283185307 * 1k * 100)}
* band-pass bump: high-pass then low-pass at 1 MHz, peak gain 6 / 2
e2 c 0 in 0 6
c2 c d {1 / (6.283185307 * 1k * 1meg)}
r2 d 0 1k
e3 e 0 d 0 1
r3 e f 1k
c3 f 0 {1 / (6.283185307 * 1k * 1meg)}
* sum of the two paths
e4 out g b 0 1
e5 g 0 f 0 1
.control
ac dec 200 10 100meg
let pm_loop = v(out) / v(in)
source benches/measure/phase_margin.ctl
echo "pm = $&pm_deg"
echo "crossings = $&pm_crossings"
.endc
.end
