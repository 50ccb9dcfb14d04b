* known answer for the output switch deck: 60 Ohm

.subckt dewprobe_outswitch out node out_en vdd vss
rswitch out node 60
.ends
