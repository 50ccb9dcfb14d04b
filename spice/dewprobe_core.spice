* dewprobe_core: input switches, decoder, bus precharge, buffer, output switch and clamp

.subckt dewprobe_core in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off
+ chan_en chan_sel0 chan_sel1 chan_sel2 out_en vdd vss

* input switches
xsw0 in0 bus on0 on_b0 shunt0 vdd vss dewprobe_tswitch
xsw1 in1 bus on1 on_b1 shunt1 vdd vss dewprobe_tswitch
xsw2 in2 bus on2 on_b2 shunt2 vdd vss dewprobe_tswitch
xsw3 in3 bus on3 on_b3 shunt3 vdd vss dewprobe_tswitch
xsw4 in4 bus on4 on_b4 shunt4 vdd vss dewprobe_tswitch
xsw5 in5 bus on5 on_b5 shunt5 vdd vss dewprobe_tswitch
xsw6 in6 bus on6 on_b6 shunt6 vdd vss dewprobe_tswitch
xsw7 in7 bus on7 on_b7 shunt7 vdd vss dewprobe_tswitch

* channel decoder
xdec chan_en shunt_off chan_sel0 chan_sel1 chan_sel2 ibias on0 on1 on2 on3 on4 on5 on6 on7
+ on_b0 on_b1 on_b2 on_b3 on_b4 on_b5 on_b6 on_b7 shunt0 shunt1 shunt2 shunt3 shunt4 shunt5
+ shunt6 shunt7 vdd vss dewprobe_decoder

* bus precharge
xpre bus pre_en vdd vss dewprobe_precharge

* unity-gain buffer, feedback ahead of the output switch
xbuf bus bufout bufout ibias bias_en vdd vss dewprobe_buffer

* pad side
xosw bufout node out_en vdd vss dewprobe_outswitch
xclamp node pad vdd vss dewprobe_clamp

* wire estimates
* bus: eight switch stubs, the precharge tap and the run to the pair, about 400 um of met1/met2
cbus_wire bus vss 60f
* bufout to the output switch and back to inn, about 150 um
cout_wire bufout vss 25f
* node to the clamp and R_s, about 100 um of wide metal
cnode_wire node vss 30f

.ends dewprobe_core
