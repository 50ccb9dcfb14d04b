dewprobe_tswitch leakage with 1.2 V across

.include corner.spice
.include cells.spice

vdd vdd 0 {vdd}

* open switch, 1.2 V on the input: an unselected input
xinput a1 b1 0 vdd vdd vdd 0 dewprobe_tswitch
va1 a1 0 1.2
vb1 b1 0 0

* open switch, 1.2 V on the bus: each of the seven other channels of a selected input
xbus a2 b2 0 vdd vdd vdd 0 dewprobe_tswitch
va2 a2 0 0
vb2 b2 0 1.2

* closed switch at 1.2 V: the selected channel's own shunt and junctions
xclosed a3 b3 vdd 0 0 vdd 0 dewprobe_tswitch
va3 a3 0 1.2
vb3 b3 0 1.2

.control
save all @m.xinput.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbus.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xclosed.xm3.msky130_fd_pr__nfet_01v8[id]
op
let open_input_pa = -1e12 * i(va1)
let open_input_nmos_pa = 1e12 * abs(@m.xinput.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let open_bus_pa = -1e12 * i(vb2)
let open_bus_nmos_pa = 1e12 * abs(@m.xbus.xm4.msky130_fd_pr__nfet_01v8_lvt[id])
let closed_pa = -1e12 * (i(va3) + i(vb3))
let closed_shunt_pa = 1e12 * abs(@m.xclosed.xm3.msky130_fd_pr__nfet_01v8[id])
echo "open_input_pa = $&open_input_pa"
echo "open_input_nmos_pa = $&open_input_nmos_pa"
echo "open_bus_pa = $&open_bus_pa"
echo "open_bus_nmos_pa = $&open_bus_nmos_pa"
echo "closed_pa = $&closed_pa"
echo "closed_shunt_pa = $&closed_shunt_pa"
.endc

.end
