* known answer for the clamp testbench: R_s from 170 Ohm at 0.7 V to 220 Ohm at 1.2 V,
* 100 nA from vdd with the node at vss, 50 nA to vss with the node at vdd

.subckt dewprobe_clamp node pad vdd vss
brs node pad i = v(node, pad) / (100 + 100 * v(node))
rup vdd node 18meg
rdown node vss 36meg
.ends
