dewprobe bias start-up: supply current when out_en connects the pad

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator, ibias pin as in the wake bench
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen
cbias ibias 0 20f

* channel 0 selected at mid-range, the others spread
vs0 s0 0 0.95
vs1 s1 0 0.81
vs2 s2 0 0.88
vs3 s3 0 0.90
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

* wake as the sequencer runs it: bias and precharge at 50 ns, the shunt open and the precharge
* off 5 cycles later (PRECHARGE_CYCLES of the RTL), chan_en one cycle after that, out_en 13 cycles
* (650 ns) after bias_en
vbias_en bias_en_s 0 pwl(0 0 50n 0 51.25n {vdd})
vpre_en pre_en_s 0 pwl(0 0 50n 0 51.25n {vdd} 300n {vdd} 301.25n 0)
vshunt_off shunt_off_s 0 pwl(0 0 300n 0 301.25n {vdd})
vchan_en chan_en_s 0 pwl(0 0 350n 0 351.25n {vdd})
vout_en out_en_s 0 pwl(0 0 700n 0 701.25n {vdd})
vsel0 sel0_s 0 0
vsel1 sel1_s 0 0
vsel2 sel2_s 0 0
rbias_en bias_en_s bias_en 200
rpre_en pre_en_s pre_en 200
rshunt_off shunt_off_s shunt_off 200
rchan_en chan_en_s chan_en 200
rout_en out_en_s out_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

* pad from 0 V
cpad pad 0 10p
.ic v(pad)=0

.tran 0.5n 3u

.control
save i(vdd) v(out_en) v(vdd)
run

* mean supply current over the 50 ns before out_en, against the settled read
let share_sig = -i(vdd)
let share_edge = v(out_en)
let share_level = mean(v(vdd)) / 2
let share_period = 50n
let share_from = 2.5u
let share_to = 3u
source benches/measure/share.ctl
let idd_out_en_ua = share_before * 1e6
let idd_settled_ua = share_settled * 1e6
echo "idd_out_en_ua = $&idd_out_en_ua"
echo "idd_settled_ua = $&idd_settled_ua"
echo "bias_settled_pct = $&share_pct"
.endc

.end
