levels measure with shunts: channel 5 on, on1 5 % off its rail, shunt2 20 % off
vdd vdd 0 1.8
von0 on0 0 0
von1 on1 0 0.09
von2 on2 0 0
von3 on3 0 0
von4 on4 0 0
von5 on5 0 1.8
von6 on6 0 0
von7 on7 0 0
vonb0 on_b0 0 1.8
vonb1 on_b1 0 1.8
vonb2 on_b2 0 1.8
vonb3 on_b3 0 1.8
vonb4 on_b4 0 1.8
vonb5 on_b5 0 0
vonb6 on_b6 0 1.8
vonb7 on_b7 0 1.8
vsh0 shunt0 0 1.8
vsh1 shunt1 0 1.8
vsh2 shunt2 0 1.44
vsh3 shunt3 0 1.8
vsh4 shunt4 0 1.8
vsh5 shunt5 0 0
vsh6 shunt6 0 1.8
vsh7 shunt7 0 1.8
.tran 1n 10n
.control
run
let levels_expect = vector(16) * 0
let levels_expect[5] = 1
let levels_expect[8] = 1
let levels_expect[9] = 1
let levels_expect[10] = 1
let levels_expect[11] = 1
let levels_expect[12] = 1
let levels_expect[14] = 1
let levels_expect[15] = 1
set levels_shunts
let levels_shunt_expect = vector(8) * 0 + 1
let levels_shunt_expect[5] = 0
let levels_at = 5n
source benches/measure/levels.ctl
echo "err = $&levels_err"
.endc
.end
