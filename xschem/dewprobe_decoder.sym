v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -280 80 -280 {}
L 4 80 -280 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -280 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=chan_en dir=in}
L 4 -100 -240 -80 -240 {}
T {chan_en} -75 -244 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=shunt_off dir=in}
L 4 -100 -200 -80 -200 {}
T {shunt_off} -75 -204 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=sel0 dir=in}
L 4 -100 -160 -80 -160 {}
T {sel0} -75 -164 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=sel1 dir=in}
L 4 -100 -120 -80 -120 {}
T {sel1} -75 -124 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sel2 dir=in}
L 4 -100 -80 -80 -80 {}
T {sel2} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibias dir=in}
L 4 -100 -40 -80 -40 {}
T {ibias} -75 -44 0 0 0.2 0.2 {}
B 5 97.5 -267.5 102.5 -262.5 {name=on0 dir=out}
L 4 80 -265 100 -265 {}
T {on0} 75 -269 0 1 0.15 0.15 {}
B 5 97.5 -247.5 102.5 -242.5 {name=on1 dir=out}
L 4 80 -245 100 -245 {}
T {on1} 75 -249 0 1 0.15 0.15 {}
B 5 97.5 -227.5 102.5 -222.5 {name=on2 dir=out}
L 4 80 -225 100 -225 {}
T {on2} 75 -229 0 1 0.15 0.15 {}
B 5 97.5 -207.5 102.5 -202.5 {name=on3 dir=out}
L 4 80 -205 100 -205 {}
T {on3} 75 -209 0 1 0.15 0.15 {}
B 5 97.5 -187.5 102.5 -182.5 {name=on4 dir=out}
L 4 80 -185 100 -185 {}
T {on4} 75 -189 0 1 0.15 0.15 {}
B 5 97.5 -167.5 102.5 -162.5 {name=on5 dir=out}
L 4 80 -165 100 -165 {}
T {on5} 75 -169 0 1 0.15 0.15 {}
B 5 97.5 -147.5 102.5 -142.5 {name=on6 dir=out}
L 4 80 -145 100 -145 {}
T {on6} 75 -149 0 1 0.15 0.15 {}
B 5 97.5 -127.5 102.5 -122.5 {name=on7 dir=out}
L 4 80 -125 100 -125 {}
T {on7} 75 -129 0 1 0.15 0.15 {}
B 5 97.5 -97.5 102.5 -92.5 {name=on_b0 dir=out}
L 4 80 -95 100 -95 {}
T {on_b0} 75 -99 0 1 0.15 0.15 {}
B 5 97.5 -77.5 102.5 -72.5 {name=on_b1 dir=out}
L 4 80 -75 100 -75 {}
T {on_b1} 75 -79 0 1 0.15 0.15 {}
B 5 97.5 -57.5 102.5 -52.5 {name=on_b2 dir=out}
L 4 80 -55 100 -55 {}
T {on_b2} 75 -59 0 1 0.15 0.15 {}
B 5 97.5 -37.5 102.5 -32.5 {name=on_b3 dir=out}
L 4 80 -35 100 -35 {}
T {on_b3} 75 -39 0 1 0.15 0.15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=on_b4 dir=out}
L 4 80 -15 100 -15 {}
T {on_b4} 75 -19 0 1 0.15 0.15 {}
B 5 97.5 2.5 102.5 7.5 {name=on_b5 dir=out}
L 4 80 5 100 5 {}
T {on_b5} 75 1 0 1 0.15 0.15 {}
B 5 97.5 22.5 102.5 27.5 {name=on_b6 dir=out}
L 4 80 25 100 25 {}
T {on_b6} 75 21 0 1 0.15 0.15 {}
B 5 97.5 42.5 102.5 47.5 {name=on_b7 dir=out}
L 4 80 45 100 45 {}
T {on_b7} 75 41 0 1 0.15 0.15 {}
B 5 97.5 72.5 102.5 77.5 {name=shunt0 dir=out}
L 4 80 75 100 75 {}
T {shunt0} 75 71 0 1 0.15 0.15 {}
B 5 97.5 92.5 102.5 97.5 {name=shunt1 dir=out}
L 4 80 95 100 95 {}
T {shunt1} 75 91 0 1 0.15 0.15 {}
B 5 97.5 112.5 102.5 117.5 {name=shunt2 dir=out}
L 4 80 115 100 115 {}
T {shunt2} 75 111 0 1 0.15 0.15 {}
B 5 97.5 132.5 102.5 137.5 {name=shunt3 dir=out}
L 4 80 135 100 135 {}
T {shunt3} 75 131 0 1 0.15 0.15 {}
B 5 97.5 152.5 102.5 157.5 {name=shunt4 dir=out}
L 4 80 155 100 155 {}
T {shunt4} 75 151 0 1 0.15 0.15 {}
B 5 97.5 172.5 102.5 177.5 {name=shunt5 dir=out}
L 4 80 175 100 175 {}
T {shunt5} 75 171 0 1 0.15 0.15 {}
B 5 97.5 192.5 102.5 197.5 {name=shunt6 dir=out}
L 4 80 195 100 195 {}
T {shunt6} 75 191 0 1 0.15 0.15 {}
B 5 97.5 212.5 102.5 217.5 {name=shunt7 dir=out}
L 4 80 215 100 215 {}
T {shunt7} 75 211 0 1 0.15 0.15 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdd dir=inout}
L 4 0 -300 0 -280 {}
T {vdd} 5 -296 0 0 0.2 0.2 {}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
L 4 0 280 0 300 {}
T {vss} 5 280 0 0 0.2 0.2 {}
T {@symname} -70 290 0 0 0.2 0.2 {}
T {@name} 85 -296 0 0 0.2 0.2 {}
