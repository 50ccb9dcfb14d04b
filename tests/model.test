# Measurements of the model bench on inputs with known answers; run from the project root

package require tcltest
namespace import ::tcltest::*

source benches/measure/model.tcl
source benches/lib/model_runs.tcl

proc case {name} {
    return [file join tests cases $name]
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc step_figures {name} {
    set rows [model::read_columns [case $name] 4]
    return [model::slopes [model::column $rows 0] [model::column $rows 1] 1200e-9 1500e-9]
}

proc ac_figures {name} {
    return [model::ac_figures [model::read_columns [case $name] 15] 10e3 10e-12]
}

# transient: slews
test step-known {10 V/us up, 5 V/us down} -body {
    set figures [step_figures model_step.dat]
    list [near [dict get $figures rise] 10e6 0.01] [near [dict get $figures fall] 5e6 0.01]
} -result {1 1}

test step-swapped {5 V/us up, 10 V/us down} -body {
    set figures [step_figures model_step_swapped.dat]
    list [near [dict get $figures rise] 5e6 0.01] [near [dict get $figures fall] 10e6 0.01]
} -result {1 1}

test step-window-outside {a level window past the run fails} -body {
    set rows [model::read_columns [case model_step.dat] 4]
    model::slopes [model::column $rows 0] [model::column $rows 1] 1200e-9 1850e-9
} -returnCodes error -match glob -result {window * outside the run}

test step-no-step {a signal that does not step up fails} -body {
    set rows [model::read_columns [case model_step.dat] 4]
    model::slopes [model::column $rows 0] [model::column $rows 1] 1500e-9 1200e-9
} -returnCodes error -match glob -result {the high level * is not above the low level *}

# AC: switch, bus, gain, closed-loop pole, output resistance
test ac-known {Ron 20 kOhm, 300 fF and 100 fF, gain 1000, 30 MHz, 350 Ohm} -body {
    set figures [ac_figures model_ac.dat]
    list [near [dict get $figures ron_in] 20e3 0.01] [near [dict get $figures c_bus] 300e-15 0.01] \
        [near [dict get $figures c_in] 100e-15 0.01] \
        [near [dict get $figures gain] 1000 0.01] [near [dict get $figures f_cl] 30e6 0.02] \
        [near [dict get $figures r_out] 350 0.01]
} -result {1 1 1 1 1 1}

test ac-other {Ron 5 kOhm, 600 fF and 50 fF, gain 250, 60 MHz, 175 Ohm} -body {
    set figures [ac_figures model_ac_low.dat]
    list [near [dict get $figures ron_in] 5e3 0.01] [near [dict get $figures c_bus] 600e-15 0.01] \
        [near [dict get $figures c_in] 50e-15 0.01] \
        [near [dict get $figures gain] 250 0.01] [near [dict get $figures f_cl] 60e6 0.02] \
        [near [dict get $figures r_out] 175 0.01]
} -result {1 1 1 1 1 1}

test ac-no-point {a sweep without the 1 MHz point fails} -body {
    ac_figures model_ac_no_1mhz.dat
} -returnCodes error -match glob -result {the sweep holds no point at 1e6 Hz}

test ac-garbled {a garbled number fails} -body {
    ac_figures model_ac_garbled.dat
} -returnCodes error -match glob -result {*is not a number}

test ac-missing {a missing file fails} -body {
    ac_figures model_ac_none.dat
} -returnCodes error -match glob -result {no data file *}

test ac-columns {the wrong column count fails} -body {
    model::read_columns [case model_ac.dat] 13
} -returnCodes error -match glob -result {*15 columns, expected 13}

test ac-flat {a transfer that never falls 3 dB fails} -body {
    model::corner_frequency {1 10 100} {1.0 0.9 0.8}
} -returnCodes error -result {the transfer never falls 3 dB}

test ac-gain-inverted {an inverting transfer has no finite gain above 1} -body {
    model::finite_gain {1.0 0.0} {-0.999 0.0}
} -returnCodes error -match glob -result {finite gain * is not above 1}

# settle time of a read in the scan
test settle-known {last entry into a 2 mV band after a 10 V/us ramp to 1.2 V} -body {
    set rows [model::read_columns [case model_step.dat] 4]
    lassign [model::settle_time [model::column $rows 0] [model::column $rows 1] 1300e-9 1600e-9 2e-3 100e-9] \
        time final
    list [near $time [expr {1e-9 + 0.498 / 10e6}] 0.01] [near $final 1.2 1e-6]
} -result {1 1}

test settle-fall {the same on the 5 V/us fall to 0.7 V} -body {
    set rows [model::read_columns [case model_step.dat] 4]
    lassign [model::settle_time [model::column $rows 0] [model::column $rows 1] 1600e-9 1900e-9 2e-3 100e-9] \
        time final
    list [near $time [expr {1e-9 + 0.498 / 5e6}] 0.01] [near $final 0.7 1e-6]
} -result {1 1}

test settle-flat {a signal that stays in the band fails} -body {
    set rows [model::read_columns [case model_step.dat] 4]
    model::settle_time [model::column $rows 0] [model::column $rows 1] 1000e-9 1290e-9 2e-3 100e-9
} -returnCodes error -match glob -result {the signal never leaves the band after *}

# comparison and worst case
proc rounded {result} {
    lassign $result errors worst
    list [lmap error $errors {format %.3f $error}] [format %.3f $worst]
}

test signed-errors-orders {signed errors and the case of largest magnitude, in both orders} -body {
    list [rounded [model::signed_errors {1.0 0.9} {0.8 1.0}]] [rounded [model::signed_errors {0.9 1.0} {1.0 0.8}]] \
        [rounded [model::signed_errors {0.7 1.1 1.0} {1.0 1.0 1.0}]] [rounded [model::signed_errors {1.0 1.1 0.7} {1.0 1.0 1.0}]]
} -result {{{25.000 -10.000} 25.000} {{-10.000 25.000} 25.000} {{-30.000 10.000 0.000} -30.000} {{0.000 10.000 -30.000} -30.000}}

test signed-errors-missing-case {unequal case counts fail} -body {
    model::signed_errors {1.0 0.9} {0.8 1.0 1.0}
} -returnCodes error -result {2 model cases against 3 transistor cases}

test signed-errors-garbled {a figure that is no number fails} -body {
    model::signed_errors {1.0 x} {0.8 1.0}
} -returnCodes error -match glob -result {figures must be positive numbers*}

test worst-signed-orders {largest magnitude with its sign, in both orders} -body {
    list [model::worst_signed {2 -3}] [model::worst_signed {-3 2}] [model::worst_signed {3 -2}] [model::worst_signed {-2 3}]
} -result {-3 -3 3 3}

# figures printed by ngspice
test printed-known {figures read from a log} -body {
    model::printed "x\ncase_wake_1 = 8.27e-07\ncase_wake_2 = 8.39e-07\n" {case_wake_1 case_wake_2}
} -result {case_wake_1 8.27e-07 case_wake_2 8.39e-07}

test printed-missing {a figure not printed fails} -body {
    model::printed "case_wake_1 = 8.27e-07\n" {case_wake_1 case_wake_2}
} -returnCodes error -result {case_wake_2 not printed}

test printed-garbled {a figure that is no number fails} -body {
    model::printed "case_wake_1 = 8.27e-0x\n" {case_wake_1}
} -returnCodes error -result {case_wake_1 = 8.27e-0x is not a number}

test printed-twice {a figure printed twice fails} -body {
    model::printed "case_wake_1 = 1\ncase_wake_1 = 2\n" {case_wake_1}
} -returnCodes error -result {case_wake_1 printed twice}

# the model's wake cases, read from the wake bench
test wake-cases {three cases from benches/wake.sp, in order} -body {
    set cases [wake_cases [logical_lines benches/wake.sp]]
    list [llength $cases] [lmap case $cases {dict get $case vin_sel}] [lmap case $cases {dict get $case pad_high}] \
        [lmap case $cases {list [dict get $case sel0v] [dict get $case sel1v] [dict get $case sel2v]}]
} -result {3 {1.2 0.95 0.7} {0 0 1} {{1 1 0} {0 1 1} {0 0 0}}}

test wake-cases-none {a deck without cases fails} -body {
    wake_cases {{alterparam vin_sel=1.2}}
} -returnCodes error -result {the wake deck holds no cases}

test wake-cases-empty-run {a run without alterparam lines fails} -body {
    wake_cases {run}
} -returnCodes error -result {the wake deck runs a case without alterparam lines}

test wake-setting {the settle band and window of benches/wake.sp} -body {
    set lines [logical_lines benches/wake.sp]
    list [wake_setting $lines settle_band] [wake_setting $lines settle_window]
} -result {2m 200n}

test wake-setting-unequal {cases with unequal bands fail, in both orders} -body {
    list [catch {wake_setting {{let settle_band = 2m} {let settle_band = 3m}} settle_band} one] $one \
        [catch {wake_setting {{let settle_band = 3m} {let settle_band = 2m}} settle_band} two] $two
} -result {1 {the wake deck sets settle_band to '2m, 3m'} 1 {the wake deck sets settle_band to '2m, 3m'}}

test case-line {element and nodes renamed, parameters written in} -body {
    list [case_line {vs3 s3 0 {ternary_fcn(sel0v==1 && sel1v==1, vin_sel, 0.90)}} 2 {vin_sel 1.2 sel0v 1 sel1v 0} {s3}] \
        [case_line {spre pre pad pre_ctl 0 precharge} 3 {} {pre pad}]
} -result {{vs3_c2 s3_c2 0 {ternary_fcn(1==1 && 0==1, 1.2, 0.90)}} {spre_c3 pre_c3 pad_c3 pre_ctl 0 precharge}}

test element-count {an element defined twice or not at all fails} -body {
    list [catch {element {{vs0 a 0 1} {VS0 b 0 2}} vs0} one] $one [catch {element {{vs1 a 0 1}} vs0} two] $two \
        [element {{vs1 a 0 1} {vs0 b 0 2}} vs0]
} -result {1 {2 lines define vs0} 1 {0 lines define vs0} {vs0 b 0 2}}

# loop gain from the AC table: A = wu / (s (1 + s / p2)) written as its unity-gain transfer
proc loop_rows {unity pole {skip_1mhz 0}} {
    set rows {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10.0 * pow(10, $k / 20.0)}]
        if {$skip_1mhz && $k == 100} {
            continue
        }
        # A = unity / (j f (1 + j f / pole)) = unity / (-f^2 / pole + j f)
        set a [model::cdiv [list $unity 0.0] [list [expr {-$f * $f / $pole}] $f]]
        set h [model::cdiv $a [list [expr {1.0 + [lindex $a 0]}] [lindex $a 1]]]
        lappend rows [list $f 1.0 0.0 $f 1.0 0.0 $f 1.0 0.0 $f {*}$h $f {*}$h]
    }
    return $rows
}

proc unity_crossing {unity pole} {
    # |A| = 1: f^2 (1 + f^2 / pole^2) = unity^2, a quadratic in f^2
    set x [expr {(-1.0 + sqrt(1.0 + 4.0 * $unity * $unity / ($pole * $pole))) * $pole * $pole / 2.0}]
    return [expr {sqrt($x)}]
}

test loop-known {30 MHz unity line, second pole at 100 MHz} -body {
    set figures [model::loop_figures [loop_rows 30e6 100e6]]
    set crossing [unity_crossing 30e6 100e6]
    list [near [dict get $figures a_1mhz] [expr {30.0 / hypot(1.0, 0.01)}] 0.001] \
        [near [dict get $figures crossing] $crossing 0.01] \
        [expr {abs([dict get $figures margin] - (90 - atan($crossing / 100e6) * 180 / acos(-1))) < 0.5}]
} -result {1 1 1}

test loop-other {60 MHz unity line, second pole at 50 MHz: half the margin's headroom} -body {
    set figures [model::loop_figures [loop_rows 60e6 50e6]]
    set crossing [unity_crossing 60e6 50e6]
    list [near [dict get $figures crossing] $crossing 0.01] \
        [expr {abs([dict get $figures margin] - (90 - atan($crossing / 50e6) * 180 / acos(-1))) < 0.5}] \
        [expr {[dict get $figures margin] < 50}]
} -result {1 1 1}

test loop-no-1mhz {a sweep without the 1 MHz point fails} -body {
    model::loop_figures [loop_rows 30e6 100e6 1]
} -returnCodes error -result {the loop gain crosses unity below 1 MHz}

test loop-never-crosses {a loop gain that stays above unity fails} -body {
    model::loop_figures [lrange [loop_rows 30e6 100e6] 0 100]
} -returnCodes error -result {the loop gain never falls through unity}

# slope of one signal against another in a window
test window-slope {slope 20 inside the window, the points outside left out} -body {
    model::window_slope {0 1 2 3 4 5} {0 1 2 3 4 5} {9 20 40 60 80 0} 1 4
} -result 20.0

test window-slope-empty {fewer than three points fail} -body {
    model::window_slope {0 1 2 3} {0 1 2 3} {0 1 2 3} 2.5 3
} -returnCodes error -result {no spread of x between 2.5 and 3}

# sink current after an edge: logistic rise, then the window's step and RB's recovery
proc sink_rows {t_half tau rest edge {step_at 0} {step 0} {tau_gate 100e-9}} {
    set times {}
    set currents {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 0.5e-9}]
        lappend times $t
        if {$t <= $edge} {
            lappend currents 0.0
            continue
        }
        set current [expr {$rest / (1 + exp(($t_half - ($t - $edge)) / $tau))}]
        # a step that falls linearly over 10 ns and then decays
        set since [expr {$t - $edge - $step_at}]
        if {$step_at > 0 && $since > 0} {
            set share [expr {$since < 10e-9 ? $since / 10e-9 : exp(-($since - 10e-9) / $tau_gate)}]
            set current [expr {$current * exp($step * $share)}]
        }
        lappend currents $current
    }
    return [list $times $currents]
}

test sink-known {half at 120 ns, tau 20 ns, 190 uA} -body {
    lassign [sink_rows 120e-9 20e-9 190e-6 20e-9] times currents
    set curve [model::sink_curve $times $currents 20e-9]
    list [near [dict get $curve t_half] 120e-9 0.01] [near [dict get $curve tau] 20e-9 0.01] \
        [near [dict get $curve rest] 190e-6 0.0001]
} -result {1 1 1}

test sink-other {half at 60 ns, tau 40 ns, 95 uA} -body {
    lassign [sink_rows 60e-9 40e-9 95e-6 20e-9] times currents
    set curve [model::sink_curve $times $currents 20e-9]
    list [near [dict get $curve t_half] 60e-9 0.01] [near [dict get $curve tau] 40e-9 0.01] \
        [near [dict get $curve rest] 95e-6 0.0001]
} -result {1 1 1}

test sink-flat {a current that never rises fails} -body {
    model::sink_curve {0 1e-7 2e-7 3e-7} {1e-4 1e-4 1e-4 1e-4} 0
} -returnCodes error -result {the sink current never rises through 20 to 90 % of its rest value}

test sink-negative {a current of the wrong sign fails} -body {
    model::sink_curve {0 1e-7 2e-7 3e-7} {0 -1e-4 -2e-4 -2e-4} 0
} -returnCodes error -match glob -result {rest current * is not positive}

test window-step-known {a 3 % step 350 ns after the edge, back with 200 ns} -body {
    lassign [sink_rows 120e-9 20e-9 190e-6 20e-9 350e-9 -0.03 200e-9] times currents
    set step [model::window_step $times $currents 20e-9 190e-6 5e-9 1.5e-6]
    list [near [dict get $step time] 355e-9 0.01] [near [dict get $step step] -0.03 0.02] \
        [near [dict get $step tau] 200e-9 0.03]
} -result {1 1 1}

test window-step-other {a 1 % step 250 ns after the edge, back with 80 ns} -body {
    lassign [sink_rows 60e-9 20e-9 190e-6 20e-9 250e-9 -0.01 80e-9] times currents
    set step [model::window_step $times $currents 20e-9 190e-6 5e-9 1.5e-6]
    list [near [dict get $step time] 255e-9 0.01] [near [dict get $step step] -0.01 0.02] \
        [near [dict get $step tau] 80e-9 0.03]
} -result {1 1 1}

test window-step-none {a current without a step fails} -body {
    lassign [sink_rows 120e-9 20e-9 190e-6 20e-9] times currents
    model::window_step $times $currents 20e-9 190e-6 5e-9 1.5e-6
} -returnCodes error -result {the sink current shows no step down after it has settled}

test window-step-up {a step up is no window's end, and fails} -body {
    lassign [sink_rows 120e-9 20e-9 190e-6 20e-9 350e-9 0.03 200e-9] times currents
    model::window_step $times $currents 20e-9 190e-6 5e-9 1.5e-6
} -returnCodes error -result {the sink current's lowest point after the step lies above its rest value}

test window-step-never-biased {a current that never reaches 95 % of rest fails} -body {
    lassign [sink_rows 120e-9 20e-9 190e-6 20e-9] times currents
    model::window_step $times $currents 20e-9 400e-6 5e-9 1.5e-6
} -returnCodes error -result {the sink current never reaches 95 % of its rest value}

# a sharper dip after the window's step, as chan_en's load on the ibias pin gives: 5 % over
# 1 ns, back within 1 ns
proc with_glitch {times currents at} {
    lmap t $times current $currents {
        set since [expr {$t - $at}]
        expr {$since > 0 && $since < 2e-9 ? $current * (1 - 0.05 * (1 - abs($since - 1e-9) / 1e-9)) : $current}
    }
}

test window-step-stop {the window's step before stop, a sharper dip after it left out} -body {
    lassign [sink_rows 120e-9 20e-9 190e-6 20e-9 350e-9 -0.03 200e-9] times currents
    set currents [with_glitch $times $currents 1250e-9]
    set before [model::window_step $times $currents 20e-9 190e-6 5e-9 1200e-9]
    set through [model::window_step $times $currents 20e-9 190e-6 5e-9 1.5e-6]
    list [near [dict get $before time] 355e-9 0.01] [near [dict get $before tau] 200e-9 0.03] \
        [expr {[dict get $through time] > 1200e-9}] [expr {[dict get $through tau] < 5e-9}]
} -result {1 1 1 1}

test window-step-stop-early {a stop at the edge fails} -body {
    lassign [sink_rows 120e-9 20e-9 190e-6 20e-9 350e-9 -0.03 200e-9] times currents
    model::window_step $times $currents 20e-9 190e-6 5e-9 20e-9
} -returnCodes error -result {stop 2e-08 s is not after the edge}

test window-step-stop-soon {a stop before the step fails} -body {
    lassign [sink_rows 120e-9 20e-9 190e-6 20e-9 350e-9 -0.03 200e-9] times currents
    model::window_step $times $currents 20e-9 190e-6 5e-9 300e-9
} -returnCodes error -result {the sink current shows no step down after it has settled}

# time-weighted settling after an edge
proc settle_rows {edge final size tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [expr {$t < $edge ? $final + $size : $final + $size * exp(-($t - $edge) / $tau)}]
    }
    return [list $times $values]
}

# the integral of t A exp(-t / tau) over the span, over the span squared
proc settle_expected {size tau span} {
    set x [expr {$span / $tau}]
    return [expr {abs($size) * $tau * $tau * (1 - exp(-$x) * (1 + $x)) / ($span * $span)}]
}

test settle-weight-known {10 mV decaying with 10 ns, and 30 ns, over 150 ns} -body {
    lassign [settle_rows 50e-9 1.2 10e-3 10e-9] times fast
    lassign [settle_rows 50e-9 1.2 10e-3 30e-9] times slow
    list [near [model::settle_weight $times $fast 50e-9 150e-9 300e-9 400e-9] [settle_expected 10e-3 10e-9 150e-9] 0.01] \
        [near [model::settle_weight $times $slow 50e-9 150e-9 300e-9 400e-9] [settle_expected 10e-3 30e-9 150e-9] 0.01]
} -result {1 1}

test settle-weight-sign {a settling from below weighs as much as one from above} -body {
    lassign [settle_rows 50e-9 0.7 -10e-3 10e-9] times values
    near [model::settle_weight $times $values 50e-9 150e-9 300e-9 400e-9] [settle_expected 10e-3 10e-9 150e-9] 0.01
} -result 1

test settle-weight-outside {a span past the run fails} -body {
    lassign [settle_rows 50e-9 1.2 10e-3 10e-9] times values
    model::settle_weight $times $values 300e-9 150e-9 300e-9 400e-9
} -returnCodes error -match glob -result {settling window * lies outside the run}

# the first stage's finite gain from a loaded operating point
test first-gain-known {0.77 mV down for 92 uA on 191 uA at 0.3 V of overdrive} -body {
    set move [expr {0.3 * (sqrt(1.0 + 92e-6 / 191e-6) - 1.0)}]
    list [near [model::first_gain -0.77e-3 92e-6 191e-6 0.3] [expr {$move / 0.77e-3}] 1e-9] \
        [near [model::first_gain -0.77e-3 92e-6 191e-6 0.15] [expr {$move / 0.77e-3 / 2}] 1e-9] \
        [near [model::first_gain -1.54e-3 92e-6 191e-6 0.3] [expr {$move / 1.54e-3}] 1e-9]
} -result {1 1 1}

test first-gain-wrong-sign {an error that moves up under load fails} -body {
    model::first_gain 0.77e-3 92e-6 191e-6 0.3
} -returnCodes error -match glob -result {the input error moves by * V under load, not down}

test first-gain-no-load {a load of no current fails} -body {
    model::first_gain -0.77e-3 0 191e-6 0.3
} -returnCodes error -match glob -result {load * must be positive}

# one falling step, and the wake's half-level crossing
proc ramp_rows {start from to rate} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        set value [expr {$from + ($to > $from ? 1 : -1) * $rate * max(0, $t - $start)}]
        lappend values [expr {$to > $from ? min($value, $to) : max($value, $to)}]
    }
    return [list $times $values]
}

test fall-known {10 V/us and 5 V/us falls from 1.2 to 0.7 V} -body {
    lassign [ramp_rows 900e-9 1.2 0.7 10e6] times fast
    lassign [ramp_rows 900e-9 1.2 0.7 5e6] times slow
    list [near [model::fall_slope $times $fast 790e-9 1090e-9] 10e6 0.01] \
        [near [model::fall_slope $times $slow 790e-9 1090e-9] 5e6 0.01]
} -result {1 1}

test fall-rising {a rising step fails} -body {
    lassign [ramp_rows 900e-9 0.7 1.2 10e6] times values
    model::fall_slope $times $values 790e-9 1090e-9
} -returnCodes error -match glob -result {the low level * is not below the high level *}

test wake-rise {0 to 0.7 V at 5 V/us from 100 ns, and at 10 V/us after a bump to 0.3 V} -body {
    lassign [ramp_rows 100e-9 0.0 0.7 5e6] times values
    lassign [model::wake_rise $times $values 20e-9 900e-9 1000e-9] onset slope
    set bumped [lmap t $times value [lindex [ramp_rows 200e-9 0.0 0.7 10e6] 1] {
        expr {$t < 100e-9 ? 0.3 * sin(acos(-1) * $t / 100e-9) : $value}
    }]
    lassign [model::wake_rise $times $bumped 20e-9 900e-9 1000e-9] bumped_onset bumped_slope
    list [near $onset 150e-9 0.01] [near $slope 5e6 0.01] [near $bumped_onset 215e-9 0.01] \
        [near $bumped_slope 10e6 0.01]
} -result {1 1 1 1}

test wake-rise-flat {a level window ahead of the wake fails} -body {
    lassign [ramp_rows 100e-9 0.0 0.7 5e6] times values
    model::wake_rise $times $values 20e-9 20e-9 90e-9
} -returnCodes error -match glob -result {settled level * is not positive}

test wake-rise-falling {a wake that comes down to its level never rises through it, and fails} -body {
    lassign [ramp_rows 100e-9 1.2 0.7 5e6] times values
    model::wake_rise $times $values 20e-9 900e-9 1000e-9
} -returnCodes error -match glob -result {no rise crossing of *}

test dip-known {a 0.1 V dip 10 ns after the edge, and a 0.2 V one, below a 1.2 V level} -body {
    set times {}
    set small {}
    set large {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        set bump [expr {$t < 100e-9 ? 0.0 : exp(-pow(($t - 110e-9) / 5e-9, 2))}]
        lappend small [expr {1.2 - 0.1 * $bump}]
        lappend large [expr {1.2 - 0.2 * $bump}]
    }
    list [near [model::dip $times $small 100e-9 40e-9] 0.1 0.01] [near [model::dip $times $large 100e-9 40e-9] 0.2 0.01] \
        [expr {abs([model::dip $times $large 150e-9 40e-9]) < 1e-3}]
} -result {1 1 1}

test dip-outside {a window ahead of the run fails} -body {
    model::dip {0 1e-9 2e-9} {1 1 1} 5e-9 1e-9
} -returnCodes error -match glob -result {window * lies outside the run}

# switch ramps: a conductance that rises over two straight lines, 0 at rise_from, half
# at middle and full at rise_to, with an early negative kick; and one that falls back
proc ramp_conductance {full rise_from middle rise_to {fall_from 1} {fall_to 1}} {
    set times {}
    set values {}
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t <= $rise_from} {
            set share 0.0
        } elseif {$t <= $middle} {
            set share [expr {0.5 * ($t - $rise_from) / ($middle - $rise_from)}]
        } else {
            set share [expr {min(1.0, 0.5 + 0.5 * ($t - $middle) / ($rise_to - $middle))}]
        }
        if {$t > $fall_from} {
            set share [expr {max(0.0, 1.0 - ($t - $fall_from) / ($fall_to - $fall_from))}]
        }
        if {$t >= 110e-9 && $t <= 120e-9} {
            set share -0.05
        }
        lappend times $t
        lappend values [expr {$full * $share}]
    }
    return [list $times $values]
}

test closing-known {half at 100 ns from the edge, 40 ns from 10 %, 80 ns to 90 %} -body {
    lassign [ramp_conductance 1e-4 150e-9 200e-9 300e-9] times values
    set result [model::closing $times $values 100e-9 400e-9 500e-9]
    list [near [dict get $result full] 1e-4 1e-6] [near [dict get $result close] 100e-9 0.01] \
        [near [dict get $result lead] 40e-9 0.01] [near [dict get $result tail] 80e-9 0.01]
} -result {1 1 1 1}

test closing-swapped {the same with 80 ns from 10 % and 40 ns to 90 %} -body {
    lassign [ramp_conductance 1e-4 100e-9 200e-9 250e-9] times values
    set result [model::closing $times $values 100e-9 400e-9 500e-9]
    list [near [dict get $result close] 100e-9 0.01] [near [dict get $result lead] 80e-9 0.01] \
        [near [dict get $result tail] 40e-9 0.01]
} -result {1 1 1}

test closing-to-full {a full conductance twice the plateau is never reached, and fails} -body {
    lassign [ramp_conductance 1e-4 150e-9 200e-9 300e-9] times values
    model::closing_to $times $values 100e-9 2e-4
} -returnCodes error -match glob -result {no rise crossing of *}

test closing-negative {a plateau of the wrong sign fails} -body {
    lassign [ramp_conductance -1e-4 150e-9 200e-9 300e-9] times values
    model::closing $times $values 100e-9 400e-9 500e-9
} -returnCodes error -match glob -result {full conductance * is not positive}

proc logistic_conductance {full middle lead tail} {
    set times {}
    set values {}
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 1e-9}]
        set width [expr {$t < $middle ? $lead : $tail}]
        lappend times $t
        lappend values [expr {$full * 0.5 * (1 + tanh(0.5 * log(9.0) * ($t - $middle) / $width))}]
    }
    return [list $times $values]
}

test closing-top-known {a logistic half at 300 ns, 20 ns from 10 % and 60 ns to 90 %, read to 75 %} -body {
    lassign [logistic_conductance 1e-3 300e-9 20e-9 60e-9] times values
    set result [model::closing_to $times $values 100e-9 1e-3 0.75]
    list [near [dict get $result close] 200e-9 0.01] [near [dict get $result lead] 20e-9 0.02] \
        [near [dict get $result tail] 60e-9 0.02]
} -result {1 1 1}

test closing-top-swapped {the same with 60 ns from 10 % and 20 ns to 90 %} -body {
    lassign [logistic_conductance 1e-3 300e-9 60e-9 20e-9] times values
    set result [model::closing_to $times $values 100e-9 1e-3 0.75]
    list [near [dict get $result lead] 60e-9 0.02] [near [dict get $result tail] 20e-9 0.02]
} -result {1 1}

test closing-top-range {a top share at or below half fails} -body {
    lassign [logistic_conductance 1e-3 300e-9 20e-9 60e-9] times values
    model::closing_to $times $values 100e-9 1e-3 0.5
} -returnCodes error -result {the top share must lie between 0.5 and 1, not 0.5}

test opening-known {a fall from full at 600 ns to nothing at 700 ns: half 50 ns after an edge at 600 ns} -body {
    lassign [ramp_conductance 1e-4 150e-9 200e-9 300e-9 600e-9 700e-9] times values
    near [model::opening $times $values 600e-9 1e-4] 50e-9 0.01
} -result 1

test opening-none {a switch that never opens fails} -body {
    lassign [ramp_conductance 1e-4 150e-9 200e-9 300e-9] times values
    model::opening $times $values 600e-9 1e-4
} -returnCodes error -match glob -result {no fall crossing of *}

test conductance-known {2 uA across 0.2 V and -1 uA across -0.05 V} -body {
    lmap value [model::conductance {2e-6 -1e-6} {0.2 -0.05}] {format %.3g $value}
} -result {1e-05 2e-05}

test conductance-no-voltage {a switch with almost nothing across it fails} -body {
    model::conductance {2e-6 1e-9} {0.2 1e-5}
} -returnCodes error -match glob -result {the switch holds only 1e-05 V*}

test rows-within {rows inside a window, and an empty window fails} -body {
    set rows {{0 1} {1e-9 2} {2e-9 3} {3e-9 4}}
    list [model::rows_within $rows 1e-9 2e-9] [catch {model::rows_within $rows 5e-9 6e-9}]
} -result {{{1e-9 2} {2e-9 3}} 1}

# the two intervals of a read: exponential settling with known time constants
proc read_rows {supply bias out end bufout tau_bufout pad_start pad tau_pad} {
    set rows {}
    for {set i 0} {$i <= int($end / 0.5e-9)} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set b [expr {$t < $bias ? 0.0 : $supply}]
        set o [expr {$t < $out ? 0.0 : $supply}]
        set v [expr {$t < $bias ? 0.0 : $bufout * (1 - exp(-($t - $bias) / $tau_bufout))}]
        set p [expr {$t < $out ? $pad_start : $pad + ($pad_start - $pad) * exp(-($t - $out) / $tau_pad)}]
        lappend rows [list $t $b $t $o $t $v $t $p]
    }
    return $rows
}

test intervals-known {bufout 1.2 V with 40 ns, pad from 0 V with 10 ns: tau ln(step / 2 mV)} -body {
    set result [model::intervals [read_rows 1.8 100e-9 750e-9 2000e-9 1.2 40e-9 0.0 1.2 10e-9] 1.8 2e-3 200e-9]
    list [near [dict get $result bufout] [expr {40e-9 * log(600)}] 0.01] \
        [near [dict get $result pad] [expr {10e-9 * log(600)}] 0.01] \
        [expr {abs([dict get $result pad_start]) < 1e-6}]
} -result {1 1 1}

test intervals-swapped {bufout with 20 ns, pad from 1.8 V down to 0.7 V with 20 ns} -body {
    set result [model::intervals [read_rows 1.8 100e-9 750e-9 2000e-9 0.7 20e-9 1.8 0.7 20e-9] 1.8 2e-3 200e-9]
    list [near [dict get $result bufout] [expr {20e-9 * log(350)}] 0.01] \
        [near [dict get $result pad] [expr {20e-9 * log(550)}] 0.01] \
        [near [dict get $result pad_start] 1.8 1e-6]
} -result {1 1 1}

test intervals-late-bufout {a bufout still settling at out_en fails} -body {
    model::intervals [read_rows 1.8 100e-9 750e-9 2000e-9 1.2 200e-9 0.0 1.2 10e-9] 1.8 2e-3 200e-9
} -returnCodes error -result {bufout is still outside its band within 55 ns of out_en}

test intervals-late-pad {a pad still settling in the final window fails} -body {
    model::intervals [read_rows 1.8 100e-9 750e-9 2000e-9 1.2 40e-9 0.0 1.2 200e-9] 1.8 2e-3 200e-9
} -returnCodes error -match glob -result {the pad is still outside its band in the last *}

test intervals-order {out_en ahead of bias_en fails} -body {
    model::intervals [read_rows 1.8 750e-9 100e-9 2000e-9 1.2 40e-9 0.0 1.2 10e-9] 1.8 2e-3 200e-9
} -returnCodes error -result {out_en rises before bias_en}

test intervals-garbled {a file with a garbled number fails} -body {
    model::read_columns [case model_intervals_garbled.txt] 8
} -returnCodes error -match glob -result {*'0.x' is not a number}

# SPICE numbers
test spice-number {suffixes, exponents and case} -body {
    list [near [model::spice_number 2m] 2e-3 1e-12] [near [model::spice_number 200n] 2e-7 1e-12] \
        [near [model::spice_number 1.5MEG] 1.5e6 1e-12] [near [model::spice_number 10p] 1e-11 1e-12] \
        [near [model::spice_number 3e-3] 3e-3 1e-12] [near [model::spice_number 4k] 4e3 1e-12]
} -result {1 1 1 1 1 1}

test spice-number-garbled {a garbled number fails} -body {
    model::spice_number 2x
} -returnCodes error -result {'2x' is not a SPICE number}

# the fit's solver and its quasi-Newton steps
test solve-linear {a 3 by 3 system that needs a row swap} -body {
    lmap x [solve_linear {{0 2 1} {1 1 1} {2 1 3}} {7 6 13}] {format %.6f $x}
} -result {1.000000 2.000000 3.000000}

test solve-singular {a singular system fails} -body {
    solve_linear {{1 2} {2 4}} {1 2}
} -returnCodes error -result {singular system}

proc product_ratio {values} {
    dict with values {}
    return [dict create product [expr {$first * $second}] ratio [expr {$first / $second}]]
}

test fit-known {first times second 6, first over second 1.5: first 3, second 2} -body {
    lassign [least_squares_fit product_ratio {first 1.0 log second 1.0 log} \
        {product 0.001 relative ratio 0.001 relative} {product 6.0 ratio 1.5} 30] values misses runs
    list [near [dict get $values first] 3.0 0.002] [near [dict get $values second] 2.0 0.002] \
        [expr {max(abs([lindex $misses 0]), abs([lindex $misses 1])) <= 1.0}]
} -result {1 1 1}

test fit-swapped {product 2 and ratio 3: first sqrt(6), second sqrt(2/3)} -body {
    lassign [least_squares_fit product_ratio {first 1.0 log second 1.0 log} \
        {product 0.001 relative ratio 0.001 relative} {product 2.0 ratio 3.0} 30] values misses runs
    list [near [dict get $values first] [expr {sqrt(6.0)}] 0.002] [near [dict get $values second] [expr {sqrt(2.0 / 3.0)}] 0.002]
} -result {1 1}

test fit-signed {a parameter of either sign: first plus second 1, first minus second -5} -body {
    proc sum_difference {values} {
        dict with values {}
        return [dict create sum [expr {$first + $second}] difference [expr {$first - $second}]]
    }
    lassign [least_squares_fit sum_difference {first 0.0 linear second 0.0 linear} \
        {sum 0.001 absolute difference 0.001 absolute} {sum 1.0 difference -5.0} 30] values misses runs
    list [expr {abs([dict get $values first] + 2.0) < 0.002}] [expr {abs([dict get $values second] - 3.0) < 0.002}]
} -result {1 1}

test fit-more-figures {one parameter, two figures that want 2 and 4 of it, with 0.01 and 0.03 of tolerance} -body {
    proc twice {values} {
        set first [dict get $values first]
        return [dict create low $first high $first]
    }
    lassign [least_squares_fit twice {first 1.0 linear} {low 0.01 absolute high 0.03 absolute} \
        {low 2.0 high 4.0} 30] values misses runs
    # the weighted mean, (2 / 1 + 4 / 9) / (1 / 1 + 1 / 9), and not the plain one
    list [expr {abs([dict get $values first] - 2.2) < 0.001}] [expr {abs([lindex $misses 0] - 20.0) < 0.1}] \
        [expr {abs([lindex $misses 1] + 60.0) < 0.1}]
} -result {1 1 1}

test fit-failed-runs {model runs that fail above 1.2 are refused, and the fit goes on below} -body {
    proc bounded {values} {
        set first [dict get $values first]
        if {$first > 1.2} {
            error "no figures above 1.2"
        }
        return [dict create square [expr {$first * $first}]]
    }
    lassign [least_squares_fit bounded {first 1.0 log} {square 0.001 relative} {square 0.25} 40] values misses runs
    near [dict get $values first] 0.5 0.002
} -result 1

test fit-too-few-figures {fewer figures than parameters fail} -body {
    least_squares_fit product_ratio {first 1.0 log second 1.0 log} {product 0.001 relative} {product 1.0} 12
} -returnCodes error -result {1 figures cannot fit 2 parameters}

test fit-space {a space other than log or linear fails} -body {
    least_squares_fit product_ratio {first 1.0 loose} {product 0.001 relative} {product 1.0} 12
} -returnCodes error -result {first: space must be log or linear, not loose}

test fit-kind {a tolerance other than relative or absolute fails} -body {
    least_squares_fit product_ratio {first 1.0 log} {product 0.001 percent} {product 1.0} 12
} -returnCodes error -result {product: tolerance must be relative or absolute, not percent}

test fit-out-of-reach {a target below every value gives the nearest, with its miss} -body {
    proc squared {values} {
        return [dict create square [expr {[dict get $values first] ** 2 + 1.0}]]
    }
    lassign [least_squares_fit squared {first 1.0 log} {square 0.001 relative} {square 0.5} 40] values misses runs
    list [expr {[dict get $values first] < 0.3}] [expr {[lindex $misses 0] > 1.0}] [expr {$runs <= 40}]
} -result {1 1 1}

test fit-missing-figure {a figure that the runs do not give fails} -body {
    least_squares_fit product_ratio {first 1.0 log second 1.0 log} \
        {power 0.001 relative ratio 0.001 relative} {power 2.0 ratio 1.0} 12
} -returnCodes error -result {key "power" not known in dictionary}

# the bench outside signoff
test bench-no-signoff {the bench fails without signoff's header and netlist} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set code [catch {exec tclsh benches/model.tcl 2>@1} output]
    array set env $saved
    list $code [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

test intervals-no-signoff {the intervals bench fails without signoff's header and netlist} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set code [catch {exec tclsh benches/model_intervals.tcl 2>@1} output]
    array set env $saved
    list $code [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

test intervals-no-load {the intervals bench fails without a pad load} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set env($name) benches/wake.sp
    }
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set env(SIGNOFF_VDD) 1.8
    set code [catch {exec tclsh benches/model_intervals.tcl 2>@1} output]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    list $code [string match "*SIGNOFF_CPAD is not set*" $output]
} -result {1 1}

cleanupTests
