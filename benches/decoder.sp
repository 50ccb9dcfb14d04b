dewprobe_decoder: output levels at channel 5, soft closing and opening, eight T-switches as load

.include lib/ibias_gen.spice

* decoder, controls through 200 Ohm
xdec chan_en shunt_off chan_sel0 chan_sel1 chan_sel2 ibias on0 on1 on2 on3 on4 on5 on6 on7
+ on_b0 on_b1 on_b2 on_b3 on_b4 on_b5 on_b6 on_b7 shunt0 shunt1 shunt2 shunt3 shunt4 shunt5
+ shunt6 shunt7 vdd 0 dewprobe_decoder
vdd vdd 0 {vdd}

* bias: the chip's generator into a copy of the buffer's bias input (MSW and MREF)
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen
xmsw ibias vdd nbias 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=11.5 nf=1 ad=3.335 as=3.335 pd=24.58 ps=24.58
+ nrd=0.0252 nrs=0.0252 sa=0 sb=0 sd=0 mult=1 m=1

* shunt_off high from 50 to 650 ns, chan_en from 100 to 600 ns, channel 5 (101)
vshunt_off shunt_off_s 0 pwl(0 0 50n 0 51.25n {vdd} 650n {vdd} 651.25n 0)
vchan_en chan_en_s 0 pwl(0 0 100n 0 101.25n {vdd} 600n {vdd} 601.25n 0)
vsel0 sel0_s 0 {vdd}
vsel1 sel1_s 0 0
vsel2 sel2_s 0 {vdd}
rshunt_off shunt_off_s shunt_off 200
rchan_en chan_en_s chan_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

* load: the eight T-switches on the bus, inputs mid-range through 10 kOhm
xsw0 in0 bus on0 on_b0 shunt0 vdd 0 dewprobe_tswitch
xsw1 in1 bus on1 on_b1 shunt1 vdd 0 dewprobe_tswitch
xsw2 in2 bus on2 on_b2 shunt2 vdd 0 dewprobe_tswitch
xsw3 in3 bus on3 on_b3 shunt3 vdd 0 dewprobe_tswitch
xsw4 in4 bus on4 on_b4 shunt4 vdd 0 dewprobe_tswitch
xsw5 in5 bus on5 on_b5 shunt5 vdd 0 dewprobe_tswitch
xsw6 in6 bus on6 on_b6 shunt6 vdd 0 dewprobe_tswitch
xsw7 in7 bus on7 on_b7 shunt7 vdd 0 dewprobe_tswitch
vs s 0 0.95
rs0 s in0 10k
rs1 s in1 10k
rs2 s in2 10k
rs3 s in3 10k
rs4 s in4 10k
rs5 s in5 10k
rs6 s in6 10k
rs7 s in7 10k
* bus wire and the buffer's input pair
cbus bus 0 300f

.tran 0.1n 800n

.control
save v(vdd) v(chan_en) v(shunt_off) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7)
+ v(on_b0) v(on_b1) v(on_b2) v(on_b3) v(on_b4) v(on_b5) v(on_b6) v(on_b7)
+ v(shunt0) v(shunt1) v(shunt2) v(shunt3) v(shunt4) v(shunt5) v(shunt6) v(shunt7)
run

* levels with chan_en high (channel 5 on) and low (every channel off), shunts included
set levels_shunts
let levels_expect = vector(16) * 0
let levels_expect[5] = 1
let levels_expect[8] = 1
let levels_expect[9] = 1
let levels_expect[10] = 1
let levels_expect[11] = 1
let levels_expect[12] = 1
let levels_expect[14] = 1
let levels_expect[15] = 1
let levels_shunt_expect = vector(8) * 0 + 1
let levels_shunt_expect[5] = 0
let levels_at = 550n
source benches/measure/levels.ctl
let level_on_err = levels_err
let levels_expect = vector(16) * 0
let levels_expect[8] = 1
let levels_expect[9] = 1
let levels_expect[10] = 1
let levels_expect[11] = 1
let levels_expect[12] = 1
let levels_expect[13] = 1
let levels_expect[14] = 1
let levels_expect[15] = 1
let levels_shunt_expect = vector(8) * 0 + 1
let levels_at = 790n
source benches/measure/levels.ctl
let level_off_err = levels_err
* worst output's share of its swing
let level_pct = 100 * (1 - max(level_on_err, level_off_err))
echo "level_pct = $&level_pct"

* opening: on5 and on_b5 after the fall of chan_en, shunt5 after both edges of shunt_off
let delay_half = mean(v(vdd)) / 2
let delay_ref = v(chan_en)
let delay_sig = v(on5)
let delay_inverted = 0
source benches/measure/delay.ctl
let on_fall_ns = delay_fall * 1e9
let delay_sig = v(on_b5)
let delay_inverted = 1
source benches/measure/delay.ctl
let on_b_rise_ns = delay_fall * 1e9
let delay_ref = v(shunt_off)
let delay_sig = v(shunt5)
let delay_inverted = 1
source benches/measure/delay.ctl
let shunt_open_ns = delay_rise * 1e9
let shunt_close_ns = delay_fall * 1e9
echo "on_fall_ns = $&on_fall_ns"
echo "on_b_rise_ns = $&on_b_rise_ns"
echo "shunt_open_ns = $&shunt_open_ns"
echo "shunt_close_ns = $&shunt_close_ns"
let delay_ns = max(max(on_fall_ns, on_b_rise_ns), max(shunt_open_ns, shunt_close_ns))
echo "delay_ns = $&delay_ns"

* soft closing: on5 from 10 to 90 % and on_b5 from 90 to 10 % of vdd after the rise of chan_en
unlet chan_en_up
meas tran chan_en_up when v(chan_en)=$&delay_half rise=1
let ramp_after = chan_en_up
let ramp_sig = v(on5)
let ramp_rising = 1
let ramp_near = 0.1 * mean(v(vdd))
let ramp_far = 0.9 * mean(v(vdd))
source benches/measure/ramp.ctl
let on_start_ns = ramp_start * 1e9
let on_end_ns = ramp_end * 1e9
let ramp_sig = v(on_b5)
let ramp_rising = 0
let ramp_near = 0.9 * mean(v(vdd))
let ramp_far = 0.1 * mean(v(vdd))
source benches/measure/ramp.ctl
let on_b_start_ns = ramp_start * 1e9
let on_b_end_ns = ramp_end * 1e9
echo "on_start_ns = $&on_start_ns"
echo "on_end_ns = $&on_end_ns"
echo "on_b_start_ns = $&on_b_start_ns"
echo "on_b_end_ns = $&on_b_end_ns"
let close_ns = max(on_end_ns, on_b_end_ns)
let ramp_ns = min(on_end_ns - on_start_ns, on_b_end_ns - on_b_start_ns)
echo "close_ns = $&close_ns"
echo "ramp_ns = $&ramp_ns"
.endc

.end
