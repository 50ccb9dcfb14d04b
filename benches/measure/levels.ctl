*ng_script
* decoder outputs against their expected rails at one time
* in: levels_at, levels_expect (16 values, 1 for vdd and 0 for vss: on0 to on7, then
*     on_b0 to on_b7), v(on0) to v(on7), v(on_b0) to v(on_b7), v(vdd); with the variable
*     levels_shunts set, also levels_shunt_expect (8 values) and v(shunt0) to v(shunt7)
* out: levels_err (largest distance from the expected rail, share of vdd)
.control
unlet levels_supply
meas tran levels_supply find v(vdd) at=$&levels_at

* An output that can't be measured stays at 1e3, which no limit passes.
let levels_err = 0
let levels_index = 0
foreach levels_net on0 on1 on2 on3 on4 on5 on6 on7 on_b0 on_b1 on_b2 on_b3 on_b4 on_b5 on_b6 on_b7
  let levels_dev = 1e3
  unlet levels_value
  meas tran levels_value find v($levels_net) at=$&levels_at
  let levels_dev = abs(levels_value / levels_supply - levels_expect[levels_index])
  if levels_dev > levels_err
    let levels_err = levels_dev
  end
  let levels_index = levels_index + 1
end

if $?levels_shunts
  let levels_index = 0
  foreach levels_net shunt0 shunt1 shunt2 shunt3 shunt4 shunt5 shunt6 shunt7
    let levels_dev = 1e3
    unlet levels_value
    meas tran levels_value find v($levels_net) at=$&levels_at
    let levels_dev = abs(levels_value / levels_supply - levels_shunt_expect[levels_index])
    if levels_dev > levels_err
      let levels_err = levels_dev
    end
    let levels_index = levels_index + 1
  end
end
.endc
