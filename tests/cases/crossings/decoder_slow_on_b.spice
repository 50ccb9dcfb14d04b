* known answer for the decoder testbench: on5 follows chan_en with a 10 ns time constant, on_b5 with 20 ns, on_b3 sits 10 % below vdd
* shunt5 follows the inverse of shunt_off with a 5 ns time constant, the other shunts sit at vdd

.subckt dewprobe_decoder chan_en shunt_off sel0 sel1 sel2 ibias on0 on1 on2 on3 on4 on5 on6 on7
+ on_b0 on_b1 on_b2 on_b3 on_b4 on_b5 on_b6 on_b7 shunt0 shunt1 shunt2 shunt3 shunt4 shunt5
+ shunt6 shunt7 vdd vss
bon5 on5_drive vss v = v(chan_en)
bonb5 on_b5_drive vss v = v(vdd) - v(chan_en)
ron5 on5_drive on5 10k
con5 on5 vss 1p
ronb5 on_b5_drive on_b5 20k
conb5 on_b5 vss 1p
bonb0 on_b0 vss v = v(vdd)
ron0 on0 vss 1k
bonb1 on_b1 vss v = v(vdd)
ron1 on1 vss 1k
bonb2 on_b2 vss v = v(vdd)
ron2 on2 vss 1k
bonb3 on_b3 vss v = 0.9 * v(vdd)
ron3 on3 vss 1k
bonb4 on_b4 vss v = v(vdd)
ron4 on4 vss 1k
bonb6 on_b6 vss v = v(vdd)
ron6 on6 vss 1k
bonb7 on_b7 vss v = v(vdd)
ron7 on7 vss 1k
bshunt5 shunt5_drive vss v = v(vdd) - v(shunt_off)
rshunt5 shunt5_drive shunt5 5k
cshunt5 shunt5 vss 1p
bshunt0 shunt0 vss v = v(vdd)
bshunt1 shunt1 vss v = v(vdd)
bshunt2 shunt2 vss v = v(vdd)
bshunt3 shunt3 vss v = v(vdd)
bshunt4 shunt4 vss v = v(vdd)
bshunt6 shunt6 vss v = v(vdd)
bshunt7 shunt7 vss v = v(vdd)
.ends
