*ng_script
* disturbance of the watched nodes in one read of the core, controls driven by the bench
* in: quiet_channel (selected channel), quiet_r (source resistor), v(bias_en), v(out_en), v(vdd),
*     v(s0) to v(s7), v(in0) to v(in7)
* out: quiet_wake (selected pin minus its source from the rise of bias_en to the rise of out_en),
*      quiet_pad (from the rise of out_en to its fall), quiet_shutdown (from the fall of out_en to
*      the end), each the largest magnitude, signed, V; quiet_charge (into the selected pin
*      through quiet_r over the whole run, C); quiet_unselected (largest magnitude on the seven
*      other pins over the whole run, V)
.control
unlet quiet_wake quiet_pad quiet_shutdown quiet_charge quiet_unselected
unlet quiet_bias_up quiet_out_up quiet_out_down
let quiet_half = mean(v(vdd)) / 2
let quiet_end = time[length(time) - 1]
set quiet_selected = "$&quiet_channel"

* windows
meas tran quiet_bias_up when v(bias_en)=$&quiet_half rise=1
meas tran quiet_out_up when v(out_en)=$&quiet_half rise=1 td=$&quiet_bias_up
meas tran quiet_out_down when v(out_en)=$&quiet_half fall=1 td=$&quiet_out_up

* selected pin
let quiet_diff = v(in$quiet_selected) - v(s$quiet_selected)
let quiet_current = (v(s$quiet_selected) - v(in$quiet_selected)) / quiet_r
unlet quiet_max quiet_min
meas tran quiet_max max quiet_diff from=$&quiet_bias_up to=$&quiet_out_up
meas tran quiet_min min quiet_diff from=$&quiet_bias_up to=$&quiet_out_up
let quiet_wake = quiet_max
if abs(quiet_min) > abs(quiet_max)
  let quiet_wake = quiet_min
end
unlet quiet_max quiet_min
meas tran quiet_max max quiet_diff from=$&quiet_out_up to=$&quiet_out_down
meas tran quiet_min min quiet_diff from=$&quiet_out_up to=$&quiet_out_down
let quiet_pad = quiet_max
if abs(quiet_min) > abs(quiet_max)
  let quiet_pad = quiet_min
end
unlet quiet_max quiet_min
meas tran quiet_max max quiet_diff from=$&quiet_out_down to=$&quiet_end
meas tran quiet_min min quiet_diff from=$&quiet_out_down to=$&quiet_end
let quiet_shutdown = quiet_max
if abs(quiet_min) > abs(quiet_max)
  let quiet_shutdown = quiet_min
end
meas tran quiet_charge integ quiet_current from=0 to=$&quiet_end

* the other seven pins
let quiet_unselected = 0
let quiet_pins = 0
foreach quiet_pin 0 1 2 3 4 5 6 7
  if $quiet_pin ne $quiet_selected
    let quiet_other = abs(v(in$quiet_pin) - v(s$quiet_pin))
    unlet quiet_peak
    meas tran quiet_peak max quiet_other from=0 to=$&quiet_end
    if quiet_peak > quiet_unselected
      let quiet_unselected = quiet_peak
    end
    let quiet_pins = quiet_pins + 1
  end
end
if quiet_pins ne 7
  echo "Error: quiet: channel $quiet_selected is not one of 0 to 7"
  unlet quiet_unselected
end
.endc
