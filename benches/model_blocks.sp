dewprobe model parameters: the core alone, control pins from the bench

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator, ibias pin as in the wake bench
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen
cbias ibias 0 20f

* channel 3 selected: 0.95 V for the operating point and AC, steps in the transient
vs3 s3 0 dc 0.95 ac 1 pwl(0 0.7 1300n 0.7 1301n 1.2 1600n 1.2 1601n 0.7)
vs0 s0 0 0.74
vs1 s1 0 0.81
vs2 s2 0 0.88
vs4 s4 0 1.02
vs5 s5 0 1.09
vs6 s6 0 1.16
vs7 s7 0 0.77
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k
rs4 s4 in4 10k
rs5 s5 in5 10k
rs6 s6 in6 10k
rs7 s7 in7 10k

* read state at DC; in the transient bias and channel at 20 ns, pad 1 us later
vbias_en bias_en_s 0 dc {vdd} pwl(0 0 20n 0 21.25n {vdd})
vchan_en chan_en_s 0 dc {vdd} pwl(0 0 20n 0 21.25n {vdd})
vout_en out_en_s 0 dc {vdd} pwl(0 0 1020n 0 1021.25n {vdd})
vsel0 sel0_s 0 {vdd}
vsel1 sel1_s 0 {vdd}
vsel2 sel2_s 0 0
rbias_en bias_en_s bias_en 200
rchan_en chan_en_s chan_en 200
rout_en out_en_s out_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

* the wake bench's pad
cpad pad 0 10p

.control
save v(s3) v(in3) v(xdut.bus) v(xdut.bufout) v(pad) i(vdd)
op
let offset_v = v(xdut.bufout) - v(xdut.bus)
let read_current_a = -i(vdd)
echo "offset_v = $&offset_v"
echo "read_current_a = $&read_current_a"

* Frequencies fall on whole decades, which the measurements ask for.
ac dec 20 10 1g
wrdata model_ac.txt v(s3) v(in3) v(xdut.bus) v(xdut.bufout) v(pad)

tran 0.5n 1.9u 0 0.5n
let supply_a = -i(vdd)
wrdata model_tran.txt v(pad) supply_a
.endc

.end
