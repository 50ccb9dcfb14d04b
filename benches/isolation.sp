dewprobe isolation of an unselected input at 10 MHz

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

* no bus precharge; the shunt opens with chan_en
xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en 0 chan_en chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen

* channel 5 selected at mid-range, 1 Vpp on in4, which sits beside it
vs0 s0 0 0.7
vs1 s1 0 0.77
vs2 s2 0 0.84
vs3 s3 0 0.91
vs4 s4 0 dc 0.95 ac 0.5
vs5 s5 0 0.95
vs6 s6 0 1.13
vs7 s7 0 1.2
rs0 s0 in0 10k
rs1 s1 in1 10k
rs2 s2 in2 10k
rs3 s3 in3 10k
rs4 s4 in4 10k
rs5 s5 in5 10k
rs6 s6 in6 10k
rs7 s7 in7 10k

* control pins, channel 5 (101), awake with the pad connected
vbias_en bias_en_s 0 {vdd}
vchan_en chan_en_s 0 {vdd}
vout_en out_en_s 0 {vdd}
vsel0 sel0_s 0 {vdd}
vsel1 sel1_s 0 0
vsel2 sel2_s 0 {vdd}
rbias_en bias_en_s bias_en 200
rchan_en chan_en_s chan_en 200
rout_en out_en_s out_en 200
rsel0 sel0_s chan_sel0 200
rsel1 sel1_s chan_sel1 200
rsel2 sel2_s chan_sel2 200

cpad pad 0 10p

* wire estimate: in4 enters its switch about 10 um beside the bus at 1 um
* spacing on met1, so some 0.1 fF couples the aggressor straight onto the bus.
* The devices alone give far more isolation than this one wire.
ccouple in4 xdut.bus 0.1f

.control
save v(vdd) v(pad) v(s4) v(xdut.bus) v(xdut.on5) v(xdut.on4) v(xdut.bufout)
op

* A failed operating point turns silently into a transient one, so the
* state is checked before the AC run.
let supply = v(vdd)
if v(xdut.on5) < supply - 0.05
  echo "isolation: channel 5 not selected"
  quit 2
end
if v(xdut.on4) > 0.05
  echo "isolation: channel 4 not open"
  quit 2
end
if abs(v(pad) - 0.95) > 0.02
  echo "isolation: pad does not follow in5"
  quit 2
end

* devices alone, then with the coupling estimate
alter ccouple = 1e-24
ac lin 1 10meg 10meg
let devices_db = db(mag(v(s4)) / mag(v(pad)))
echo "isolation without wire coupling $&devices_db dB"
alter ccouple = 0.1f
ac lin 1 10meg 10meg
let input = mag(v(s4))
let output = mag(v(pad))
if output <= 0
  echo "isolation: no pad signal"
  quit 2
end
let iso_db = db(input / output)
echo "iso_db = $&iso_db"
.endc

.end
