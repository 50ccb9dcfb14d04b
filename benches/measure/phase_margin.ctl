*ng_script
* phase margin of a loop gain, at its first unity crossing
* in: pm_loop (complex loop gain, positive at low frequency)
* out: pm_deg, pm_unity_hz, pm_gain_db (at the first frequency)
.control
unlet pm_unity_hz pm_phase pm_deg
let pm_loop_db = db(pm_loop)
let pm_loop_deg = 180 / pi * cph(pm_loop)
let pm_gain_db = pm_loop_db[0]
meas ac pm_unity_hz when pm_loop_db=0 fall=1
meas ac pm_phase find pm_loop_deg at=$&pm_unity_hz
let pm_deg = 180 + pm_phase

* A loop that is negative at low frequency is positive feedback: no figure.
if abs(pm_loop_deg[0]) > 90
  echo "Error: loop gain is not positive at the first frequency"
  unlet pm_deg
end
.endc
