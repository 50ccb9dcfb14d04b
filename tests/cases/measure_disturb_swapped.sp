disturb measure: two reads, channel 5 then 3, the larger wake and charge in the first read
* Triangles on the pins, peaks in mV: before the first en +90 on channel 5 and during the
* first read +90 on channel 3, wake +8 and -60 (5) and +20 and -5 (3), between ready and the
* fall of en -70 (5) and +30 (3), shutdown +10 and -4 (5) and -40 and +6 (3). After the cut
* of each shutdown window, at the next en or 400 ns after the fall, -90 (5) and -90 (3).
vdd vdd 0 1.8
ven en 0 pwl(0 0 100n 0 101n 1.8 600n 1.8 601n 0 900n 0 901n 1.8 1400n 1.8 1401n 0)
vready ready 0 pwl(0 0 300n 0 301n 1.8 600n 1.8 601n 0 1100n 0 1101n 1.8 1400n 1.8 1401n 0)
vs3 s3 0 0.8
vs5 s5 0 1.1
vin5 in5 0 pwl(0 1.1 20n 1.1 50n 1.19 80n 1.1 140n 1.1 160n 1.108 180n 1.1
+ 200n 1.1 230n 1.04 260n 1.1 400n 1.1 450n 1.03 500n 1.1 640n 1.1 680n 1.11 720n 1.1
+ 760n 1.1 780n 1.096 800n 1.1 920n 1.1 950n 1.01 980n 1.1)
vin3 in3 0 pwl(0 0.8 500n 0.8 530n 0.89 560n 0.8 950n 0.8 1000n 0.82 1050n 0.8
+ 1060n 0.8 1070n 0.795 1080n 0.8 1200n 0.8 1250n 0.83 1300n 0.8 1450n 0.8 1475n 0.76 1500n 0.8
+ 1600n 0.8 1620n 0.806 1640n 0.8 1850n 0.8 1880n 0.71 1910n 0.8)
ren en 0 1k
rready ready 0 1k
rin3 in3 0 1k
rin5 in5 0 1k
.tran 1n 2100n 0 1n
.control
run
compose disturb_channels values 5 3
let disturb_window = 400n
let disturb_r = 10k
source benches/measure/disturb.ctl
let first_wake = disturb_wake[0]
let second_wake = disturb_wake[1]
let first_shutdown = disturb_shutdown[0]
let second_shutdown = disturb_shutdown[1]
let first_charge = disturb_charge[0]
let second_charge = disturb_charge[1]
echo "first_wake = $&first_wake"
echo "second_wake = $&second_wake"
echo "first_shutdown = $&first_shutdown"
echo "second_shutdown = $&second_shutdown"
echo "first_charge = $&first_charge"
echo "second_charge = $&second_charge"
echo "wake_worst = $&disturb_wake_worst"
echo "shutdown_worst = $&disturb_shutdown_worst"
echo "charge_worst = $&disturb_charge_worst"
.endc
.end
