* chip bias generator as seen by dewprobe: a PMOS current source on vdd

* reference current, in units of 10 uA
.param ibias_scale=1

.subckt ibias_gen out vdd vref
* The reference branch runs from its own supply (vref, equal to vdd), so the
* bench's supply current holds only the output device, as on the chip.
iref gate 0 {10u*ibias_scale}
xref gate gate vref vref sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xout out gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends ibias_gen
