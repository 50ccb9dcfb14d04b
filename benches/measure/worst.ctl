*ng_script
* worst of a set of figures
* in: worst_values
* out: worst_max (largest), worst_signed (value of largest magnitude)
.control
let worst_max = vecmax(worst_values)
let worst_magnitude = vecmax(abs(worst_values))
let worst_signed = worst_max
if worst_magnitude > worst_max
  let worst_signed = -worst_magnitude
end
.endc
