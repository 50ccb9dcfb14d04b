* behavioural core for the bench tests: channel 5 decoded, bus and buffer ideal
.subckt core_common in4 in5 pad bias_en shunt_off chan_en chan_sel0 chan_sel1 chan_sel2 vdd vss on4 on5 bus bufout
bon5 on5 vss v = (v(shunt_off) > 0.9 && v(chan_en) > 0.9 && v(chan_sel0) > 0.9 && v(chan_sel1) < 0.9 && v(chan_sel2) > 0.9) ? v(vdd) : 0
bon4 on4 vss v = 0
bbus bus vss v = v(on5) > 0.9 ? v(in5) : 0
bout bufout vss v = v(bias_en) > 0.9 ? v(bus) : 0
.ends
