* stand-ins for the kit devices that the decoder testbench's bias input and bias generator use,
* so the testbench runs without the kit: each is a 1 MOhm resistor from drain to source
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
rds d s 1meg
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
rds d s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
rds d s 1meg
.ends
