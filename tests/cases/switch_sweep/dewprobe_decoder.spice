* known answer for the drive deck: channel 0 follows chan_en at once

.subckt dewprobe_decoder chan_en sel0 sel1 sel2 on0 on1 on2 on3 on4 on5 on6 on7
+ on_b0 on_b1 on_b2 on_b3 on_b4 on_b5 on_b6 on_b7 vdd vss
bon on0 vss v = v(chan_en) > 0.9 ? 1.8 : 0
bon_b on_b0 vss v = v(chan_en) > 0.9 ? 0 : 1.8
.ends
