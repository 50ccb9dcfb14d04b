dewprobe active power during a settled read

.include ../spice/dewprobe_core.spice
.include ../spice/dewprobe.spice
.include ../build/dewprobe_sequencer.spice
.include lib/ibias_gen.spice
.include lib/harness.spice

* monitored nodes
vs0 s0 0 0.70
vs1 s1 0 0.77
vs2 s2 0 0.84
vs3 s3 0 0.91
vs4 s4 0 0.99
vs5 s5 0 1.06
vs6 s6 0 1.13
vs7 s7 0 1.20

* read of channel 7, held
ven en_s 0 pwl(0 0 340n 0 341.25n {vdd})
vsel0 sel0_s 0 {vdd}
vsel1 sel1_s 0 {vdd}
vsel2 sel2_s 0 {vdd}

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
.tran 1n 3u 0 2n

.control
save i(vdd) v(ready) v(vdd) v(xdut.out_en)
run

* 20 whole clock cycles from two cycles after ready
* The generator's output device is on vdd, so the power into ibias is counted.
let vhalf = mean(v(vdd)) / 2
meas tran t_ready when v(ready)=$&vhalf rise=1
let t_from = t_ready + 100n
let t_to = t_from + 1u
meas tran idd_avg avg i(vdd) from=$&t_from to=$&t_to
meas tran vdd_avg avg v(vdd) from=$&t_from to=$&t_to
let p_mw = -idd_avg * vdd_avg * 1e3
echo "p_mw = $&p_mw"

* supply current in the last clock cycle before out_en, against the settled read
let share_sig = -i(vdd)
let share_edge = v(xdut.out_en)
let share_level = vhalf
let share_period = 50n
let share_from = t_from
let share_to = t_to
source benches/measure/share.ctl
let idd_out_en_ua = share_before * 1e6
let idd_settled_ua = share_settled * 1e6
echo "idd_out_en_ua = $&idd_out_en_ua"
echo "idd_settled_ua = $&idd_settled_ua"
echo "idd_out_en_pct = $&share_pct"
.endc

.end
