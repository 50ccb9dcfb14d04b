disturb measure: two reads, channel 3 then 5, the larger wake and charge in the second read
* Triangles on the pins, peaks in mV: before the first en +90 on channel 3 and during the
* first read -90 on channel 5, wake +8 and -20 (3) and +80 and -12 (5), between ready and the
* fall of en +70 (3) and +70 (5), shutdown +30 and -12 (3) and -10 and +4 (5). After the cut
* of each shutdown window, at the next en or 400 ns after the fall, -90 (3) and +90 (5).
vdd vdd 0 1.8
ven en 0 pwl(0 0 100n 0 101n 1.8 600n 1.8 601n 0 900n 0 901n 1.8 1400n 1.8 1401n 0)
vready ready 0 pwl(0 0 300n 0 301n 1.8 600n 1.8 601n 0 1100n 0 1101n 1.8 1400n 1.8 1401n 0)
vs3 s3 0 0.8
vs5 s5 0 1.1
vin3 in3 0 pwl(0 0.8 20n 0.8 50n 0.89 80n 0.8 140n 0.8 160n 0.808 180n 0.8
+ 200n 0.8 230n 0.78 260n 0.8 400n 0.8 450n 0.87 500n 0.8 640n 0.8 680n 0.83 720n 0.8
+ 760n 0.8 780n 0.788 800n 0.8 920n 0.8 950n 0.71 980n 0.8)
vin5 in5 0 pwl(0 1.1 500n 1.1 530n 1.01 560n 1.1 950n 1.1 1000n 1.18 1050n 1.1
+ 1060n 1.1 1070n 1.088 1080n 1.1 1200n 1.1 1250n 1.17 1300n 1.1 1450n 1.1 1475n 1.09 1500n 1.1
+ 1600n 1.1 1620n 1.104 1640n 1.1 1850n 1.1 1880n 1.19 1910n 1.1)
ren en 0 1k
rready ready 0 1k
rin3 in3 0 1k
rin5 in5 0 1k
.tran 1n 2100n 0 1n
.control
run
compose disturb_channels values 3 5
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
