*ng_script
* slew of a step up and back, between 20 and 80 % of its settled levels
* in: slope_sig, slope_low_from, slope_high_from (each start of a 100 ns
*     window that holds a settled level, the low one before the rise)
* out: slope_step (V), slope_rise and slope_fall (V/s, both positive)
.control
unlet slope_low slope_high slope_rise_20 slope_rise_80 slope_fall_80 slope_fall_20 slope_rise slope_fall
let slope_low_to = slope_low_from + 100n
let slope_high_to = slope_high_from + 100n
meas tran slope_low avg slope_sig from=$&slope_low_from to=$&slope_low_to
meas tran slope_high avg slope_sig from=$&slope_high_from to=$&slope_high_to
let slope_step = slope_high - slope_low
let slope_level_20 = slope_low + 0.2 * slope_step
let slope_level_80 = slope_low + 0.8 * slope_step

meas tran slope_rise_20 when slope_sig=$&slope_level_20 rise=1 td=$&slope_low_to
meas tran slope_rise_80 when slope_sig=$&slope_level_80 rise=1 td=$&slope_low_to
meas tran slope_fall_80 when slope_sig=$&slope_level_80 fall=1 td=$&slope_high_to
meas tran slope_fall_20 when slope_sig=$&slope_level_20 fall=1 td=$&slope_high_to
let slope_rise = 0.6 * slope_step / (slope_rise_80 - slope_rise_20)
let slope_fall = 0.6 * slope_step / (slope_fall_20 - slope_fall_80)
.endc
