quiet measure: out_en never falls, so the pad and shutdown windows have no end
vdd vdd 0 1.8
vbias bias_en 0 pwl(0 0 100n 0 101n 1.8 950n 1.8 951n 0)
vout out_en 0 pwl(0 0 300n 0 301n 1.8)
vs0 s0 0 0.8
vs1 s1 0 0.85
vs2 s2 0 0.9
vs3 s3 0 0.9
vs4 s4 0 0.95
vs5 s5 0 1.0
vs6 s6 0 1.1
vs7 s7 0 1.2
vin0 in0 0 pwl(0 0.8 180n 0.8 200n 0.797 220n 0.8)
vin1 in1 0 0.85
vin2 in2 0 0.9
vin3 in3 0 pwl(0 0.9 580n 0.9 600n 0.904 620n 0.9)
vin4 in4 0 0.95
vin5 in5 0 pwl(0 1.0 40n 1.0 50n 1.09 60n 1.0 130n 1.0 150n 1.008 170n 1.0
+ 180n 1.0 200n 0.98 220n 1.0 380n 1.0 400n 1.03 420n 1.0 480n 1.0 500n 0.988 520n 1.0
+ 780n 1.0 800n 0.985 820n 1.0 880n 1.0 900n 1.009 920n 1.0)
vin6 in6 0 1.1
vin7 in7 0 1.2
.tran 1n 1000n 0 1n
.control
run
let quiet_channel = 5
let quiet_r = 10k
source benches/measure/quiet.ctl
echo "wake = $&quiet_wake"
echo "pad = $&quiet_pad"
echo "shutdown = $&quiet_shutdown"
echo "charge = $&quiet_charge"
echo "unselected = $&quiet_unselected"
.endc
.end
