* known answer for the output switch deck: R_s of 140 Ohm

.subckt dewprobe_clamp node pad vdd vss
rs node pad 140
.ends
