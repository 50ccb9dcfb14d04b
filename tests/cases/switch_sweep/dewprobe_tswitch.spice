* known answers for the switch sweep decks: a T of 10 kOhm switches, so 20 kOhm
* when on with the shunt off and a short to vss when the shunt is left on, 100 pA
* from the input side and 200 pA from the bus side at 1.2 V, named devices nearly off

.subckt dewprobe_tswitch in bus on on_b shunt vdd vss
sinput in centre on vss closed
sbus centre bus on vss closed
sshunt centre vss shunt vss closed
.model closed sw vt=0.5 vh=0 ron=10k roff=1e18
rinput in vss 12g
rbus bus vss 6g
XM1 in vss mid vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3 mid vss vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 bus vss mid vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
