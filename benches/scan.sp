dewprobe scan: eight duty-cycled reads, one a channel, at eight levels

.include ../spice/dewprobe_core.spice
.include ../spice/dewprobe.spice
.include ../build/dewprobe_sequencer.spice
.include lib/ibias_gen.spice
.include lib/harness.spice

* monitored nodes, 0.7 to 1.2 V in seven steps
vs0 s0 0 0.700
vs1 s1 0 0.771
vs2 s2 0 0.843
vs3 s3 0 0.914
vs4 s4 0 0.986
vs5 s5 0 1.057
vs6 s6 0 1.129
vs7 s7 0 1.200

* reads every 1.85 us, en high for 1.55 us
ven en_s 0 pwl(0 0
+ 0.34u 0 0.34125u {vdd} 1.89u {vdd} 1.89125u 0
+ 2.19u 0 2.19125u {vdd} 3.74u {vdd} 3.74125u 0
+ 4.04u 0 4.04125u {vdd} 5.59u {vdd} 5.59125u 0
+ 5.89u 0 5.89125u {vdd} 7.44u {vdd} 7.44125u 0
+ 7.74u 0 7.74125u {vdd} 9.29u {vdd} 9.29125u 0
+ 9.59u 0 9.59125u {vdd} 11.14u {vdd} 11.14125u 0
+ 11.44u 0 11.44125u {vdd} 12.99u {vdd} 12.99125u 0
+ 13.29u 0 13.29125u {vdd} 14.84u {vdd} 14.84125u 0)

* channel 0 to 7 in turn, each set 150 ns before its read
vsel0 sel0_s 0 pwl(0 0
+ 2.04u 0 2.04125u {vdd} 3.89u {vdd} 3.89125u 0
+ 5.74u 0 5.74125u {vdd} 7.59u {vdd} 7.59125u 0
+ 9.44u 0 9.44125u {vdd} 11.29u {vdd} 11.29125u 0
+ 13.14u 0 13.14125u {vdd})
vsel1 sel1_s 0 pwl(0 0
+ 3.89u 0 3.89125u {vdd} 7.59u {vdd} 7.59125u 0
+ 11.29u 0 11.29125u {vdd})
vsel2 sel2_s 0 pwl(0 0 7.59u 0 7.59125u {vdd})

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
.tran 1n 15.1u 0 2n

.control
save v(pad) v(ready) v(vdd) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
run
compose reads_channels values 0 1 2 3 4 5 6 7
let reads_delay = 150n
source benches/measure/reads.ctl
let max_err_mv = reads_max_err * 1e3
echo "max_err_mv = $&max_err_mv"
.endc

.end
