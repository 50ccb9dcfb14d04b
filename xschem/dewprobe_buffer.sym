v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 60 60 0 {}
L 4 60 0 -60 -60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
L 4 -80 -30 -60 -30 {}
T {inp} -55 -34 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
L 4 -80 30 -60 30 {}
T {inn} -55 26 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -14 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
L 4 -80 0 -60 0 {}
T {ibias} -55 -4 0 0 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=bias_en dir=in}
L 4 -40 50 -40 80 {}
T {bias_en} -35 62 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -30 {}
T {vdd} 5 -76 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 30 0 80 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {@symname} -50 90 0 0 0.2 0.2 {}
T {@name} 65 -56 0 0 0.2 0.2 {}
