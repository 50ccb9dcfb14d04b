quiet measure: one read on channel 2, the positive peak larger in the wake, the negative in the pad
* Triangles on in2 against s2 = 0.9 V, each 20 ns up and 20 ns down, peaks in mV: wake +25 at
* 150 ns and -10 at 250 ns, pad -35 at 400 ns and +12 at 600 ns, shutdown +18 at 750 ns and -6
* at 850 ns. Their areas sum to 0.08 nVs, so the charge is -8 fC. in0 falls 6 mV at 200 ns
* and in7 rises 4 mV at 500 ns.
vdd vdd 0 1.8
vbias bias_en 0 pwl(0 0 100n 0 101n 1.8 950n 1.8 951n 0)
vout out_en 0 pwl(0 0 300n 0 301n 1.8 700n 1.8 701n 0)
vs0 s0 0 0.8
vs1 s1 0 0.85
vs2 s2 0 0.9
vs3 s3 0 0.9
vs4 s4 0 0.95
vs5 s5 0 1.0
vs6 s6 0 1.1
vs7 s7 0 1.2
vin0 in0 0 pwl(0 0.8 180n 0.8 200n 0.794 220n 0.8)
vin1 in1 0 0.85
vin2 in2 0 pwl(0 0.9 130n 0.9 150n 0.925 170n 0.9 230n 0.9 250n 0.89 270n 0.9
+ 380n 0.9 400n 0.865 420n 0.9 580n 0.9 600n 0.912 620n 0.9
+ 730n 0.9 750n 0.918 770n 0.9 830n 0.9 850n 0.894 870n 0.9)
vin3 in3 0 0.9
vin4 in4 0 0.95
vin5 in5 0 1.0
vin6 in6 0 1.1
vin7 in7 0 pwl(0 1.2 480n 1.2 500n 1.204 520n 1.2)
.tran 1n 1000n 0 1n
.control
run
let quiet_channel = 2
let quiet_r = 10k
source benches/measure/quiet.ctl
echo "wake = $&quiet_wake"
echo "pad = $&quiet_pad"
echo "shutdown = $&quiet_shutdown"
echo "charge = $&quiet_charge"
echo "unselected = $&quiet_unselected"
.endc
.end
