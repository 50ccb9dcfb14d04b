* known answers for the switch sweep decks: 20 kOhm when on, 100 pA from the
* input side and 200 pA from the bus side at 1.2 V, named devices nearly off.
* After each edge of on the pin sees two current windows, with the switch open,
* through the deck's 10 kOhm: at turn-off 2 uA drawn for 3.47 ns, then 1 uA
* given until 13.86 ns (-20 then +10 mV), at turn-on 1.5 uA drawn, then 3.5 uA
* given (-15 then +35 mV). The shunt gate rises 13.86 ns after on falls, and
* 20 fF on the pin keeps the windows' steps free of integration ringing.

.subckt dewprobe_tswitch in bus on on_b vdd vss
bedge edge vss v = v(on) > 0.9 ? 1.8 : 0
rlate1 edge late1 5k
clate1 late1 vss 1p
rlate2 edge late2 10k
clate2 late2 vss 2p
bclose close vss v = (v(on) > 0.9 && v(late2) > 0.9) ? 1 : 0
sclosed in bus close vss closed
.model closed sw vt=0.5 vh=0 ron=20k roff=1e18
bdrive in vss i = (v(on) < 0.9 && v(late1) > 0.9) ? 2u : (v(on) < 0.9 && v(late2) > 0.9) ? -1u :
+ (v(on) > 0.9 && v(late1) < 0.9) ? 1.5u : (v(on) > 0.9 && v(late2) < 0.9) ? -3.5u : 0
bshunt shunt_gate vss v = (v(on) < 0.9 && v(late2) < 0.9) ? 1.8 : 0
cpin in vss 20f
rinput in vss 12g
rbus bus vss 6g
XM1 in vss mid vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3 mid vss vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 bus vss mid vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
