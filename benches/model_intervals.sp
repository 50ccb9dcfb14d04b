dewprobe analog intervals of a read: the core alone, control pins from the bench

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator, ibias pin as in the wake bench
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen
cbias ibias 0 20f

* Read sequence as the sequencer runs it at 20 MHz: bias_en and pre_en together, then after
* precharge_cycles pre_en falls as shunt_off rises, chan_en one cycle later, and out_en
* settle_cycles + 1 cycles after bias_en. The bench writes the sequencer's own counts into the
* next line. Every other time in the bench follows from these.
.param precharge_cycles=7 settle_cycles=12
.param t_bias=100n t_shunt={t_bias + precharge_cycles * 50n} t_chan={t_shunt + 50n}
+ t_out={t_bias + (settle_cycles + 1) * 50n}
vbias_en bias_en_s 0 pwl(0 0 {t_bias} 0 {t_bias + 1.25n} {vdd})
vpre_en pre_en_s 0 pwl(0 0 {t_bias} 0 {t_bias + 1.25n} {vdd} {t_shunt} {vdd} {t_shunt + 1.25n} 0)
vshunt_off shunt_off_s 0 pwl(0 0 {t_shunt} 0 {t_shunt + 1.25n} {vdd})
vchan_en chan_en_s 0 pwl(0 0 {t_chan} 0 {t_chan + 1.25n} {vdd})
vout_en out_en_s 0 pwl(0 0 {t_out} 0 {t_out + 1.25n} {vdd})
rbias_en bias_en_s bias_en 200
rpre_en pre_en_s pre_en 200
rshunt_off shunt_off_s shunt_off 200
rchan_en chan_en_s chan_en 200
rout_en out_en_s out_en 200

* starting case of the wake bench (set per case from .control)
.param vin_sel=1.2 pad_high=0 sel0v=1 sel1v=1 sel2v=0
vsel0 sel0_s 0 {sel0v * vdd}
vsel1 sel1_s 0 {sel1v * vdd}
vsel2 sel2_s 0 {sel2v * vdd}
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

* 10 kOhm source impedance of the monitored nodes, whose sources the bench takes from the
* wake bench
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k
rs4 s4 in4 10k
rs5 s5 in5 10k
rs6 s6 in6 10k
rs7 s7 in7 10k

* pad load from the row, its starting state held by the bench until 50 ns
cpad pad 0 {cpad}
vpre pre 0 {pad_high * vdd}
vpre_ctl pre_ctl 0 pwl(0 1 50n 1 51n 0)
spre pre pad pre_ctl 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12

.options reltol=1e-4
.tran 0.5n {t_out + 1.25u} 0 1n

.end
