v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switch: series TG, shunt to vss, series TG} 60 -220 0 0 0.4 0.4 {}
T {PMOS wells sit on vdd rather than on the signal. A well tied to an input
would hang its well-to-substrate junction and capacitance on that input, and
with the wells on vdd Ron still stays under 25 kOhm at ss, 1.62 V, -40 C
(see Switch sizing).} 60 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 60 230 0 0 {name=p2 lab=bus}
C {devices/ipin.sym} 60 260 0 0 {name=p3 lab=on}
C {devices/ipin.sym} 60 290 0 0 {name=p4 lab=on_b}
C {devices/ipin.sym} 60 380 0 0 {name=p7 lab=shunt}
C {devices/iopin.sym} 60 320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 350 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {L=1 holds the off leakage to 37 pA
at ff, 1.98 V, 100 C with 1.2 V across} 40 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 lab=on}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=0.35
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {carries the upper half,
and mid-range at ss cold} 240 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 lab=on_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {standard device, so the
selected channel loses
about 10 pA to it; its own
gate, so that it opens a
clock cycle before the
series gates close} 440 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 480 0 0 1 {name=l10 lab=shunt}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M4
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {as M1: seven of these
leak into the selected input} 640 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=bus}
C {devices/lab_pin.sym} 680 0 0 1 {name=l14 lab=on}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M5
L=0.45
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {as M2, but L=0.45: seven of these sit
open on the bus, and at fs, 1.62 V, 100 C
each leaked 166 pA at L=0.35} 840 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 lab=bus}
C {devices/lab_pin.sym} 880 0 0 1 {name=l18 lab=on_b}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 lab=mid}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 lab=vdd}
C {devices/capa.sym} 1100 0 0 0 {name=C1
m=1
value=5f}
T {wire estimate: input
entry, about 40 um met1} 1040 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l21 lab=in}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l22 lab=vss}
C {devices/capa.sym} 1300 0 0 0 {name=C2
m=1
value=2f}
T {wire estimate: mid,
about 15 um met1} 1240 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l23 lab=mid}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l24 lab=vss}
