v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output switch, soft closing} 60 -220 0 0 0.4 0.4 {}
T {The PMOS well sits on vdd because either side can be 1 V above the other
while the switch is open (pad preset, buffer waking), which would forward-bias
a well tied to one side.} 60 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 200 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 60 230 0 0 {name=p2 lab=node}
C {devices/ipin.sym} 60 260 0 0 {name=p3 lab=out_en}
C {devices/iopin.sym} 60 290 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1
L=0.15
W=150
nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {with M2 about 85 Ohm at worst (0.85 V,
ss, 1.62 V, -40 C), 5 um fingers} 40 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 lab=gate_n}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=node}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2
L=0.35
W=300
nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {twice M1: carries the top of
the range, where M1 fades} 340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 lab=gate_p}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=node}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {Gate drivers} 60 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -40 0 0 {name=M3
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l10 lab=out_en}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l11 lab=out_en_b}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=M4
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {small input stage,
out_en sees 3 fF} 640 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 30 0 1 {name=l13 lab=out_en_b}
C {devices/lab_pin.sym} 680 60 0 1 {name=l14 lab=out_en}
C {devices/lab_pin.sym} 720 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=M5
L=2
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l18 lab=out_en_b}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l19 lab=gate_n}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M6
L=10
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {weak on purpose: gate_n ramps over about 30 to 50 ns
(M5, closing) and 100 ns (M6, opening), so the pad's
charge reaches bufout as a current the buffer holds.
M5 at L = 4 left the pad 20 mV off for 100 ns at sf_cold} 940 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 lab=gate_n}
C {devices/lab_pin.sym} 980 60 0 1 {name=l22 lab=out_en_b}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -40 0 0 {name=M7
L=2
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l26 lab=out_en}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l27 lab=gate_p}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=M8
L=6
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {from out_en, not from gate_n, so that gate_p
ramps beside gate_n: M8 closes M2 over about
50 ns, M7 opens it over about 50 ns} 1240 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l29 lab=gate_p}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l30 lab=out_en}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l32 lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=C1
m=1
value=10f}
T {wire estimate: gate_n,
about 60 um across M1} 1540 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l33 lab=gate_n}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=C2
m=1
value=15f}
T {wire estimate: gate_p,
about 100 um across M2} 1740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l35 lab=gate_p}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l36 lab=vss}
