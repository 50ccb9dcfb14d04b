v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bus precharge: switched divider, about 0.5 vdd} 60 -220 0 0 0.4 0.4 {}
T {While the bias starts, the divider holds the bus near the middle of the
input range, so the selected input later supplies only the difference.
Both ends are switched, so it draws nothing in sleep or during a read, and a
transmission gate keeps the charge left on the ends off the bus.} 60 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 200 0 0 {name=p1 lab=bus}
C {devices/ipin.sym} 60 230 0 0 {name=p2 lab=pre_en}
C {devices/iopin.sym} 60 260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 290 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {header: about 4 kOhm on,
L=1 for its leakage into
the bus during a read} 440 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M4
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {footer: about 3 kOhm on,
L=1 as M3} 640 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R1
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {about 100 kOhm each: the bus (200 fF)
settles in about 0.1 us, and the
divider draws 9 uA while it is on} 840 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 0 0 0 {name=R2
L=109
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2/(R1+R2) near 0.5: 0.82 V at 1.62 V,
1.0 V at 1.98 V, so the largest step
left for an input of 0.7 to 1.2 V is
about 0.35 V at either supply end} 1040 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 lab=pre_en}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=pre_b}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pre_b}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 lab=pre_en}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l10 lab=pre_b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=top}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=bot}
C {devices/lab_pin.sym} 680 0 0 1 {name=l14 lab=pre_en}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 900 30 0 1 {name=l18 lab=mid}
C {devices/lab_pin.sym} 880 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l20 lab=mid}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l21 lab=bot}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M5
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
T {transmission gate to the bus:
it opens with the divider, and
the charge left on top, bot and
the resistors stays off the bus} 1240 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=lM5a lab=mid}
C {devices/lab_pin.sym} 1280 0 0 1 {name=lM5b lab=pre_en}
C {devices/lab_pin.sym} 1320 30 0 1 {name=lM5c lab=bus}
C {devices/lab_pin.sym} 1320 0 0 1 {name=lM5d lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6
L=0.5
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {PMOS half, for the
high end at 1.98 V} 1440 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=lM6a lab=mid}
C {devices/lab_pin.sym} 1480 0 0 1 {name=lM6b lab=pre_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=lM6c lab=bus}
C {devices/lab_pin.sym} 1520 0 0 1 {name=lM6d lab=vdd}
