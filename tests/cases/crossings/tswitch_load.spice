* gate load for the decoder testbench: 10 kOhm when on, 5 fF on each gate

.subckt dewprobe_tswitch in bus on on_b shunt vdd vss
sclosed in bus on vss closed
.model closed sw vt=0.9 vh=0 ron=10k roff=1e12
con on vss 5f
conb on_b vss 5f
cshunt shunt vss 5f
.ends
