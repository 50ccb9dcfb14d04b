* known answer for the clamp testbench: R_s from 230 Ohm at 0.7 V to 180 Ohm at 1.2 V,
* 50 nA from vdd with the node at vss, 100 nA to vss with the node at vdd

.subckt dewprobe_clamp node pad vdd vss
brs node pad i = v(node, pad) / (300 - 100 * v(node))
rup vdd node 36meg
rdown node vss 18meg
.ends
