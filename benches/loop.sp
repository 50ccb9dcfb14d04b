dewprobe buffer loop gain and phase margin

.include lib/ibias_gen.spice
.param cpad=10p

* selected input at mid-range through its switch
vs s 0 0.95
rs s in 10k
xsw in bus on on_b vdd 0 dewprobe_tswitch

* Loop broken between bufout and inn by a series source: inn is a gate, so the
* injection sees a high impedance on one side and the buffer output on the other.
xbuf bus inn bufout ibias bias_en vdd 0 dewprobe_buffer
vinj bufout inn dc 0 ac 1

* pad side
xosw bufout node out_en vdd 0 dewprobe_outswitch
xclamp node pad vdd 0 dewprobe_clamp
cpad pad 0 {cpad}

* wire estimates as in dewprobe_core
cbus_wire bus 0 60f
cout_wire bufout 0 25f
cnode_wire node 0 30f

* supplies and bias generator
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xgen ibias vdd vref ibias_gen

* read state
von on_s 0 {vdd}
voff on_b_s 0 0
vbias_en bias_en_s 0 {vdd}
vout_en out_en_s 0 {vdd}
ron on_s on 200
ron_b on_b_s on_b 200
rbias_en bias_en_s bias_en 200
rout_en out_en_s out_en 200

.control
save v(bufout) v(inn)
ac dec 50 1k 1g
let pm_loop = -v(bufout) / v(inn)
source benches/measure/phase_margin.ctl
echo "pm_deg = $&pm_deg"
let f_unity_mhz = pm_unity_hz / 1e6
echo "f_unity_mhz = $&f_unity_mhz"
echo "loop_gain_db = $&pm_gain_db"
.endc

.end
