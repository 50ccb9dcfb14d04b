* isolation bench known answer: in4 reaches the pad at 1/1000, so 60 dB

.include core_common.spice

.subckt dewprobe_core in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off
+ chan_en chan_sel0 chan_sel1 chan_sel2 out_en vdd vss
xcommon in4 in5 pad bias_en shunt_off chan_en chan_sel0 chan_sel1 chan_sel2 vdd vss on4 on5 bus bufout core_common
epad pad leak in4 vss 0.001
bleak leak vss v = v(bufout) - 0.001 * 0.95
rbias ibias vss 100k
.ends
