dewprobe_tswitch driven by dewprobe_decoder: watched pin at turn-off and turn-on, and the time to open

.include corner.spice
.include cells.spice

vdd vdd 0 {vdd}
xdec chan_en 0 0 0 on0 on1 on2 on3 on4 on5 on6 on7 on_b0 on_b1 on_b2 on_b3 on_b4 on_b5 on_b6 on_b7
+ vdd 0 dewprobe_decoder

* channel 0 through its 10 kOhm source, and the bus as the buffer input with the other seven stubs
vsource source 0 0.7
rsource source in 10k
xsw in bus on0 on_b0 vdd 0 dewprobe_tswitch
cbus bus 0 330f

* chan_en falls at 20 ns and rises at 120 ns, with 1 ns edges from a 200 Ohm driver.
* The bus keeps its charge in between, so turn-on shows the switch's own charge only.
vchan chan_s 0 pwl(0 {vdd} 20n {vdd} 21.25n 0 120n 0 121.25n {vdd})
rchan chan_s chan_en 200

.options reltol=1e-4

.control
save v(vdd) v(in) v(source) v(chan_en) v(xsw.shunt_gate)
foreach level 0.70 0.95 1.20
  alter vsource dc = $level
  tran 0.05n 250n 0 0.1n
  let half = v(vdd)[0] / 2
  let pin = v(in) - v(source)

  * A failed meas keeps its old value, so each starts from 1 kV and is dropped if it stays there.
  let off_min = 1e3
  let off_max = 1e3
  let on_min = 1e3
  let on_max = 1e3
  let chan_fall = 1e3
  let shunt_rise = 1e3
  meas tran off_min min pin from=20n to=120n
  meas tran off_max max pin from=20n to=120n
  meas tran on_min min pin from=120n to=250n
  meas tran on_max max pin from=120n to=250n
  meas tran chan_fall when v(chan_en)=$&half fall=1
  meas tran shunt_rise when v(xsw.shunt_gate)=$&half rise=1

  if off_min < 1e3 and off_max < 1e3
    let off_mv = 1e3 * off_max
    if abs(off_min) > abs(off_max)
      let off_mv = 1e3 * off_min
    end
    echo "drive_off_mv_$level = $&off_mv"
  end
  if on_min < 1e3 and on_max < 1e3
    let on_mv = 1e3 * on_max
    if abs(on_min) > abs(on_max)
      let on_mv = 1e3 * on_min
    end
    echo "drive_on_mv_$level = $&on_mv"
  end
  if chan_fall < 1e3 and shunt_rise < 1e3
    let open_ns = 1e9 * (shunt_rise - chan_fall)
    echo "drive_open_ns_$level = $&open_ns"
  end
end
.endc

.end
