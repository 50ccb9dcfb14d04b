phase margin measure: 60 dB loop with poles at 1 kHz and 1 MHz, 51.9 deg at 786 kHz
vin in 0 dc 0 ac 1
e1 a 0 in 0 1000
r1 a b 1k
c1 b 0 {1 / (6.283185307 * 1k * 1k)}
e2 c 0 b 0 1
r2 c out 1k
c2 out 0 {1 / (6.283185307 * 1k * 1meg)}
.control
ac dec 200 10 100meg
let pm_loop = v(out) / v(in)
source benches/measure/phase_margin.ctl
echo "pm = $&pm_deg"
echo "unity = $&pm_unity_hz"
echo "gain = $&pm_gain_db"
.endc
.end
