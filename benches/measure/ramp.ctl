*ng_script
* a slow edge between two levels, from a reference time
* in: ramp_sig, ramp_after (s), ramp_rising (1 for a rising edge, 0 for a falling one),
*     ramp_near and ramp_far (V: the level the edge leaves first and the level it reaches last)
* out: ramp_start and ramp_end (s after ramp_after, first crossings of each level)
.control
unlet ramp_near_at ramp_far_at ramp_start ramp_end
if ramp_rising
  meas tran ramp_near_at when ramp_sig=$&ramp_near rise=1 td=$&ramp_after
  meas tran ramp_far_at when ramp_sig=$&ramp_far rise=1 td=$&ramp_after
else
  meas tran ramp_near_at when ramp_sig=$&ramp_near fall=1 td=$&ramp_after
  meas tran ramp_far_at when ramp_sig=$&ramp_far fall=1 td=$&ramp_after
end
let ramp_start = ramp_near_at - ramp_after
let ramp_end = ramp_far_at - ramp_after

* The far level reached before the near one is an edge the other way.
if ramp_end < ramp_start
  echo "Error: ramp: the far level comes before the near one"
  unlet ramp_start ramp_end
end
.endc
