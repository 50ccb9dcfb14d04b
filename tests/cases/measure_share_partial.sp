share measure: settled stretch of three and a half cycles
vdd vdd 0 1.8
vout_en out_en 0 pwl(0 0 999.5n 0 1000.5n 1.8 1399.5n 1.8 1400.5n 0)
rout_en out_en 0 1k
iload vdd 0 pwl(0 200u 949.5n 200u 950.5n 300u 974.5n 300u 975.5n 500u 999.5n 500u 1000.5n 450u
+ 1049.5n 450u 1050.5n 500u 1399.5n 500u 1400.5n 100u)
.tran 0.1n 1500n 0 0.5n
.control
run
let share_sig = -i(vdd)
let share_edge = v(out_en)
let share_level = 0.9
let share_period = 50n
let share_from = 1100n
let share_to = 1275n
source benches/measure/share.ctl
echo "before = $&share_before"
echo "settled = $&share_settled"
echo "pct = $&share_pct"
.endc
.end
