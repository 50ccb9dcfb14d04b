# Bench measurements against signals with known answers

package require tcltest
namespace import ::tcltest::*

# Runs a case deck in ngspice from the project root; returns a dict of printed figures and the errors.
proc run_case {name} {
    set deck [file join tests cases $name.sp]
    if {![file exists $deck]} {
        error "missing case deck $deck"
    }
    set output [exec ngspice -b $deck 2>@1]
    set figures {}
    set errors {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
        if {[regexp {Error|ERROR|failed} $line]} {
            lappend errors $line
        }
    }
    return [dict create figures $figures errors $errors]
}

proc figure {result name} {
    if {![dict exists $result figures $name]} {
        error "figure $name not printed; errors: [dict get $result errors]"
    }
    return [dict get $result figures $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# settle time
test settle-rise {last exit on a rising edge with overshoot} -body {
    set result [run_case measure_settle_rise]
    list [llength [dict get $result errors]] \
        [near [figure $result settle_time] 410e-9 2e-9] \
        [near [figure $result settle_final] 1.0 1e-4]
} -result {0 1 1}

test settle-fall {last exit on a falling edge with undershoot} -body {
    set result [run_case measure_settle_fall]
    list [llength [dict get $result errors]] \
        [near [figure $result settle_time] 430e-9 2e-9]
} -result {0 1}

test settle-flat {a signal that never leaves the band gives no figure} -body {
    set result [run_case measure_settle_flat]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures settle_time]
} -result {1 0}

test settle-late {a last exit inside the final window gives no figure} -body {
    set result [run_case measure_settle_late]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures settle_time]
} -result {1 0}

test settle-missing {a missing band gives no figure} -body {
    set result [run_case measure_settle_missing]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures settle_time]
} -result {1 0}

# worst of a set
test worst-orders {largest and largest magnitude, in both orders} -body {
    set result [run_case measure_worst]
    list [llength [dict get $result errors]] \
        [near [figure $result first_max] 2e-3 1e-9] \
        [near [figure $result first_signed] -3e-3 1e-9] \
        [near [figure $result second_max] 3e-3 1e-9] \
        [near [figure $result second_signed] 3e-3 1e-9] \
        [near [figure $result third_max] 2e-3 1e-9] \
        [near [figure $result third_signed] 2e-3 1e-9]
} -result {0 1 1 1 1 1 1}

# pad error of reads
test reads-errors {signed errors of two reads and the largest magnitude} -body {
    set result [run_case measure_reads]
    list [llength [dict get $result errors]] \
        [near [figure $result first_error] -1e-3 1e-5] \
        [near [figure $result second_error] 3e-3 1e-5] \
        [near [figure $result max_error] 3e-3 1e-5]
} -result {0 1 1 1}

test reads-swapped {the larger error first} -body {
    set result [run_case measure_reads_swapped]
    list [llength [dict get $result errors]] \
        [near [figure $result first_error] -3e-3 1e-5] \
        [near [figure $result second_error] 1e-3 1e-5] \
        [near [figure $result max_error] 3e-3 1e-5]
} -result {0 1 1 1}

test reads-missing {a read without ready can never pass} -body {
    set result [run_case measure_reads_missing]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [expr {[figure $result max_error] >= 1.0}]
} -result {1 1}

# input-pin disturbance of reads
test disturb-reads {excursions and charge of two reads, the larger wake and charge second} -body {
    set result [run_case measure_disturb]
    list [llength [dict get $result errors]] \
        [near [figure $result first_wake] -20e-3 0.1e-3] \
        [near [figure $result second_wake] 80e-3 0.1e-3] \
        [near [figure $result first_shutdown] 30e-3 0.1e-3] \
        [near [figure $result second_shutdown] -10e-3 0.1e-3] \
        [near [figure $result first_charge] -0.132e-12 1e-15] \
        [near [figure $result second_charge] -0.721e-12 1e-15] \
        [near [figure $result wake_worst] 80e-3 0.1e-3] \
        [near [figure $result shutdown_worst] 30e-3 0.1e-3] \
        [near [figure $result charge_worst] -0.721e-12 1e-15]
} -result {0 1 1 1 1 1 1 1 1 1}

test disturb-swapped {the larger wake and charge first, negative worst excursions} -body {
    set result [run_case measure_disturb_swapped]
    list [llength [dict get $result errors]] \
        [near [figure $result first_wake] -60e-3 0.1e-3] \
        [near [figure $result second_wake] 20e-3 0.1e-3] \
        [near [figure $result first_shutdown] 10e-3 0.1e-3] \
        [near [figure $result second_shutdown] -40e-3 0.1e-3] \
        [near [figure $result first_charge] 0.752e-12 1e-15] \
        [near [figure $result second_charge] -0.157e-12 1e-15] \
        [near [figure $result wake_worst] -60e-3 0.1e-3] \
        [near [figure $result shutdown_worst] -40e-3 0.1e-3] \
        [near [figure $result charge_worst] 0.752e-12 1e-15]
} -result {0 1 1 1 1 1 1 1 1 1}

test disturb-missing-ready {a read without ready gives no worst figures} -body {
    set result [run_case measure_disturb_missing]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures wake_worst] \
        [dict exists $result figures shutdown_worst] \
        [dict exists $result figures charge_worst]
} -result {1 0 0 0}

test disturb-short {a window past the end of the simulation gives no worst figures} -body {
    set result [run_case measure_disturb_short]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures wake_worst] \
        [dict exists $result figures shutdown_worst] \
        [dict exists $result figures charge_worst]
} -result {1 0 0 0}

# energy of reads
test energy-reads {0.90 and 1.08 nJ above a 180 uW floor, the larger second} -body {
    set result [run_case measure_energy]
    list [llength [dict get $result errors]] \
        [near [figure $result floor] 180e-6 0.5e-6] \
        [near [figure $result first_energy] 0.90e-9 0.005e-9] \
        [near [figure $result second_energy] 1.08e-9 0.005e-9] \
        [near [figure $result worst_energy] 1.08e-9 0.005e-9]
} -result {0 1 1 1 1}

test energy-swapped {the larger read first} -body {
    set result [run_case measure_energy_swapped]
    list [llength [dict get $result errors]] \
        [near [figure $result first_energy] 1.08e-9 0.005e-9] \
        [near [figure $result second_energy] 0.90e-9 0.005e-9] \
        [near [figure $result worst_energy] 1.08e-9 0.005e-9]
} -result {0 1 1 1}

test energy-short {a window past the end of the simulation gives no figure} -body {
    set result [run_case measure_energy_short]
    list [expr {[llength [dict get $result errors]] > 0}] [dict exists $result figures worst_energy]
} -result {1 0}

test energy-overlap {a window into the next read gives no figure} -body {
    set result [run_case measure_energy_overlap]
    list [expr {[llength [dict get $result errors]] > 0}] [dict exists $result figures worst_energy]
} -result {1 0}

test energy-open {a read whose en never falls gives no figure} -body {
    set result [run_case measure_energy_open]
    list [expr {[llength [dict get $result errors]] > 0}] [dict exists $result figures worst_energy]
} -result {1 0}

test energy-floor-in-read {a sleep stretch inside a read gives no figure} -body {
    set result [run_case measure_energy_floor]
    list [expr {[llength [dict get $result errors]] > 0}] [dict exists $result figures worst_energy]
} -result {1 0}

# slope of a step
test slope-edges {10 V/us up and 5 V/us down} -body {
    set result [run_case measure_slope]
    list [llength [dict get $result errors]] \
        [near [figure $result rise] 10e6 0.1e6] \
        [near [figure $result fall] 5e6 0.05e6] \
        [near [figure $result step] 0.5 1e-3]
} -result {0 1 1 1}

test slope-flat {no step gives no figure} -body {
    set result [run_case measure_slope_flat]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures rise] [dict exists $result figures fall]
} -result {1 0 0}

# phase margin
test phase-margin-two-poles {60 dB, poles at 1 kHz and 1 MHz} -body {
    set result [run_case measure_phase_margin]
    list [llength [dict get $result errors]] \
        [near [figure $result pm] 51.9 0.2] \
        [near [figure $result unity] 786e3 5e3] \
        [near [figure $result gain] 60.0 0.01]
} -result {0 1 1 1}

test phase-margin-three-poles {gain margin 26.0 dB at 10 MHz, one crossing} -body {
    set result [run_case measure_phase_margin_three_poles]
    list [llength [dict get $result errors]] \
        [near [figure $result pm] 78.7 0.3] \
        [near [figure $result unity] 990e3 10e3] \
        [near [figure $result margin] 26.0 0.2] \
        [figure $result found] [figure $result crossings]
} -result {0 1 1 1 1 1}

test phase-margin-two-crossings {a loop that crosses unity three times gives no figure} -body {
    set result [run_case measure_phase_margin_two_crossings]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures pm] [figure $result crossings]
} -result {1 0 3}

test loop-worst-orders {smallest margins and gain, largest crossing count, in both orders} -body {
    set result [run_case measure_loop_worst]
    list [llength [dict get $result errors]] \
        [near [figure $result first_pm] 22.2 0.2] [near [figure $result second_pm] 22.2 0.2] \
        [near [figure $result first_gm] 6.2 0.1] [near [figure $result second_gm] 6.2 0.1] \
        [near [figure $result first_gain] 40.0 0.01] [near [figure $result second_gain] 40.0 0.01] \
        [figure $result first_crossings] [figure $result second_crossings]
} -result {0 1 1 1 1 1 1 1 1}

test phase-margin-inverted {an inverted loop gives no figure} -body {
    set result [run_case measure_phase_margin_inverted]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures pm]
} -result {1 0}

test phase-margin-low {a loop below unity gives no figure} -body {
    set result [run_case measure_phase_margin_low]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures pm]
} -result {1 0}

# decoder levels
test levels-worst-later {the larger miss on a later output} -body {
    set result [run_case measure_levels]
    list [llength [dict get $result errors]] [near [figure $result err] 0.10 1e-4]
} -result {0 1}

test levels-worst-first {the larger miss on an earlier output} -body {
    set result [run_case measure_levels_swapped]
    list [llength [dict get $result errors]] [near [figure $result err] 0.10 1e-4]
} -result {0 1}

test levels-crossed {on and on_b exchanged on the selected channel} -body {
    set result [run_case measure_levels_crossed]
    list [llength [dict get $result errors]] [near [figure $result err] 1.0 1e-4]
} -result {0 1}

test levels-missing {an output that is not there can never pass} -body {
    set result [run_case measure_levels_missing]
    list [expr {[llength [dict get $result errors]] > 0}] [expr {[figure $result err] >= 1e3}]
} -result {1 1}

test levels-shunts {shunts checked when asked for, one 20 % off its rail} -body {
    set result [run_case measure_levels_shunts]
    list [llength [dict get $result errors]] [near [figure $result err] 0.20 1e-4]
} -result {0 1}

test levels-shunts-missing {shunts asked for but not there can never pass} -body {
    set result [run_case measure_levels_shunts_missing]
    list [expr {[llength [dict get $result errors]] > 0}] [expr {[figure $result err] >= 1e3}]
} -result {1 1}

# slow edge from a reference
test ramp-edges {70 to 150 ns rising, 60 to 220 ns falling} -body {
    set result [run_case measure_ramp]
    list [llength [dict get $result errors]] \
        [near [figure $result up_start] 70e-9 0.5e-9] [near [figure $result up_end] 150e-9 0.5e-9] \
        [near [figure $result down_start] 60e-9 0.5e-9] [near [figure $result down_end] 220e-9 0.5e-9]
} -result {0 1 1 1 1}

test ramp-wrong-sense {a falling edge measured as a rising one gives no figure} -body {
    set result [run_case measure_ramp_sense]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures start] [dict exists $result figures end]
} -result {1 0 0}

test ramp-far-first {the far level crossed before the near one gives no figure} -body {
    set result [run_case measure_ramp_order]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures start] [dict exists $result figures end]
} -result {1 0 0}

# quiet read of the core
test quiet-read {windows, charge and the other pins of one read, negative peaks larger} -body {
    set result [run_case measure_quiet]
    list [llength [dict get $result errors]] \
        [near [figure $result wake] -20e-3 0.1e-3] \
        [near [figure $result pad] 30e-3 0.1e-3] \
        [near [figure $result shutdown] -15e-3 0.1e-3] \
        [near [figure $result charge] -90e-15 1e-15] \
        [near [figure $result unselected] 4e-3 0.1e-3]
} -result {0 1 1 1 1 1}

test quiet-swapped {positive wake and shutdown peaks larger, the larger other pin first} -body {
    set result [run_case measure_quiet_swapped]
    list [llength [dict get $result errors]] \
        [near [figure $result wake] 25e-3 0.1e-3] \
        [near [figure $result pad] -35e-3 0.1e-3] \
        [near [figure $result shutdown] 18e-3 0.1e-3] \
        [near [figure $result charge] -8e-15 1e-15] \
        [near [figure $result unselected] 6e-3 0.1e-3]
} -result {0 1 1 1 1 1}

test quiet-open {an out_en that never falls gives no window figures} -body {
    set result [run_case measure_quiet_open]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures pad] [dict exists $result figures shutdown]
} -result {1 0 0}

test quiet-channel {a channel that is not one of the eight gives no figures} -body {
    set result [run_case measure_quiet_channel]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures wake] [dict exists $result figures unselected]
} -result {1 0 0}

# delay from a reference
test delay-edges {10 ns after the rise and 20 ns after the fall, follower and inverter} -body {
    set result [run_case measure_delay]
    list [llength [dict get $result errors]] \
        [near [figure $result same_rise] 10e-9 0.2e-9] \
        [near [figure $result same_fall] 20e-9 0.2e-9] \
        [near [figure $result inverted_rise] 10e-9 0.2e-9] \
        [near [figure $result inverted_fall] 20e-9 0.2e-9]
} -result {0 1 1 1 1}

test delay-wrong-sense {an inverter measured as a follower gives no figure} -body {
    set result [run_case measure_delay_wrong_sense]
    list [expr {[llength [dict get $result errors]] > 0}] [dict exists $result figures rise]
} -result {1 0}

test delay-flat {a signal that never moves gives no figure} -body {
    set result [run_case measure_delay_flat]
    list [expr {[llength [dict get $result errors]] > 0}] \
        [dict exists $result figures rise] [dict exists $result figures fall]
} -result {1 0 0}

# supply current at an edge against its settled value
test share-before-edge {400 uA in the cycle before the rise against 500 uA settled} -body {
    set result [run_case measure_share]
    list [llength [dict get $result errors]] \
        [near [figure $result before] 400e-6 0.5e-6] \
        [near [figure $result settled] 500e-6 0.5e-6] \
        [near [figure $result pct] 80.0 0.1]
} -result {0 1 1 1}

test share-over-settled {a cycle above the settled level gives more than 100 %} -body {
    set result [run_case measure_share_high]
    list [llength [dict get $result errors]] [near [figure $result pct] 110.0 0.1]
} -result {0 1}

foreach {name about} {
    sign {a current of the wrong sign}
    no_edge {an edge that never rises}
    early {an edge before one whole cycle}
    cut {a settled stretch past the end of the run}
    partial {a settled stretch of part cycles}
    before_edge {a settled stretch before the edge}
    no_period {a missing clock period}
} {
    test share-$name "$about gives no figure" -body {
        set result [run_case measure_share_$name]
        list [expr {[llength [dict get $result errors]] > 0}] \
            [dict exists $result figures before] [dict exists $result figures settled] \
            [dict exists $result figures pct]
    } -result {1 0 0 0}
}

test missing-deck {a missing case deck fails} -body {
    run_case measure_nothing_here
} -returnCodes error -match glob -result {missing case deck*}

cleanupTests
