dewprobe_outswitch and dewprobe_clamp: resistance from the buffer output to the pad

.include corner.spice
.include cells.spice

xosw out node en vdd 0 dewprobe_outswitch
xclamp node pad vdd 0 dewprobe_clamp
vdd vdd 0 {vdd}
ven en 0 {vdd}
vout out 0 0.7
vpad pad 0 0.6999

.control
foreach level 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
  alter vout dc = $level
  alter vpad dc = $level - 0.0001
  op
  let total = 0.0001 / i(vpad)
  let resistor = (v(node) - v(pad)) / i(vpad)
  let switch = total - resistor
  echo "out_to_pad_ohm_$level = $&total"
  echo "switch_ohm_$level = $&switch"
  echo "rs_ohm_$level = $&resistor"
end
.endc

.end
