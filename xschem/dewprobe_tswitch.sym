v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=inout}
L 4 -80 -30 -60 -30 {}
T {in} -55 -34 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bus dir=inout}
L 4 60 -30 80 -30 {}
T {bus} 55 -34 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=on dir=in}
L 4 -80 0 -60 0 {}
T {on} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=on_b dir=in}
L 4 -80 30 -60 30 {}
T {on_b} -55 26 0 0 0.2 0.2 {}
B 5 -82.5 42.5 -77.5 47.5 {name=shunt dir=in}
L 4 -80 45 -60 45 {}
T {shunt} -55 36 0 0 0.15 0.15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 5 -66 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 5 50 0 0 0.2 0.2 {}
T {@symname} -50 60 0 0 0.2 0.2 {}
T {@name} 65 -66 0 0 0.2 0.2 {}
