loop worst measure: two loops in both orders, 60 dB with poles at 1 kHz, 10 and 10 MHz (78.7 deg, 26.0 dB) and 40 dB with poles at 10 kHz, 1 and 1 MHz (22.2 deg, 6.2 dB)
vin in 0 dc 0 ac 1
* first loop
e1 a 0 in 0 1000
r1 a b 1k
c1 b 0 {1 / (6.283185307 * 1k * 1k)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (6.283185307 * 1k * 10meg)}
e3 e 0 d 0 1
r3 e one 1k
c3 one 0 {1 / (6.283185307 * 1k * 10meg)}
* second loop
e4 f 0 in 0 100
r4 f g 1k
c4 g 0 {1 / (6.283185307 * 1k * 10k)}
e5 h 0 g 0 1
r5 h i 1k
c5 i 0 {1 / (6.283185307 * 1k * 1meg)}
e6 j 0 i 0 1
r6 j two 1k
c6 two 0 {1 / (6.283185307 * 1k * 1meg)}
.control
set pm_worst = 1000
set gm_worst = 1000
set crossings_worst = 0
set gain_worst = 1000
foreach node one two
  ac dec 100 10 1g
  let pm_loop = v($node) / v(in)
  source benches/measure/phase_margin.ctl
  source benches/measure/loop_worst.ctl
end
echo "first_pm = $pm_worst"
echo "first_gm = $gm_worst"
echo "first_gain = $gain_worst"
echo "first_crossings = $crossings_worst"
set pm_worst = 1000
set gm_worst = 1000
set crossings_worst = 0
set gain_worst = 1000
foreach node two one
  ac dec 100 10 1g
  let pm_loop = v($node) / v(in)
  source benches/measure/phase_margin.ctl
  source benches/measure/loop_worst.ctl
end
echo "second_pm = $pm_worst"
echo "second_gm = $gm_worst"
echo "second_gain = $gain_worst"
echo "second_crossings = $crossings_worst"
.endc
.end
