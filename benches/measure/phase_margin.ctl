*ng_script
* phase and gain margin of a loop gain
* in: pm_loop (complex loop gain, positive at low frequency)
* out: pm_deg, pm_unity_hz, pm_gain_db (at the first frequency), pm_crossings (unity crossings),
*      pm_gm_db (gain margin at the first -180 deg crossing), pm_gm_found (0 when the phase
*      never reaches -180 deg in the sweep; pm_gm_db is then the loop's attenuation at the
*      last frequency, a lower bound)
.control
unlet pm_unity_hz pm_phase pm_deg pm_gm_db pm_crossings pm_gm_found
let pm_loop_db = db(pm_loop)
let pm_loop_deg = 180 / pi * cph(pm_loop)
let pm_gain_db = pm_loop_db[0]
meas ac pm_unity_hz when pm_loop_db=0 fall=1
meas ac pm_phase find pm_loop_deg at=$&pm_unity_hz
let pm_deg = 180 + pm_phase

* unity crossings and the first phase crossover
let pm_points = length(pm_loop_db)
let pm_crossings = 0
let pm_gm_found = 0
let pm_index = 1
while pm_index < pm_points
  let pm_below = pm_index - 1
  if pm_loop_db[pm_below] > 0 & pm_loop_db[pm_index] <= 0
    let pm_crossings = pm_crossings + 1
  end
  if pm_loop_db[pm_below] <= 0 & pm_loop_db[pm_index] > 0
    let pm_crossings = pm_crossings + 1
  end
  if pm_gm_found = 0 & pm_loop_deg[pm_below] > -180 & pm_loop_deg[pm_index] <= -180
    let pm_share = (pm_loop_deg[pm_below] + 180) / (pm_loop_deg[pm_below] - pm_loop_deg[pm_index])
    let pm_gm_db = -(pm_loop_db[pm_below] + pm_share * (pm_loop_db[pm_index] - pm_loop_db[pm_below]))
    let pm_gm_found = 1
  end
  let pm_index = pm_index + 1
end
if pm_gm_found = 0
  let pm_last = pm_points - 1
  let pm_gm_db = -pm_loop_db[pm_last]
end

* A loop that is negative at low frequency is positive feedback: no figure.
if abs(pm_loop_deg[0]) > 90
  echo "Error: loop gain is not positive at the first frequency"
  unlet pm_deg
end

* A loop that crosses unity more than once has no single phase margin.
if pm_crossings > 1
  echo "Error: loop gain crosses unity $&pm_crossings times"
  unlet pm_deg
end
.endc
