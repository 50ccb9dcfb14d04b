* whole-circuit harness: dewprobe with its supplies, bias generator, clock, reset and pad
* The deck drives s0 to s7 (the monitored nodes), en_s and sel0_s to sel2_s.

xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias clk rst_n en sel0 sel1 sel2 ready
+ vdd 0 dewprobe

* supplies and bias generator
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen

* 10 kOhm source impedance of the monitored nodes
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k
rs4 s4 in4 10k
rs5 s5 in5 10k
rs6 s6 in6 10k
rs7 s7 in7 10k

* 20 MHz clock with 1 ns (10 to 90 %) edges, reset released at 100 ns
vclk clk_s 0 pulse(0 {vdd} 0 1.25n 1.25n 23.75n 50n)
rclk clk_s clk 200
vrst rst_s 0 pwl(0 0 100n 0 101.25n {vdd})
rrst rst_s rst_n 200

* digital drivers
ren en_s en 200
rsel0 sel0_s sel0 200
rsel1 sel1_s sel1 200
rsel2 sel2_s sel2 200

* pad
.param cpad=10p
cpad pad 0 {cpad}
