*ng_script
* mean of a signal over the last clock cycle before an edge, against its settled mean
* in: share_sig (a drawn current, positive), share_edge (logic signal), share_level (its
*     threshold), share_period (clock period, s), share_from, share_to (settled stretch, whole
*     periods after the edge)
* out: share_before, share_settled (means over the two windows), share_pct (before over
*      settled, %), each left unset when an input does not hold
.control
unlet share_before share_settled share_pct
let share_end = time[length(time) - 1]
let share_ok = 1

* A failed meas keeps its old value, so each result starts at -1, which no check passes.
let share_rise = -1
let share_before = -1
let share_settled = -1

if share_period <= 0
  echo "Error: share: the clock period is not positive"
  let share_ok = 0
end

* last cycle before the first rise of the edge
meas tran share_rise when share_edge=$&share_level rise=1
let share_start = share_rise - share_period
if share_rise < 0
  echo "Error: share: the edge never rises"
  let share_ok = 0
end
if share_ok = 1 and share_start < time[0]
  echo "Error: share: no whole cycle before the edge"
  let share_ok = 0
end

* settled stretch
let share_cycles = (share_to - share_from) / share_period
if share_from < share_rise
  echo "Error: share: the settled stretch starts before the edge"
  let share_ok = 0
end
if share_to > share_end
  echo "Error: share: the settled stretch ends after the simulation"
  let share_ok = 0
end
if share_cycles < 0.999 or abs(share_cycles - floor(share_cycles + 0.5)) > 1e-3
  echo "Error: share: the settled stretch is not a whole number of cycles"
  let share_ok = 0
end

if share_ok = 1
  meas tran share_before avg share_sig from=$&share_start to=$&share_rise
  meas tran share_settled avg share_sig from=$&share_from to=$&share_to
  if share_before <= 0 or share_settled <= 0
    echo "Error: share: a mean is not a drawn current"
    let share_ok = 0
  end
end

if share_ok = 1
  let share_pct = 100 * share_before / share_settled
else
  unlet share_before share_settled
end
.endc
