v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 77.5 -2.5 82.5 2.5 {name=bus dir=inout}
L 4 60 0 80 0 {}
T {bus} 55 -4 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pre_en dir=in}
L 4 -80 0 -60 0 {}
T {pre_en} -55 -4 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 5 -56 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -50 50 0 0 0.2 0.2 {}
T {@name} 65 -56 0 0 0.2 0.2 {}
