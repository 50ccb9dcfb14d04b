dewprobe model parameters: the core alone, control pins from the bench

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator, ibias pin as in the wake bench
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen
cbias ibias 0 20f

* transient runs, set by alterparam in .control: wake at t_wake, pad connected at t_pad
* (from the start when out_first is 1), input steps at t_up and t_down. The wake runs in the
* sequencer's order: precharge from the wake, shunt_off 7 cycles later, chan_en one cycle after.
* bias_first starts with the bias and precharge on, pre_hold keeps the precharge on, and
* out_last opens the pad's switch again at t_open.
.param t_wake=20n t_pad=1020n out_first=0 t_up=1300n t_down=1600n
.param t_shunt=370n t_chan=420n bias_first=0 pre_hold=0 out_last=1 t_open=2u
.param v_start=0.7 v_top=1.2 v_end=0.7 cload=10p v_force=0 r_force=1e12 hold=1

* channel 3 selected: 0.95 V for the operating point and AC, steps in the transient
.param v_dc=0.95
vs3 s3 0 dc {v_dc} ac 1 pwl(0 {v_start} {t_up} {v_start} {t_up + 1n} {v_top} {t_down} {v_top}
+ {t_down + 1n} {v_end})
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

* read state at DC, or the precharge on with the switch open or closed (pre_dc, chan_dc)
.param pre_dc=0 chan_dc=1
vbias_en bias_en_s 0 dc {vdd} pwl(0 {bias_first * vdd} {t_wake} {bias_first * vdd} {t_wake + 1.25n} {vdd})
vpre_en pre_en_s 0 dc {pre_dc * vdd} pwl(0 {bias_first * vdd} {t_wake} {bias_first * vdd}
+ {t_wake + 1.25n} {vdd} {t_shunt} {vdd} {t_shunt + 1.25n} {pre_hold * vdd})
vshunt_off shunt_off_s 0 dc {chan_dc * vdd} pwl(0 0 {t_shunt} 0 {t_shunt + 1.25n} {vdd})
vchan_en chan_en_s 0 dc {chan_dc * vdd} pwl(0 0 {t_chan} 0 {t_chan + 1.25n} {vdd})
vout_en out_en_s 0 dc {vdd} pwl(0 {out_first * vdd} {t_pad} {out_first * vdd} {t_pad + 1.25n} {vdd}
+ {t_open} {vdd} {t_open + 1.25n} {out_last * vdd})
vsel0 sel0_s 0 {vdd}
vsel1 sel1_s 0 {vdd}
vsel2 sel2_s 0 0
rbias_en bias_en_s bias_en 200
rpre_en pre_en_s pre_en 200
rshunt_off shunt_off_s shunt_off 200
rchan_en chan_en_s chan_en 200
rout_en out_en_s out_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

* the wake bench's pad; the sink run holds it at 1.2 V through r_force, and the other runs
* leave it at 0 V through 1 TOhm, where the model has no other path at DC. The first run holds
* it at 0 V until 20 ns ahead of out_en, so that out_en connects an empty pad.
cpad pad 0 {cload}
vforce force 0 {v_force}
rforce force pad {r_force}
vhold hold_ctl 0 dc 0 pwl(0 {hold} {t_pad - 20n} {hold} {t_pad - 19n} 0)
shold pad 0 hold_ctl 0 pad_hold
.model pad_hold sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
save v(s3) v(in3) v(xdut.bus) v(xdut.bufout) v(pad) i(vdd) i(vforce) i(vs3)
op
let offset_v = v(xdut.bufout) - v(xdut.bus)
let read_current_a = -i(vdd)
echo "offset_v = $&offset_v"
echo "read_current_a = $&read_current_a"

* the same with 10 kOhm from the pad to ground: the source's extra current moves the first
* stage's output, and its finite gain shows at the input
alterparam r_force=10k
reset
op
let offset_load_v = v(xdut.bufout) - v(xdut.bus)
let load_current_a = v(pad) / 10k
echo "offset_load_v = $&offset_load_v"
echo "load_current_a = $&load_current_a"
alterparam r_force=1e12

* the precharge at 0.7 V, with the switch open and then closed: its level and its Thevenin
* resistance from the switch's current
alterparam pre_dc=1
alterparam chan_dc=0
alterparam v_dc=0.7
reset
op
let pre_open_v = v(xdut.bus)
let supply_v = v(vdd)
echo "pre_open_v = $&pre_open_v"
echo "supply_v = $&supply_v"
alterparam chan_dc=1
reset
op
let pre_closed_v = v(xdut.bus)
let pre_current_a = -i(vs3)
echo "pre_closed_v = $&pre_closed_v"
echo "pre_current_a = $&pre_current_a"
alterparam pre_dc=0
alterparam v_dc=0.95
reset

* Frequencies fall on whole decades, which the measurements ask for. The loop is also taken
* with 5 pF on the pad.
ac dec 20 10 1g
wrdata model_ac.txt v(s3) v(in3) v(xdut.bus) v(xdut.bufout) v(pad)
alterparam cload=5p
reset
ac dec 20 10 1g
wrdata model_ac_5p.txt v(s3) v(in3) v(xdut.bus) v(xdut.bufout) v(pad)
alterparam cload=10p
reset

* wake at 0.7 V, pad connected at 1020 ns, steps into 10 pF
tran 0.5n 1.9u 0 0.5n
let supply_a = -i(vdd)
let error_v = v(xdut.bufout) - v(xdut.bus)
let pad_a = 10p * deriv(v(pad))
wrdata model_tran.txt v(pad) supply_a error_v v(xdut.bufout) v(xdut.bus) pad_a

* wake at 1.2 V, an empty 20 pF pad connected at 880 ns, then a falling step at 1100 ns
alterparam v_start=1.2
alterparam v_top=0.7
alterparam t_up=1100n
alterparam t_down=1500n
alterparam t_pad=880n
alterparam cload=20p
reset
tran 0.5n 1.4u 0 0.5n
let supply_a = -i(vdd)
let error_v = v(xdut.bufout) - v(xdut.bus)
let pad_a = 20p * deriv(v(pad))
wrdata model_fall.txt v(pad) supply_a error_v v(xdut.bus) v(xdut.bufout) pad_a

* wake with the pad held above the input: the source's current is the sink's. shunt_off and
* chan_en wait until sink_quiet_s, so that the window's end and RB's recovery show alone:
* chan_en loads the ibias pin through the decoder's rail mirrors and dips the sink by 2 to 3.5 %.
alterparam v_start=0.7
alterparam v_top=0.7
alterparam out_first=1
alterparam hold=0
alterparam cload=10p
alterparam v_force=1.2
alterparam r_force=1
let sink_quiet_s = 1.2e-6
let sink_chan_s = sink_quiet_s + 50e-9
alterparam t_shunt=$&sink_quiet_s
alterparam t_chan=$&sink_chan_s
echo "sink_quiet_s = $&sink_quiet_s"
reset
tran 0.5n 2.4u 0 0.5n
let sink_a = -i(vforce)
wrdata model_sink.txt sink_a

* Switch ramps at 0.7, 0.95 and 1.2 V from the read's bias, with the precharge held on so that
* the input switch always carries a current: shunt_off at 20 ns, chan_en at 70 ns, then
* out_en connects a 1 pF pad held at 0.2 V through 10 kOhm from 500 to 700 ns, for the
* output switch's opening.
alterparam bias_first=1
alterparam pre_hold=1
alterparam t_wake=10n
alterparam t_shunt=20n
alterparam t_chan=70n
alterparam out_first=0
alterparam t_pad=500n
alterparam out_last=0
alterparam t_open=700n
alterparam cload=1p
alterparam v_force=0.2
alterparam r_force=10k
alterparam t_up=2u
alterparam t_down=3u
foreach level 0.7 0.95 1.2
  alterparam v_start=$level
  reset
  tran 0.5n 800n 0 0.5n
  let switch_a = (v(s3) - v(in3)) / 10k
  let out_a = i(vforce) + 1p * deriv(v(pad))
  wrdata model_ramp_{$level}.txt v(in3) v(xdut.bus) switch_a v(xdut.bufout) v(pad) out_a
end
.endc

.end
