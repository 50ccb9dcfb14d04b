dewprobe_tswitch on-resistance against input level

.include corner.spice
.include cells.spice

xsw in bus on on_b shunt vdd 0 dewprobe_tswitch
vdd vdd 0 {vdd}
von on 0 {vdd}
von_b on_b 0 0
vshunt shunt 0 0
vin in 0 0.7
vbus bus 0 0.699

.control
foreach level 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
  alter vin dc = $level
  alter vbus dc = $level - 0.001
  op
  let ron_kohm = 0.001 / i(vbus) / 1000
  echo "ron_kohm_$level = $&ron_kohm"
end
.endc

.end
