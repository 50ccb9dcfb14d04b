dewprobe wake-up: enable edge to a pad within 2 mV of its final value

.include ../spice/dewprobe_core.spice
.include ../spice/dewprobe.spice
.include ../build/dewprobe_sequencer.spice
.include lib/ibias_gen.spice
.include lib/harness.spice

* starting case (three are run from .control)
.param vin_sel=1.2 pad_high=0 sel0v=1 sel1v=1 sel2v=0

* ibias pin capacitance: the pin's own wire, or a bench source reached through a pad
.param cbias=20f
cbias ibias 0 {cbias}

* monitored nodes, the selected one at vin_sel
vs0 s0 0 {ternary_fcn(sel0v==0 && sel1v==0 && sel2v==0, vin_sel, 0.74)}
vs1 s1 0 0.81
vs2 s2 0 0.88
vs3 s3 0 {ternary_fcn(sel0v==1 && sel1v==1 && sel2v==0, vin_sel, 0.90)}
vs4 s4 0 1.02
vs5 s5 0 1.09
vs6 s6 0 {ternary_fcn(sel0v==0 && sel1v==1 && sel2v==1, vin_sel, 1.16)}
vs7 s7 0 0.77

* request and select
ven en_s 0 pwl(0 0 340n 0 341.25n {vdd})
vsel0 sel0_s 0 {sel0v*vdd}
vsel1 sel1_s 0 {sel1v*vdd}
vsel2 sel2_s 0 {sel2v*vdd}

* pad starting state, held by the bench until 100 ns
* A .ic line is not re-evaluated after alterparam, so the start is set by a source.
vpre pre 0 {pad_high*vdd}
vpre_ctl pre_ctl 0 pwl(0 1 100n 1 101n 0)
spre pre pad pre_ctl 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Step held to 2 ns and reltol to 1e-4. With ngspice's defaults the kit's flip-flops
* took false edges or missed edges, and with reltol at 1e-3 the read bench at tt counted
* falsely. Against a 0.5 ns step, the read, wake and sleep decks gave the same sequence and
* figures within 0.1 %, but for the sleep current (3 %) and the pin's 1 ns shutdown dip
* (4 % at tt, 15 % at ss_cold).
* KLU takes a quarter to a third off each run. Against the default solver the five decks
* gave the same sequence and figures within 0.12 %, but for the shutdown dip (1.9 % at tt).
* Under KLU the operating point converges only through ngspice's gmin stepping, so a log
* that shows the stepping failing means the latches started from a transient guess.
.options reltol=1e-4 klu
* The run ends 1.66 us after en. The final value is the mean of the last 200 ns, and a pad
* still outside the band then leaves no figure, so a wake beyond about 1.45 us fails here.
.tran 1n 2.0u 0 2n

.control
save v(pad) v(ready) v(en) v(vdd)
set wr_singlescale
set wr_vecnames

* case 1: channel 3 at 1.2 V, pad from 0 V
* alterparam takes one parameter a line, and ignores the rest of a line.
alterparam vin_sel=1.2
alterparam pad_high=0
alterparam sel0v=1
alterparam sel1v=1
alterparam sel2v=0
reset
run
* a failed meas keeps the last case's value
unlet t_en t_ready pad_start margin
let vhalf = mean(v(vdd)) / 2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let settle_sig = v(pad)
let settle_t0 = t_en
let settle_band = 2m
let settle_window = 200n
source benches/measure/settle.ctl
set wake_1 = "$&settle_time"
let margin = t_ready - settle_exit
set margin_1 = "$&margin"
meas tran pad_start find v(pad) at=$&t_en
echo "pad_case1_start_v = $&pad_start"
if pad_start > 0.2
  echo "wake: case 1 starts with the pad not at 0 V"
  quit 2
end
echo "pad_case1_v = $&settle_final"

* pad, en and ready at 1 ns for the datasheet
linearize v(pad) v(en) v(ready)
set wake_plot = $curplot
setplot new
let time = {$wake_plot}.time[300,2000]
setscale time
let pad = {$wake_plot}.v(pad)[300,2000]
let en = {$wake_plot}.v(en)[300,2000]
let ready = {$wake_plot}.v(ready)[300,2000]
wrdata wake_case1.txt pad en ready

* case 2: channel 6 at 0.95 V, pad from 0 V
alterparam vin_sel=0.95
alterparam pad_high=0
alterparam sel0v=0
alterparam sel1v=1
alterparam sel2v=1
reset
run
* a failed meas keeps the last case's value
unlet t_en t_ready pad_start margin
let vhalf = mean(v(vdd)) / 2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let settle_sig = v(pad)
let settle_t0 = t_en
let settle_band = 2m
let settle_window = 200n
source benches/measure/settle.ctl
set wake_2 = "$&settle_time"
let margin = t_ready - settle_exit
set margin_2 = "$&margin"
meas tran pad_start find v(pad) at=$&t_en
echo "pad_case2_start_v = $&pad_start"
if pad_start > 0.2
  echo "wake: case 2 starts with the pad not at 0 V"
  quit 2
end
echo "pad_case2_v = $&settle_final"

* pad, en and ready at 1 ns for the datasheet
linearize v(pad) v(en) v(ready)
set wake_plot = $curplot
setplot new
let time = {$wake_plot}.time[300,2000]
setscale time
let pad = {$wake_plot}.v(pad)[300,2000]
let en = {$wake_plot}.v(en)[300,2000]
let ready = {$wake_plot}.v(ready)[300,2000]
wrdata wake_case2.txt pad en ready

* case 3: channel 0 at 0.7 V, pad from vdd
alterparam vin_sel=0.7
alterparam pad_high=1
alterparam sel0v=0
alterparam sel1v=0
alterparam sel2v=0
reset
run
* a failed meas keeps the last case's value
unlet t_en t_ready pad_start margin
let vhalf = mean(v(vdd)) / 2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let settle_sig = v(pad)
let settle_t0 = t_en
let settle_band = 2m
let settle_window = 200n
source benches/measure/settle.ctl
set wake_3 = "$&settle_time"
let margin = t_ready - settle_exit
set margin_3 = "$&margin"
meas tran pad_start find v(pad) at=$&t_en
echo "pad_case3_start_v = $&pad_start"
if pad_start < mean(v(vdd)) - 0.2
  echo "wake: case 3 starts with the pad not at vdd"
  quit 2
end
echo "pad_case3_v = $&settle_final"

* pad, en and ready at 1 ns for the datasheet
linearize v(pad) v(en) v(ready)
set wake_plot = $curplot
setplot new
let time = {$wake_plot}.time[300,2000]
setscale time
let pad = {$wake_plot}.v(pad)[300,2000]
let en = {$wake_plot}.v(en)[300,2000]
let ready = {$wake_plot}.v(ready)[300,2000]
wrdata wake_case3.txt pad en ready

* worst case
* Values are placed one by one, because compose reads '1 -2' as one expression.
let worst_values = vector(3)
let worst_values[0] = $wake_1
let worst_values[1] = $wake_2
let worst_values[2] = $wake_3
source benches/measure/worst.ctl
let t_wake_us = worst_max * 1e6
echo "t_wake_us = $&t_wake_us"

let margins = vector(3)
let margins[0] = $margin_1
let margins[1] = $margin_2
let margins[2] = $margin_3
let ready_margin_ns = vecmin(margins) * 1e9
echo "ready_margin_ns = $&ready_margin_ns"
.endc

.end
