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
    lassign [gmid::headroom_from [dict create {ss -40} [point {0.5 0.3} {0.45 0.3} {0.2 0.1}]]] report failures
    lassign [lindex $report 0] temp pair tail
    list [near $pair 0.15 1e-6] [near $tail 0.1 1e-6] [llength $failures]
} -result {1 1 0}

test headroom-swapped {the smaller pair side is found in either order} -body {
    lassign [gmid::headroom_from [dict create {ss -40} [point {0.45 0.3} {0.5 0.3} {0.2 0.1}]]] report failures
    near [lindex $report 0 1] 0.15 1e-6
} -result 1

test headroom-short {40 mV on the pair at sf, 100 C is a failure} -body {
    lassign [gmid::headroom_from [dict create {ss -40} [point {0.5 0.3} {0.5 0.3} {0.2 0.1}] \
        {sf 100} [point {0.34 0.3} {0.5 0.3} {0.2 0.1}]]] report failures
    list [llength $failures] [string match "pair Vds - Vdsat 40 mV at sf, 1.62 V, 100 C*" [lindex $failures 0]]
} -result {1 1}

test headroom-short-tail {30 mV on the tail at fs, -40 C is a failure, the pair's corner is not} -body {
    lassign [gmid::headroom_from [dict create {sf -40} [point {0.5 0.3} {0.5 0.3} {0.2 0.1}] \
        {fs -40} [point {0.5 0.3} {0.5 0.3} {0.13 0.1}]]] report failures
    list [llength $failures] [string match "tail Vds - Vdsat 30 mV at fs, 1.62 V, -40 C*" [lindex $failures 0]] \
        [lindex $report 1 0]
} -result {1 1 {fs -40}}

# The operating points of the headroom check, stubbed: the pair is short only at sf, -40 C
# and the tail only at fs, -40 C.
proc stub_point {netlist process temp vdd vin tag} {
    lappend ::headroom_calls [list $process $temp $vdd $vin]
    set pair [expr {$process eq "sf" && $temp == -40 ? 0.33 : 0.5}]
    set tail [expr {$process eq "fs" && $temp == -40 ? 0.14 : 0.2}]
    dict create M1 [dict create vds $pair vdsat 0.3] M2 [dict create vds 0.5 vdsat 0.3] \
        MTAIL [dict create vds $tail vdsat 0.1]
}

test headroom-every-corner {the check runs tt, ss, ff, sf and fs at -40 and 100 C and finds sf's pair and fs's tail} -setup {
    set ::headroom_calls {}
    rename gmid::operating_point real_operating_point
    interp alias {} gmid::operating_point {} stub_point
} -body {
    lassign [gmid::headroom netlist.spice] report failures
    set corners [lsort -unique [lmap call $::headroom_calls {lrange $call 0 1}]]
    list [llength $::headroom_calls] [llength $corners] [llength $report] \
        [lsort -unique [lmap call $::headroom_calls {lindex $call 2}]] $failures
} -cleanup {
    interp alias {} gmid::operating_point {}
    rename real_operating_point gmid::operating_point
} -result {20 10 10 1.62 {{pair Vds - Vdsat 30 mV at sf, 1.62 V, -40 C, 1.2 V input} {tail Vds - Vdsat 40 mV at fs, 1.62 V, -40 C, 0.7 V input}}}

test headroom-missing {a point without the tail stops} -body {
    set incomplete [dict create high [dict get [point {0.5 0.3} {0.5 0.3} {0.2 0.1}] high] low {}]
    gmid::headroom_from [dict create {ss -40} $incomplete]
} -returnCodes error -result {headroom: no vds of MTAIL at ss, 1.62 V, -40 C}


# loop model and its margins
proc three_poles {f} {
    # 60 dB with poles at 1 kHz, 10 MHz and 10 MHz: 78.7 deg at 0.99 MHz, 26.0 dB of gain margin
    set value [gmid::cplx 1000]
    foreach pole {1e3 10e6 10e6} {
        set value [gmid::cdiv $value [gmid::cplx 1 [expr {$f / $pole}]]]
    }
    return $value
}

proc bump {f} {
    # 40 dB falling through unity at 10 kHz plus a band-pass bump of 3 at 1 MHz: three crossings
    set low [gmid::cdiv [gmid::cplx 100] [gmid::cplx 1 [expr {$f / 100.0}]]]
    set x [expr {$f / 1e6}]
    set band [gmid::cdiv [gmid::cplx 0 [expr {6 * $x}]] [gmid::cmul [gmid::cplx 1 $x] [gmid::cplx 1 $x]]]
    gmid::cadd $low $band
}

test margins-three-poles {phase and gain margin of a known three-pole loop} -body {
    set m [gmid::margins_of three_poles]
    list [near [dict get $m pm] 78.7 0.005] [near [dict get $m gm] 26.0 0.01] \
        [near [dict get $m unity] 990e3 0.01] [dict get $m crossings]
} -result {1 1 1 1}

test margins-crossings {a loop that crosses unity three times is counted so} -body {
    dict get [gmid::margins_of bump] crossings
} -result 3

# Two-stage loop with negligible parasitics: DC gain gm1 gm5 / (g1 g2) = 86.0 dB and a
# unity frequency of gm1 / (2 pi Cc) = 159 MHz.
set plain [dict create gm1 1e-3 gm3 1e-3 gm5 20e-3 gm6 0 g1 1e-5 g2 1e-4 cm 1e-18 c1 1e-16 c2 1e-16 \
    cgd5 0 cc 1e-12 rz 50 cz 1e-18 cb 0 rb 1 cg6 1e-15 ro 150 cgs1 0 rin 1e4 cin 1e-13]

test loop-gain-dc {DC gain of the loop model} -body {
    lassign [gmid::loop_gain $plain 1.0 0] re im
    near [expr {10 * log10($re * $re + $im * $im)}] 86.02 0.001
} -result 1

test loop-gain-unity {unity frequency of the loop model} -body {
    near [dict get [gmid::margins $plain 0] unity] 159.2e6 0.03
} -result 1

test loop-gain-bus {a bus that follows the tail through Cgs takes the drive away} -body {
    # well above 1 / (2 pi rin Cgs) the bus moves with the tail, and the drive (2 - 2k)/(2 - k)
    # falls below 5 % at 1 GHz, while at 1 kHz it is whole
    set bus [dict merge $plain [dict create cgs1 1e-12 cin 1e-18]]
    set ratios {}
    foreach f {1e3 1e9} {
        lassign [gmid::loop_gain $bus $f 0] re im
        lassign [gmid::loop_gain $plain $f 0] re0 im0
        lappend ratios [expr {sqrt($re * $re + $im * $im) / sqrt($re0 * $re0 + $im0 * $im0)}]
    }
    list [expr {abs([lindex $ratios 0] - 1) < 0.01}] [expr {[lindex $ratios 1] < 0.05}]
} -result {1 1}

# final targets
set met [dict create va1 3.2 va3 12.4 va5 4.2 va5_min 3.8 gain_db 62.7 sigma 1.0e-3 gm3_gm1 0.33 \
    i_total 430e-6 i_max 444e-6 balance 0.002 pm_model 70 gm_model 20]

test targets-met {a point that meets every target passes} -body {
    gmid::require_targets $met
} -result {}

test targets-missed-va {a pair VA of half its target stops the flow} -body {
    gmid::require_targets [dict replace $met va1 1.5]
} -returnCodes error -match glob -result {targets missed at the final point: pair VA 1.5, at least 3*}

test targets-missed-balance {a drain imbalance of 20 mV stops the flow} -body {
    gmid::require_targets [dict replace $met balance 0.02]
} -returnCodes error -match glob -result {*V(first) - V(mirror)*0.02, at most 0.01*}

test targets-missing {a figure missing at the final point stops the flow} -body {
    gmid::require_targets [dict remove $met gm_model]
} -returnCodes error -match glob -result {*gain margin of the loop model (dB): no figure*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
