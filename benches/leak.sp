dewprobe leakage into the inputs

.include ../spice/dewprobe_core.spice
.include lib/ibias_gen.spice

* no bus precharge; the shunt opens with chan_en
xdut in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en 0 chan_en chan_en
+ chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core

* supplies and bias generator
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen

* monitored nodes through 10 kOhm, each with an ammeter at the pin
vs0 s0 0 0.7
vs1 s1 0 0.7
vs2 s2 0 0.7
vs3 s3 0 0.7
vs4 s4 0 0.7
vs5 s5 0 1.2
vs6 s6 0 0.7
vs7 s7 0 0.7
rs0 s0 m0 10k
rs1 s1 m1 10k
rs2 s2 m2 10k
rs3 s3 m3 10k
rs4 s4 m4 10k
rs5 s5 m5 10k
rs6 s6 m6 10k
rs7 s7 m7 10k
vm0 m0 in0 0
vm1 m1 in1 0
vm2 m2 in2 0
vm3 m3 in3 0
vm4 m4 in4 0
vm5 m5 in5 0
vm6 m6 in6 0
vm7 m7 in7 0

* control pins, channel 5 (101)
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

.control
save all
op
* vectors in the const plot outlive the plot of each operating point
setplot const
let supply = op1.v(vdd)
let worst = 0
let cases = 0
let bus_worst = 0
let buffer_worst = 0

* channel 5 awake or asleep, at either level, the other seven at either level
foreach awake 1 0
  foreach selected 1.2 0.7
    foreach others 0.7 1.2
      let control = $awake * supply
      alter vs0 dc = $others
      alter vs1 dc = $others
      alter vs2 dc = $others
      alter vs3 dc = $others
      alter vs4 dc = $others
      alter vs5 dc = $selected
      alter vs6 dc = $others
      alter vs7 dc = $others
      alter vbias_en dc = $&control
      alter vchan_en dc = $&control
      alter vout_en dc = $&control
      op

      * A failed operating point turns silently into a transient one, so the
      * control state is checked before any current is read. How well the bus
      * and the buffer follow in5 is printed as figures of their own, because a
      * switch fault shows up both there and in the leakage.
      if $awake = 1
        if v(xdut.on5) < supply - 0.05
          echo "leak: channel 5 not selected (in5 $selected V, others $others V)"
          quit 2
        end
        let bus_error = abs(v(xdut.bus) - $selected)
        let buffer_error = abs(v(xdut.bufout) - v(xdut.bus))
        if bus_error > const.bus_worst
          let const.bus_worst = bus_error
        end
        if buffer_error > const.buffer_worst
          let const.buffer_worst = buffer_error
        end
      else
        if v(xdut.on5) > 0.05
          echo "leak: a channel stays on in sleep (in5 $selected V, others $others V)"
          quit 2
        end
      end

      let largest = 0
      foreach pin 0 1 2 3 4 5 6 7
        let current = abs(i(vm$pin))
        if current > largest
          let largest = current
        end
      end
      let largest_pa = 1e12 * largest
      let selected_pa = 1e12 * i(vm5)
      let other_pa = 1e12 * i(vm2)
      echo "awake $awake, in5 $selected V, others $others V: in5 $&selected_pa pA, in2 $&other_pa pA, largest $&largest_pa pA"
      if largest > const.worst
        let const.worst = largest
      end
      let const.cases = const.cases + 1
    end
  end
end

if const.cases < 8
  echo "leak: only $&const.cases of 8 cases ran"
  quit 2
end
let ileak_pa = 1e12 * const.worst
echo "ileak_pa = $&ileak_pa"
let bus_follow_mv = 1e3 * const.bus_worst
echo "bus_follow_mv = $&bus_follow_mv"
let buffer_follow_mv = 1e3 * const.buffer_worst
echo "buffer_follow_mv = $&buffer_follow_mv"
.endc

.end
