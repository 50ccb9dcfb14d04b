dewprobe slew rate at the pad, 20 pF

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

* no bus precharge; the shunt opens with chan_en
xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en 0 chan_en chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen

* channel 2 steps 0.7 to 1.2 V and back, the others sit mid-range
vs2 s2 0 pwl(0 0.7 1.5u 0.7 1.501u 1.2 2.5u 1.2 2.501u 0.7)
vs0 s0 0 0.95
vs1 s1 0 0.95
vs3 s3 0 0.95
vs4 s4 0 0.95
vs5 s5 0 0.95
vs6 s6 0 0.95
vs7 s7 0 0.95
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k
rs4 s4 in4 10k
rs5 s5 in5 10k
rs6 s6 in6 10k
rs7 s7 in7 10k

* read sequence as the sequencer runs it: bias and channel at 50 ns, pad 600 ns later
vbias_en bias_en_s 0 pwl(0 0 50n 0 51.25n {vdd})
vchan_en chan_en_s 0 pwl(0 0 50n 0 51.25n {vdd})
vout_en out_en_s 0 pwl(0 0 650n 0 651.25n {vdd})
vsel0 sel0_s 0 0
vsel1 sel1_s 0 {vdd}
vsel2 sel2_s 0 0
rbias_en bias_en_s bias_en 200
rchan_en chan_en_s chan_en 200
rout_en out_en_s out_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

cpad pad 0 20p

.tran 0.5n 3.5u

.control
save v(pad) v(s2)
run

* 20 to 80 % of the settled step, both edges
let slope_sig = v(pad)
let slope_low_from = 1.4u
let slope_high_from = 2.4u
source benches/measure/slope.ctl
let sr_rise = slope_rise / 1e6
let sr_fall = slope_fall / 1e6
echo "sr_rise_v_per_us = $&sr_rise"
echo "sr_fall_v_per_us = $&sr_fall"
echo "pad_step_v = $&slope_step"

* both steps at 0.5 ns for the datasheet
set wr_singlescale
set wr_vecnames
linearize v(pad) v(s2)
set slew_plot = $curplot
setplot new
let time = {$slew_plot}.time[2800,6000]
setscale time
let pad = {$slew_plot}.v(pad)[2800,6000]
let source = {$slew_plot}.v(s2)[2800,6000]
wrdata slew_steps.txt pad source
.endc

.end
