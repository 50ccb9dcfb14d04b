* drive deck input that must fail: a switch whose shunt gate never rises

.subckt dewprobe_tswitch in bus on on_b vdd vss
sclosed in bus on vss closed
.model closed sw vt=0.9 vh=0 ron=20k roff=1e18
cpin in vss 20f
vshunt shunt_gate vss 0
.ends
