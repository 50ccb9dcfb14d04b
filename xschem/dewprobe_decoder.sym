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
B 5 -102.5 -202.5 -97.5 -197.5 {name=sel0 dir=in}
L 4 -100 -200 -80 -200 {}
T {sel0} -75 -204 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=sel1 dir=in}
L 4 -100 -160 -80 -160 {}
T {sel1} -75 -164 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=sel2 dir=in}
L 4 -100 -120 -80 -120 {}
T {sel2} -75 -124 0 0 0.2 0.2 {}
B 5 97.5 -252.5 102.5 -247.5 {name=on0 dir=out}
L 4 80 -250 100 -250 {}
T {on0} 75 -254 0 1 0.2 0.2 {}
B 5 97.5 -222.5 102.5 -217.5 {name=on1 dir=out}
L 4 80 -220 100 -220 {}
T {on1} 75 -224 0 1 0.2 0.2 {}
B 5 97.5 -192.5 102.5 -187.5 {name=on2 dir=out}
L 4 80 -190 100 -190 {}
T {on2} 75 -194 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=on3 dir=out}
L 4 80 -160 100 -160 {}
T {on3} 75 -164 0 1 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=on4 dir=out}
L 4 80 -130 100 -130 {}
T {on4} 75 -134 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=on5 dir=out}
L 4 80 -100 100 -100 {}
T {on5} 75 -104 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=on6 dir=out}
L 4 80 -70 100 -70 {}
T {on6} 75 -74 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=on7 dir=out}
L 4 80 -40 100 -40 {}
T {on7} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=on_b0 dir=out}
L 4 80 10 100 10 {}
T {on_b0} 75 6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=on_b1 dir=out}
L 4 80 40 100 40 {}
T {on_b1} 75 36 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=on_b2 dir=out}
L 4 80 70 100 70 {}
T {on_b2} 75 66 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=on_b3 dir=out}
L 4 80 100 100 100 {}
T {on_b3} 75 96 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=on_b4 dir=out}
L 4 80 130 100 130 {}
T {on_b4} 75 126 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=on_b5 dir=out}
L 4 80 160 100 160 {}
T {on_b5} 75 156 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=on_b6 dir=out}
L 4 80 190 100 190 {}
T {on_b6} 75 186 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=on_b7 dir=out}
L 4 80 220 100 220 {}
T {on_b7} 75 216 0 1 0.2 0.2 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdd dir=inout}
L 4 0 -300 0 -280 {}
T {vdd} 5 -296 0 0 0.2 0.2 {}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
L 4 0 280 0 300 {}
T {vss} 5 280 0 0 0.2 0.2 {}
T {@symname} -70 290 0 0 0.2 0.2 {}
T {@name} 85 -296 0 0 0.2 0.2 {}
