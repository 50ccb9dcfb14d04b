*ng_script
* settle time: last exit from a band around the final value
* in: settle_sig, settle_t0, settle_band, settle_window
* out: settle_final, settle_exit, settle_time (left unset when the last exit falls inside the
*      final window, where the final value is not known yet)
.control
unlet settle_final settle_exit settle_time
let settle_end = time[length(time) - 1]
let settle_from = settle_end - settle_window
meas tran settle_final avg settle_sig from=$&settle_from to=$&settle_end

let settle_err = abs(settle_sig - settle_final)
meas tran settle_exit when settle_err=$&settle_band cross=last
let settle_time = settle_exit - settle_t0
if settle_exit > settle_from
  unlet settle_time
end
.endc
