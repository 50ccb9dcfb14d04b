dewprobe read: three duty-cycled reads on three channels at 0.7, 0.95 and 1.2 V

.include ../spice/dewprobe_core.spice
.include ../spice/dewprobe.spice
.include ../build/dewprobe_sequencer.spice
.include lib/ibias_gen.spice
.include lib/harness.spice

* monitored nodes, read on channels 1, 4 and 6
vs0 s0 0 0.80
vs1 s1 0 0.70
vs2 s2 0 0.85
vs3 s3 0 0.90
vs4 s4 0 0.95
vs5 s5 0 1.00
vs6 s6 0 1.20
vs7 s7 0 1.10

* The second read's en rises 10 ns into the clock's high phase, so the
* gated clock starts with a runt.
ven en_s 0 pwl(0 0
+ 0.34u 0 0.34125u {vdd} 2.14u {vdd} 2.14125u 0
+ 2.51u 0 2.51125u {vdd} 4.31u {vdd} 4.31125u 0
+ 4.74u 0 4.74125u {vdd} 6.54u {vdd} 6.54125u 0)

* channel 1, then 4, then 6
vsel0 sel0_s 0 pwl(0 {vdd} 2.36u {vdd} 2.36125u 0)
vsel1 sel1_s 0 pwl(0 0 4.59u 0 4.59125u {vdd})
vsel2 sel2_s 0 pwl(0 0 2.36u 0 2.36125u {vdd})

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
* The run goes on to 1.06 us after the last fall of en, for the shutdown window of the third read.
.tran 1n 7.6u 0 2n

.control
save v(pad) v(ready) v(vdd) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
save v(en) v(in1) v(in4) v(in6) i(vdd) v(xdut.bias_en) v(xdut.chan_en) v(xdut.out_en)
+ v(xdut.pre_en) v(xdut.shunt_off)
run
compose reads_channels values 1 4 6
let reads_delay = 150n
source benches/measure/reads.ctl
let max_err_mv = reads_max_err * 1e3
echo "max_err_mv = $&max_err_mv"

* selected pin against its source at wake and shutdown, and the charge of a read
let disturb_channels = reads_channels
let disturb_window = 1u
let disturb_r = 10k
source benches/measure/disturb.ctl
let wake_excursion_mv = disturb_wake_worst * 1e3
let shutdown_excursion_mv = disturb_shutdown_worst * 1e3
let read_charge_pc = disturb_charge_worst * 1e12
echo "wake_excursion_mv = $&wake_excursion_mv"
echo "shutdown_excursion_mv = $&shutdown_excursion_mv"
echo "read_charge_pc = $&read_charge_pc"

* energy of a read from vdd, from the rise of en to 350 ns after its fall, when the sequencer
* is idle again, above the floor of the last 12 clock cycles of sleep
let energy_count = 3
let energy_current = -i(vdd)
let energy_window = 350n
let energy_floor_from = 7u
let energy_floor_to = 7.6u
source benches/measure/energy.ctl
let read_energy_nj = energy_worst * 1e9
echo "read_energy_nj = $&read_energy_nj"

* first read's waveforms at 1 ns for the datasheet
set wr_singlescale
set wr_vecnames
linearize v(en) v(xdut.bias_en) v(xdut.pre_en) v(xdut.shunt_off) v(xdut.chan_en) v(xdut.out_en)
+ v(ready) v(pad) v(in1) i(vdd)
set read_plot = $curplot
setplot new
let time = {$read_plot}.time[250,2600]
setscale time
let en = {$read_plot}.v(en)[250,2600]
let bias_en = {$read_plot}.v(xdut.bias_en)[250,2600]
let pre_en = {$read_plot}.v(xdut.pre_en)[250,2600]
let shunt_off = {$read_plot}.v(xdut.shunt_off)[250,2600]
let chan_en = {$read_plot}.v(xdut.chan_en)[250,2600]
let out_en = {$read_plot}.v(xdut.out_en)[250,2600]
let ready = {$read_plot}.v(ready)[250,2600]
let pad = {$read_plot}.v(pad)[250,2600]
let in1 = {$read_plot}.v(in1)[250,2600]
let idd = -{$read_plot}.i(vdd)[250,2600]
wrdata read_timing.txt en bias_en pre_en shunt_off chan_en out_en ready pad in1 idd
.endc

.end
