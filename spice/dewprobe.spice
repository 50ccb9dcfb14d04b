* dewprobe: analog core under its sequencer

.subckt dewprobe in0 in1 in2 in3 in4 in5 in6 in7 pad ibias clk rst_n en
+ sel0 sel1 sel2 ready vdd vss

xseq clk rst_n en sel0 sel1 sel2 bias_en pre_en shunt_off chan_en chan_sel0 chan_sel1
+ chan_sel2 out_en ready vdd vss dewprobe_sequencer

xcore in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd vss dewprobe_core

* control wires from the sequencer to the core, about 200 um each
cw_bias bias_en vss 15f
cw_pre pre_en vss 15f
cw_shunt shunt_off vss 15f
cw_chan chan_en vss 15f
cw_sel0 chan_sel0 vss 15f
cw_sel1 chan_sel1 vss 15f
cw_sel2 chan_sel2 vss 15f
cw_out out_en vss 15f

.ends dewprobe
