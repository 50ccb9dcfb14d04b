v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pad resistor and secondary clamp} 60 -220 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 200 0 0 {name=p1 lab=node}
C {devices/iopin.sym} 60 230 0 0 {name=p2 lab=pad}
C {devices/iopin.sym} 60 260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 290 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 100 0 0 0 {name=R1
W=4
L=27
model=res_generic_po
spiceprefix=X
mult=1}
T {R_s 330 Ohm at tt, about 270 Ohm at res low and -40 C:
it isolates the pad's 5 to 20 pF from the buffer above
the loop's crossing, which holds the phase margin at
20 pF and res low. With the output switch at its worst
the pad path stays under 500 Ohm (10 ns at 20 pF).
4 um wide for the ESD current} 140 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=pad}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=node}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M1
L=0.18
W=4
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {gate-grounded, two fingers
share one 0.58 um2 drain on node} 440 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l3 lab=node}
C {devices/lab_pin.sym} 480 0 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2
L=0.18
W=4
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {gate on vdd, drain as M1} 740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=node}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 lab=vdd}
C {devices/capa.sym} 1100 0 0 0 {name=C1
m=1
value=20f}
T {wire estimate: pad run,
about 100 um of wide met3} 1040 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l11 lab=pad}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l12 lab=vss}
