phase margin measure: 60 dB loop with poles at 1 kHz, 10 MHz and 10 MHz, gain margin 26.0 dB at 10 MHz
vin in 0 dc 0 ac 1
e1 a 0 in 0 1000
r1 a b 1k
c1 b 0 {1 / (6.283185307 * 1k * 1k)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (6.283185307 * 1k * 10meg)}
e3 e 0 d 0 1
r3 e out 1k
c3 out 0 {1 / (6.283185307 * 1k * 10meg)}
.control
ac dec 200 10 1g
let pm_loop = v(out) / v(in)
source benches/measure/phase_margin.ctl
echo "pm = $&pm_deg"
echo "unity = $&pm_unity_hz"
echo "margin = $&pm_gm_db"
echo "found = $&pm_gm_found"
echo "crossings = $&pm_crossings"
.endc
.end
