dewprobe quiet read: the watched node's disturbance and charge in one read of the core

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

* selected input level and pad start (share of vdd)
.param vin=0.95 pad_start=0

xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator, ibias pin as in the wake bench
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen
cbias ibias 0 20f

* channel 5 selected, the others spread over the input range
vs0 s0 0 0.81
vs1 s1 0 0.88
vs2 s2 0 0.90
vs3 s3 0 1.02
vs4 s4 0 1.09
vs5 s5 0 {vin}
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

* The sequencer's order at 20 MHz from its wake edge w0: bias_en and pre_en at w0, pre_en off
* and shunt_off on at w0 + precharge cycles (PRECHARGE_CYCLES of the RTL), chan_en one cycle
* later, out_en at w0 + 13; out_en off at d0, chan_en at d0 + 1, shunt_off at d0 + 2, bias_en at
* d0 + 3.
.param w0=50n d0=1000n cycle=50n precharge=5
vbias_en bias_en_s 0 pwl(0 0 {w0} 0 {w0+1.25n} {vdd} {d0+3*cycle} {vdd} {d0+3*cycle+1.25n} 0)
vpre_en pre_en_s 0 pwl(0 0 {w0} 0 {w0+1.25n} {vdd} {w0+precharge*cycle} {vdd} {w0+precharge*cycle+1.25n} 0)
vshunt_off shunt_off_s 0 pwl(0 0 {w0+precharge*cycle} 0 {w0+precharge*cycle+1.25n} {vdd}
+ {d0+2*cycle} {vdd} {d0+2*cycle+1.25n} 0)
vchan_en chan_en_s 0 pwl(0 0 {w0+(precharge+1)*cycle} 0 {w0+(precharge+1)*cycle+1.25n} {vdd}
+ {d0+cycle} {vdd} {d0+cycle+1.25n} 0)
vout_en out_en_s 0 pwl(0 0 {w0+13*cycle} 0 {w0+13*cycle+1.25n} {vdd} {d0} {vdd} {d0+1.25n} 0)
vsel0 sel0_s 0 {vdd}
vsel1 sel1_s 0 0
vsel2 sel2_s 0 {vdd}
rbias_en bias_en_s bias_en 200
rpre_en pre_en_s pre_en 200
rshunt_off shunt_off_s shunt_off 200
rchan_en chan_en_s chan_en 200
rout_en out_en_s out_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

* pad preset without upsetting the core's operating point
cpad pad 0 10p
.ic v(pad)={pad_start*vdd}

* Step ceiling 0.1 ns: the pin moves within 0.2 ns (10 kOhm on about 15 fF) when a gate edge
* kicks it. Runs at 0.05 ns are recorded in doc/quiet_read.rst.
.options reltol=1e-4
.tran 0.1n 1.35u 0 0.1n

.control
save v(vdd) v(bias_en) v(out_en) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
run
let quiet_channel = 5
let quiet_r = 10k
source benches/measure/quiet.ctl
let pin_wake_mv = quiet_wake * 1e3
let pin_pad_mv = quiet_pad * 1e3
let pin_shutdown_mv = quiet_shutdown * 1e3
let unselected_mv = quiet_unselected * 1e3
let charge_pc = quiet_charge * 1e12
echo "pin_wake_mv = $&pin_wake_mv"
echo "pin_pad_mv = $&pin_pad_mv"
echo "pin_shutdown_mv = $&pin_shutdown_mv"
echo "unselected_mv = $&unselected_mv"
echo "charge_pc = $&charge_pc"
.endc

.end
