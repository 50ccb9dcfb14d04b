* leakage bench known answers, case a

.include core_common.spice

.subckt dewprobe_core in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off
+ chan_en chan_sel0 chan_sel1 chan_sel2 out_en vdd vss
xcommon in4 in5 pad bias_en shunt_off chan_en chan_sel0 chan_sel1 chan_sel2 vdd vss on4 on5 bus bufout core_common
rpad bufout pad 1k
rbias ibias vss 100k
* in2 leaks 500 pA and in5 300 pA at 1.2 V
r2 in2 vss 2.4g
r5 in5 vss 4g
.ends
