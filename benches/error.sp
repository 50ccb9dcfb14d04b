dewprobe input-to-pad error over 0.7 to 1.2 V

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

* no bus precharge; the shunt opens with chan_en
xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en 0 chan_en chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen

* channel 6 swept, the others mid-range
vs6 s6 0 0.95
vs0 s0 0 0.95
vs1 s1 0 0.95
vs2 s2 0 0.95
vs3 s3 0 0.95
vs4 s4 0 0.95
vs5 s5 0 0.95
vs7 s7 0 0.95
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k
rs4 s4 in4 10k
rs5 s5 in5 10k
rs6 s6 in6 10k
rs7 s7 in7 10k

* read state, channel 6 (110)
vbias_en bias_en_s 0 {vdd}
vchan_en chan_en_s 0 {vdd}
vout_en out_en_s 0 {vdd}
vsel0 sel0_s 0 0
vsel1 sel1_s 0 {vdd}
vsel2 sel2_s 0 {vdd}
rbias_en bias_en_s bias_en 200
rchan_en chan_en_s chan_en 200
rout_en out_en_s out_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

cpad pad 0 10p

.control
save v(pad) v(s6)
dc vs6 0.7 1.2 0.01
let error = v(pad) - v(s6)
let worst_values = error
source benches/measure/worst.ctl
let err = 1e3 * worst_signed
let err_low = 1e3 * error[0]
let err_high = 1e3 * error[length(error) - 1]
echo "err_mv = $&err"
echo "err_low_mv = $&err_low"
echo "err_high_mv = $&err_high"

* error against input for the datasheet
set wr_singlescale
set wr_vecnames
wrdata error.txt error
.endc

.end
