*ng_script
* delay of a signal from the first rise and the next fall of a reference, at half supply
* in: delay_ref, delay_sig, delay_inverted (1 when delay_sig falls as delay_ref rises),
*     delay_half (V)
* out: delay_rise (after the reference's rise), delay_fall (after its fall), both in s
.control
unlet delay_ref_up delay_ref_down delay_sig_up delay_sig_down delay_rise delay_fall
meas tran delay_ref_up when delay_ref=$&delay_half rise=1
meas tran delay_ref_down when delay_ref=$&delay_half fall=1 td=$&delay_ref_up
if delay_inverted
  meas tran delay_sig_up when delay_sig=$&delay_half fall=1 td=$&delay_ref_up
  meas tran delay_sig_down when delay_sig=$&delay_half rise=1 td=$&delay_ref_down
else
  meas tran delay_sig_up when delay_sig=$&delay_half rise=1 td=$&delay_ref_up
  meas tran delay_sig_down when delay_sig=$&delay_half fall=1 td=$&delay_ref_down
end
let delay_rise = delay_sig_up - delay_ref_up
let delay_fall = delay_sig_down - delay_ref_down

* A first edge that comes only after the reference has turned back is the wrong edge.
if delay_sig_up > delay_ref_down
  echo "Error: signal has no edge between the reference's rise and fall"
  unlet delay_rise
end
.endc
