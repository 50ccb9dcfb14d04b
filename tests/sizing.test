# gm/ID tables and sizing equations against an ideal square-law device

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing gmid.tcl]

# A sweep that can't be read fails the first test and leaves the others without curves.
set sweep [file join $root tests cases square_law.sweep]
if {[catch {gmid::read_sweep $sweep} curves]} {
    set load_error $curves
    set curves {}
}
set nfet [lmap curve $curves {expr {[dict get $curve device] eq "nfet_01v8_lvt" ? $curve : [continue]}}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Square law with k = 200 uA/V^2 and Vds = 0.5 V: ID/(W/L) = k/2 Vov^2 (1 + Vds/VA0),
# gm/ID = 2/Vov, ID/gds = VA0 + Vds with VA0 = 5 V/um * L.
proc normalised {vov {l 1}} { expr {100e-6 * $vov * $vov * (1 + 0.5 / (5.0 * $l))} }

test square-law-sweep {the square-law sweep reads as eight curves} -body {
    if {[info exists load_error]} { error $load_error }
    llength $curves
} -result 8

test gmid-weak-overdrive {gm/ID at Vov = 0.2 V is 10} -body {
    near [gmid::gmid_at [gmid::curve $nfet nfet_01v8_lvt 1] [normalised 0.2]] 10.0 0.02
} -result 1

test gmid-strong-overdrive {gm/ID at Vov = 0.5 V is 4} -body {
    near [gmid::gmid_at [gmid::curve $nfet nfet_01v8_lvt 2] [normalised 0.5 2]] 4.0 0.02
} -result 1

test gmid-inverse {normalised current for gm/ID = 8 is that of Vov = 0.25 V} -body {
    near [gmid::in_at [gmid::curve $nfet nfet_01v8_lvt 0.5] 8.0] [normalised 0.25 0.5] 0.03
} -result 1

test gmid-vgs {gate voltage at Vov = 0.3 V is 0.7 V} -body {
    near [gmid::vgs_at [gmid::curve $nfet nfet_01v8_lvt 1] [normalised 0.3]] 0.7 0.01
} -result 1

test va-one-micron {Early voltage at L = 1 um is 5.5 V} -body {
    near [gmid::va_at [gmid::curve $nfet nfet_01v8_lvt 1] [normalised 0.3]] 5.5 0.02
} -result 1

test va-against-length {Early voltage grows as 5 V/um with L} -body {
    lmap entry [gmid::va_table $nfet nfet_01v8_lvt [normalised 0.3]] {
        near [lindex $entry 1] [expr {5.0 * [lindex $entry 0] + 0.5}] 0.02
    }
} -result {1 1 1 1}

test length-for-va {7.75 V needs L = 1.45 um, between the swept 1 and 2 um} -body {
    near [gmid::length_for_va $nfet nfet_01v8_lvt [normalised 0.3] 7.75] 1.45 0.02
} -result 1

test length-for-va-reached {a target below the shortest length's VA gives that length} -body {
    gmid::length_for_va $nfet nfet_01v8_lvt [normalised 0.3] 1.0
} -result 0.5

test length-for-va-unreachable {an Early voltage beyond the longest sweep stops the flow} -body {
    gmid::length_for_va $nfet nfet_01v8_lvt [normalised 0.3] 50
} -returnCodes error -match glob -result {Early voltage of 50 V not reached*}

test gain-equation {gain (4): gm/ID 20 with VA 10 and 30 V gives 150} -body {
    near [gmid::stage_gain 20 10 30] 150.0 1e-9
} -result 1

test cutoff-equation {cutoff (5): 1 uA, VA 10 and 10 V into 1 pF gives 31.83 kHz} -body {
    near [gmid::cutoff 1e-6 10 10 1e-12] 31830.99 1e-5
} -result 1

test power-equation {current from power (6): 1 mW across 0.9 V gives 1.11 mA} -body {
    near [gmid::current_max 1e-3 0.9] 1.1111e-3 1e-4
} -result 1

test slew-equation {current from slew (7): 10 V/us into 10 pF gives 100 uA} -body {
    near [gmid::current_min 10e6 10e-12] 100e-6 1e-9
} -result 1

test sweep-missing {a missing sweep file stops with its name} -body {
    gmid::read_sweep [file join $root tests cases square_law_missing.sweep]
} -returnCodes error -match glob -result {sweep file */square_law_missing.sweep: cannot read it*}

test sweep-garbled {a garbled sweep file stops at its first bad line} -body {
    gmid::read_sweep [file join $root tests cases square_law_garbled.sweep]
} -returnCodes error -match glob -result {sweep file */square_law_garbled.sweep line 9: expected 4 numbers*}

test sweep-empty {a sweep file without blocks stops} -body {
    set path [makeFile "# nothing here\n" empty.sweep]
    gmid::read_sweep $path
} -returnCodes error -match glob -result {sweep file *: no sweep blocks}

# headroom from operating points: pair at a 1.2 V input, tail at 0.7 V
proc point {m1 m2 tail} {
    dict create high [dict create M1 [dict create vds [lindex $m1 0] vdsat [lindex $m1 1]] \
                          M2 [dict create vds [lindex $m2 0] vdsat [lindex $m2 1]]] \
                low [dict create MTAIL [dict create vds [lindex $tail 0] vdsat [lindex $tail 1]]]
}

test headroom-known {pair 150 mV from the smaller side, tail 100 mV} -body {
    lassign [gmid::headroom_from [dict create -40 [point {0.5 0.3} {0.45 0.3} {0.2 0.1}]]] report failures
    lassign [lindex $report 0] temp pair tail
    list [near $pair 0.15 1e-6] [near $tail 0.1 1e-6] [llength $failures]
} -result {1 1 0}

test headroom-swapped {the smaller pair side is found in either order} -body {
    lassign [gmid::headroom_from [dict create -40 [point {0.45 0.3} {0.5 0.3} {0.2 0.1}]]] report failures
    near [lindex $report 0 1] 0.15 1e-6
} -result 1

test headroom-short {40 mV on the pair at 100 C is a failure} -body {
    lassign [gmid::headroom_from [dict create -40 [point {0.5 0.3} {0.5 0.3} {0.2 0.1}] \
        100 [point {0.34 0.3} {0.5 0.3} {0.2 0.1}]]] report failures
    list [llength $failures] [string match "pair Vds - Vdsat 40 mV*100 C*" [lindex $failures 0]]
} -result {1 1}

test headroom-missing {a point without the tail stops} -body {
    set incomplete [dict create high [dict get [point {0.5 0.3} {0.5 0.3} {0.2 0.1}] high] low {}]
    gmid::headroom_from [dict create -40 $incomplete]
} -returnCodes error -result {headroom: no vds of MTAIL at -40 C}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
