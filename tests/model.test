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
    return [model::tran_figures $rows 20.625e-9 1020e-9 400e-6 1200e-9 1500e-9]
}

proc ac_figures {name} {
    return [model::ac_figures [model::read_columns [case $name] 15] 10e3 10e-12]
}

# transient: slews and bias start-up
test step-known {10 V/us up, 5 V/us down, tau 100 ns past a spike at the edge} -body {
    set figures [step_figures model_step.dat]
    list [near [dict get $figures sr_rise] 10e6 0.01] [near [dict get $figures sr_fall] 5e6 0.01] \
        [near [dict get $figures tau_bias] 100e-9 0.01]
} -result {1 1 1}

test step-swapped {5 V/us up, 10 V/us down, tau 200 ns} -body {
    set figures [step_figures model_step_swapped.dat]
    list [near [dict get $figures sr_rise] 5e6 0.01] [near [dict get $figures sr_fall] 10e6 0.01] \
        [near [dict get $figures tau_bias] 200e-9 0.01]
} -result {1 1 1}

test step-never-biased {a supply current that never reaches 63 % fails} -body {
    set rows [model::read_columns [case model_step.dat] 4]
    model::tran_figures $rows 20.625e-9 1020e-9 800e-6 1200e-9 1500e-9
} -returnCodes error -match glob -result {no rise through *}

test step-window-outside {a level window past the run fails} -body {
    set rows [model::read_columns [case model_step.dat] 4]
    model::tran_figures $rows 20.625e-9 1020e-9 400e-6 1200e-9 1850e-9
} -returnCodes error -match glob -result {window * outside the run}

test step-no-step {a signal that does not step up fails} -body {
    set rows [model::read_columns [case model_step.dat] 4]
    model::tran_figures $rows 20.625e-9 1020e-9 400e-6 1500e-9 1200e-9
} -returnCodes error -match glob -result {the high level * is not above the low level *}

# AC: switch, bus, gain, closed-loop pole, output resistance
test ac-known {Ron 20 kOhm, 300 fF, gain 1000, 30 MHz, 350 Ohm} -body {
    set figures [ac_figures model_ac.dat]
    list [near [dict get $figures ron_in] 20e3 0.01] [near [dict get $figures c_bus] 300e-15 0.01] \
        [near [dict get $figures gain] 1000 0.01] [near [dict get $figures f_cl] 30e6 0.02] \
        [near [dict get $figures r_out] 350 0.01]
} -result {1 1 1 1 1}

test ac-other {Ron 5 kOhm, 600 fF, gain 250, 60 MHz, 175 Ohm} -body {
    set figures [ac_figures model_ac_low.dat]
    list [near [dict get $figures ron_in] 5e3 0.01] [near [dict get $figures c_bus] 600e-15 0.01] \
        [near [dict get $figures gain] 250 0.01] [near [dict get $figures f_cl] 60e6 0.02] \
        [near [dict get $figures r_out] 175 0.01]
} -result {1 1 1 1 1}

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

test wake-error-orders {signed errors and the case of largest magnitude, in both orders} -body {
    list [rounded [model::wake_error {1.0 0.9} {0.8 1.0}]] [rounded [model::wake_error {0.9 1.0} {1.0 0.8}]] \
        [rounded [model::wake_error {0.7 1.1 1.0} {1.0 1.0 1.0}]] [rounded [model::wake_error {1.0 1.1 0.7} {1.0 1.0 1.0}]]
} -result {{{25.000 -10.000} 25.000} {{-10.000 25.000} 25.000} {{-30.000 10.000 0.000} -30.000} {{0.000 10.000 -30.000} -30.000}}

test wake-error-missing-case {unequal case counts fail} -body {
    model::wake_error {1.0 0.9} {0.8 1.0 1.0}
} -returnCodes error -result {2 model cases against 3 transistor cases}

test wake-error-garbled {a time that is no number fails} -body {
    model::wake_error {1.0 x} {0.8 1.0}
} -returnCodes error -match glob -result {wake-up times must be positive numbers*}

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

cleanupTests
