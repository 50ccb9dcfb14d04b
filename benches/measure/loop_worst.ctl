*ng_script
* worst case of the loop figures over several ac runs
* in: pm_deg, pm_gm_db, pm_crossings, pm_gain_db of the current plot; the shell
*     variables pm_worst, gm_worst, crossings_worst, gain_worst (set them to 1000,
*     1000, 0 and 1000 before the first run)
* out: the same shell variables, keeping the smallest margins and gain and the
*      largest crossing count
.control
if pm_deg < $pm_worst
  set pm_worst = "$&pm_deg"
end
if pm_gm_db < $gm_worst
  set gm_worst = "$&pm_gm_db"
end
if pm_crossings > $crossings_worst
  set crossings_worst = "$&pm_crossings"
end
if pm_gain_db < $gain_worst
  set gain_worst = "$&pm_gain_db"
end
.endc
