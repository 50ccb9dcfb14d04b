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

* reads every 2.2 us, en high for 1.8 us
ven en_s 0 pwl(0 0
+ 0.34u 0 0.34125u {vdd} 2.14u {vdd} 2.14125u 0
+ 2.54u 0 2.54125u {vdd} 4.34u {vdd} 4.34125u 0
+ 4.74u 0 4.74125u {vdd} 6.54u {vdd} 6.54125u 0
+ 6.94u 0 6.94125u {vdd} 8.74u {vdd} 8.74125u 0
+ 9.14u 0 9.14125u {vdd} 10.94u {vdd} 10.94125u 0
+ 11.34u 0 11.34125u {vdd} 13.14u {vdd} 13.14125u 0
+ 13.54u 0 13.54125u {vdd} 15.34u {vdd} 15.34125u 0
+ 15.74u 0 15.74125u {vdd} 17.54u {vdd} 17.54125u 0)

* channel 0 to 7 in turn, each set 150 ns before its read
vsel0 sel0_s 0 pwl(0 0
+ 2.39u 0 2.39125u {vdd} 4.59u {vdd} 4.59125u 0
+ 6.79u 0 6.79125u {vdd} 8.99u {vdd} 8.99125u 0
+ 11.19u 0 11.19125u {vdd} 13.39u {vdd} 13.39125u 0
+ 15.59u 0 15.59125u {vdd})
vsel1 sel1_s 0 pwl(0 0
+ 4.59u 0 4.59125u {vdd} 8.99u {vdd} 8.99125u 0
+ 13.39u 0 13.39125u {vdd})
vsel2 sel2_s 0 pwl(0 0 8.99u 0 8.99125u {vdd})

* Step held to 0.5 ns and reltol to 1e-4. With ngspice's defaults the kit's flip-flops
* took false edges or missed edges at ss_cold, which a 0.1 ns step also removes.
.options reltol=1e-4
.tran 1n 17.7u 0 0.5n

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
