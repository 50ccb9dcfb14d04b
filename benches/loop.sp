dewprobe buffer loop gain and phase margin

.include lib/ibias_gen.spice
.param cpad=10p

* selected input at mid-range through its switch
vs s 0 0.95
rs s in 10k
xsw in bus on on_b 0 vdd 0 dewprobe_tswitch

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
save v(bufout) v(inn) v(vdd)
op
let vdd_value = v(vdd)
set vdd_value = "$&vdd_value"

* Each ac run opens a plot of its own, so the worst figures are kept in shell variables.
set pm_worst = 1000
set gm_worst = 1000
set crossings_worst = 0
set gain_worst = 1000
set wr_singlescale
set wr_vecnames

* inputs across the range, pad connected and open (the first 600 ns of a wake)
foreach pad_state 1 0
  if $pad_state = 1
    alter vout_en dc = $vdd_value
  else
    alter vout_en dc = 0
  end
  foreach level 0.7 0.95 1.2
    alter vs dc = $level
    ac dec 50 1k 1g
    let pm_loop = -v(bufout) / v(inn)
    source benches/measure/phase_margin.ctl
    wrdata loop_pad{$pad_state}_in{$level}.txt pm_loop_db pm_loop_deg
    let f_case = pm_unity_hz / 1e6
    echo "case pad $pad_state, input $level V: phase margin $&pm_deg deg at $&f_case MHz, gain margin $&pm_gm_db dB (found $&pm_gm_found), loop gain $&pm_gain_db dB, unity crossings $&pm_crossings"
    source benches/measure/loop_worst.ctl
  end
end

echo "pm_deg = $pm_worst"
echo "gm_db = $gm_worst"
echo "unity_crossings = $crossings_worst"
echo "loop_gain_db = $gain_worst"
.endc

.end
