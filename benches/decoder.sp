dewprobe_decoder: output levels at channel 5 and delay from chan_en, eight T-switches as load

* decoder, selects through 200 Ohm
xdec chan_en chan_sel0 chan_sel1 chan_sel2 on0 on1 on2 on3 on4 on5 on6 on7
+ on_b0 on_b1 on_b2 on_b3 on_b4 on_b5 on_b6 on_b7 vdd 0 dewprobe_decoder
vdd vdd 0 {vdd}

* chan_en high from 100 to 400 ns, channel 5 (101)
vchan_en chan_en_s 0 pwl(0 0 100n 0 101.25n {vdd} 400n {vdd} 401.25n 0)
vsel0 sel0_s 0 {vdd}
vsel1 sel1_s 0 0
vsel2 sel2_s 0 {vdd}
rchan_en chan_en_s chan_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

* load: the eight T-switches on the bus, inputs mid-range through 10 kOhm
xsw0 in0 bus on0 on_b0 vdd 0 dewprobe_tswitch
xsw1 in1 bus on1 on_b1 vdd 0 dewprobe_tswitch
xsw2 in2 bus on2 on_b2 vdd 0 dewprobe_tswitch
xsw3 in3 bus on3 on_b3 vdd 0 dewprobe_tswitch
xsw4 in4 bus on4 on_b4 vdd 0 dewprobe_tswitch
xsw5 in5 bus on5 on_b5 vdd 0 dewprobe_tswitch
xsw6 in6 bus on6 on_b6 vdd 0 dewprobe_tswitch
xsw7 in7 bus on7 on_b7 vdd 0 dewprobe_tswitch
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

.tran 0.1n 600n

.control
save v(vdd) v(chan_en) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7)
+ v(on_b0) v(on_b1) v(on_b2) v(on_b3) v(on_b4) v(on_b5) v(on_b6) v(on_b7)
run

* levels with chan_en high (channel 5 on) and low (every channel off)
let levels_expect = vector(16) * 0
let levels_expect[5] = 1
let levels_expect[8] = 1
let levels_expect[9] = 1
let levels_expect[10] = 1
let levels_expect[11] = 1
let levels_expect[12] = 1
let levels_expect[14] = 1
let levels_expect[15] = 1
let levels_at = 350n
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
let levels_at = 590n
source benches/measure/levels.ctl
let level_off_err = levels_err
* worst output's share of its swing
let level_pct = 100 * (1 - max(level_on_err, level_off_err))
echo "level_pct = $&level_pct"

* delays of on5 and on_b5 from both edges of chan_en
let delay_ref = v(chan_en)
let delay_half = mean(v(vdd)) / 2
let delay_sig = v(on5)
let delay_inverted = 0
source benches/measure/delay.ctl
let on_rise_ns = delay_rise * 1e9
let on_fall_ns = delay_fall * 1e9
let delay_sig = v(on_b5)
let delay_inverted = 1
source benches/measure/delay.ctl
let on_b_fall_ns = delay_rise * 1e9
let on_b_rise_ns = delay_fall * 1e9
echo "on_rise_ns = $&on_rise_ns"
echo "on_fall_ns = $&on_fall_ns"
echo "on_b_fall_ns = $&on_b_fall_ns"
echo "on_b_rise_ns = $&on_b_rise_ns"
let delay_ns = max(max(on_rise_ns, on_fall_ns), max(on_b_fall_ns, on_b_rise_ns))
echo "delay_ns = $&delay_ns"
.endc

.end
