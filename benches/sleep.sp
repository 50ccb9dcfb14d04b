dewprobe supply current in power-down, clock running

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

* one read of channel 5, then sleep from 2.04 us
ven en_s 0 pwl(0 0 340n 0 341.25n {vdd} 2.04u {vdd} 2.04125u 0)
vsel0 sel0_s 0 {vdd}
vsel1 sel1_s 0 0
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
.tran 1n 6u 0 2n

.control
save i(vdd) v(ready) v(vdd)
run

* ready must have risen once, or the read never ran
let vhalf = mean(v(vdd)) / 2
meas tran t_ready when v(ready)=$&vhalf rise=1
let t_ready_us = t_ready * 1e6
echo "t_ready_us = $&t_ready_us"

* 40 whole clock cycles, two microseconds after shutdown
meas tran idd_avg avg i(vdd) from=4u to=6u
let idd_na = -idd_avg * 1e9
echo "idd_na = $&idd_na"
.endc

.end
