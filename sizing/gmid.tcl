#!/usr/bin/env tclsh
# gm/ID and Early-voltage sizing of dewprobe_buffer

namespace eval gmid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # lengths swept for each device, um
    variable lengths {
        nfet_01v8     {0.5 1 2}
        nfet_01v8_lvt {0.5 0.75 1 1.5 2 3}
        pfet_01v8     {0.5 1 2}
        pfet_01v8_lvt {0.35 0.5 0.75 1 1.5 2 3}
    }

    # Design targets in SI units, areas in um2 and lengths in um. pair_vgs_max is the
    # pair's Vgs at ss, -40 C that leaves the tail 0.125 V at a 0.7 V input, sigma_max is
    # a third of the 4.7 mV three-sigma offset budget, and current_other covers the logic
    # and the bias generator's own branch.
    variable targets {
        vdd           1.8
        ibias         10e-6
        power_max     0.8e-3
        current_other 20e-6
        tail_ratio    5
        slew_internal 19e6
        slew_pad      15e6
        c_pad         20e-12
        c_out         0.6e-12
        pair_vgs_max  0.575
        pair_area_min 33
        pair_va_min   3.3
        mirror_ratio  0.33
        mirror_va_min 12
        sigma_max     1.57e-3
        stage2_l      0.5
        gm2_min       3.5e-3
        zero_ratio    0.5
        unit_gmid     18
        unit_l        1
        unit_w_max    5
        avt_pair      5.46e-3
        avt_load      10.9e-3
        mim_density   2e-15
        mim_perimeter 0.38e-15
        poly_sheet    48.2
        high_po_sheet 325
        high_po_width 0.69
        gate_cap      8.5e-15
        ab_coupling   0.25
        ab_tau        80e-9
    }
}

# sweep files

# A sweep file holds blocks of one device at one length: keyword lines (device, w, l, vds,
# vsb), a column line "vgs id gm gds", numeric rows, and "end". Magnitudes only, so a
# pfet reads like an nfet.
proc gmid::read_sweep {path} {
    if {![file readable $path]} {
        error "sweep file $path: cannot read it (missing or unreadable)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set curves {}
    set curve {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key in {device w l vds vsb}} {
            if {[llength $words] != 2 || ($key ne "device" && ![string is double -strict [lindex $words 1]])} {
                error "sweep file $path line $number: garbled header line '$line'"
            }
            if {[dict exists $curve rows]} {
                error "sweep file $path line $number: header line inside a data block"
            }
            dict set curve $key [lindex $words 1]
        } elseif {$words eq {vgs id gm gds}} {
            foreach need {device w l vds vsb} {
                if {![dict exists $curve $need]} {
                    error "sweep file $path line $number: block has no '$need' line"
                }
            }
            dict set curve rows {}
        } elseif {$key eq "end"} {
            if {![dict exists $curve rows] || [llength [dict get $curve rows]] < 5} {
                error "sweep file $path line $number: block ends with fewer than 5 rows"
            }
            lappend curves $curve
            set curve {}
        } elseif {[dict exists $curve rows]} {
            if {[llength $words] != 4} {
                error "sweep file $path line $number: expected 4 numbers, got '$line'"
            }
            foreach word $words {
                if {![string is double -strict $word]} {
                    error "sweep file $path line $number: '$word' is not a number"
                }
            }
            dict lappend curve rows $words
        } else {
            error "sweep file $path line $number: garbled line '$line'"
        }
    }
    if {[dict size $curve] > 0} {
        error "sweep file $path: last block has no 'end' line"
    }
    if {[llength $curves] == 0} {
        error "sweep file $path: no sweep blocks"
    }
    return $curves
}

# tables

# Points of one curve as {in gmid va vgs}, in = ID/(W/L), in increasing in.
proc gmid::points {curve} {
    set ratio [expr {[dict get $curve w] / double([dict get $curve l])}]
    set points {}
    foreach row [dict get $curve rows] {
        lassign $row vgs id gm gds
        set id [expr {abs($id)}]
        set gm [expr {abs($gm)}]
        set gds [expr {abs($gds)}]
        if {$id <= 0 || $gm <= 0 || $gds <= 0} continue
        lappend points [list [expr {$id / $ratio}] [expr {$gm / $id}] [expr {$id / $gds}] $vgs]
    }
    return [lsort -real -index 0 $points]
}

# Linear interpolation of column 'column' against log(in).
proc gmid::at_in {curve in column} {
    set points [points $curve]
    set index [lsearch {in gmid va vgs} $column]
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$in < $first || $in > $last} {
        error "normalised current $in outside the sweep ($first to $last) of [dict get $curve device] L=[dict get $curve l]"
    }
    set x [expr {log($in)}]
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        set x0 [expr {log([lindex $lower 0])}]
        set x1 [expr {log([lindex $upper 0])}]
        if {$x >= $x0 && $x <= $x1} {
            if {$x1 == $x0} { return [lindex $lower $index] }
            set t [expr {($x - $x0) / ($x1 - $x0)}]
            return [expr {[lindex $lower $index] + $t * ([lindex $upper $index] - [lindex $lower $index])}]
        }
    }
    return [lindex $points end $index]
}

proc gmid::gmid_at {curve in} { at_in $curve $in gmid }
proc gmid::va_at {curve in} { at_in $curve $in va }
proc gmid::vgs_at {curve in} { at_in $curve $in vgs }

# Normalised current where gm/ID falls to 'gmid', searched from strong inversion down.
proc gmid::in_at {curve gmid} {
    set points [lreverse [points $curve]]
    foreach upper [lrange $points 0 end-1] lower [lrange $points 1 end] {
        lassign $upper in1 g1
        lassign $lower in0 g0
        if {$g1 <= $gmid && $g0 >= $gmid} {
            if {$g0 == $g1} { return $in0 }
            set t [expr {($gmid - $g1) / ($g0 - $g1)}]
            return [expr {exp(log($in1) + $t * (log($in0) - log($in1)))}]
        }
    }
    error "gm/ID of $gmid not reached in [dict get $curve device] L=[dict get $curve l]"
}

# Normalised current where the gate-source voltage reaches 'vgs'.
proc gmid::in_at_vgs {curve vgs} {
    set points [points $curve]
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        set v0 [lindex $lower 3]
        set v1 [lindex $upper 3]
        if {$v0 <= $vgs && $v1 >= $vgs} {
            if {$v1 == $v0} { return [lindex $lower 0] }
            set t [expr {($vgs - $v0) / ($v1 - $v0)}]
            return [expr {exp(log([lindex $lower 0]) + $t * (log([lindex $upper 0]) - log([lindex $lower 0])))}]
        }
    }
    error "Vgs of $vgs not reached in [dict get $curve device] L=[dict get $curve l]"
}

# The curve of 'device' at length 'l' among 'curves'.
proc gmid::curve {curves device l} {
    foreach curve $curves {
        if {[dict get $curve device] eq $device && abs([dict get $curve l] - $l) < 1e-9} {
            return $curve
        }
    }
    error "no sweep of $device at L=$l"
}

# Early voltage against length at normalised current 'in', as {l va} pairs.
proc gmid::va_table {curves device in} {
    set table {}
    foreach curve $curves {
        if {[dict get $curve device] ne $device} continue
        lappend table [list [dict get $curve l] [va_at $curve $in]]
    }
    if {[llength $table] == 0} { error "no sweep of $device" }
    return [lsort -real -index 0 $table]
}

# Shortest length whose Early voltage reaches 'va', interpolated between swept lengths.
proc gmid::length_for_va {curves device in va} {
    set table [va_table $curves $device $in]
    if {[lindex $table 0 1] >= $va} { return [lindex $table 0 0] }
    foreach lower [lrange $table 0 end-1] upper [lrange $table 1 end] {
        lassign $lower l0 va0
        lassign $upper l1 va1
        if {$va0 < $va && $va1 >= $va} {
            return [expr {$l0 + ($va - $va0) / ($va1 - $va0) * ($l1 - $l0)}]
        }
    }
    error "Early voltage of $va V not reached by $device up to L=[lindex $table end 0]"
}

# Quantities of a curve family at any length: values at the nearest swept lengths,
# interpolated linearly in L.
proc gmid::at_length {curves device l in column} {
    set lengths {}
    foreach curve $curves {
        if {[dict get $curve device] eq $device} { lappend lengths [dict get $curve l] }
    }
    set lengths [lsort -real $lengths]
    if {$l <= [lindex $lengths 0]} { return [at_in [curve $curves $device [lindex $lengths 0]] $in $column] }
    if {$l >= [lindex $lengths end]} { return [at_in [curve $curves $device [lindex $lengths end]] $in $column] }
    foreach l0 [lrange $lengths 0 end-1] l1 [lrange $lengths 1 end] {
        if {$l >= $l0 && $l <= $l1} {
            set y0 [at_in [curve $curves $device $l0] $in $column]
            set y1 [at_in [curve $curves $device $l1] $in $column]
            return [expr {$y0 + ($l - $l0) / ($l1 - $l0) * ($y1 - $y0)}]
        }
    }
}

# sizing equations (A Systematic Methodology for Analog Design of Operational Amplifiers
# Composed by Nanodevices, Section 4)

# (4) gain of a pair with its mirror load
proc gmid::stage_gain {gmid va_pair va_load} {
    expr {$gmid * $va_pair * $va_load / ($va_pair + $va_load)}
}

# (5) cutoff of a stage loaded by 'c'
proc gmid::cutoff {id va_pair va_load c} {
    expr {$id * ($va_pair + $va_load) / (2 * acos(-1) * $c * $va_pair * $va_load)}
}

# (6) largest supply current from the power limit
proc gmid::current_max {power vdd} { expr {$power / $vdd} }

# (7) smallest current from the slew rate into 'c'
proc gmid::current_min {slew c} { expr {$slew * $c} }

proc gmid::round_to {value step} { expr {$step * round($value / $step)} }
proc gmid::ceil_to {value step} { expr {$step * ceil($value / $step - 1e-9)} }

# Sizes the buffer from tables at the typical corner, 'curves' being a dict of role (pair,
# mirror, stage2, unit) to curves swept at that role's bias, and from the pair's
# gate-source voltage at ss, -40 C ('slow').
proc gmid::size {curves slow} {
    set t $gmid::targets
    set pi [expr {acos(-1)}]
    dict with t {}
    foreach role {pair mirror stage2 unit} {
        if {![dict exists $curves $role]} { error "no sweep for the $role devices" }
        set $role [dict get $curves $role]
    }

    # currents and Cc
    set i_tail [expr {$tail_ratio * $ibias}]
    set cc [expr {$i_tail / $slew_internal}]
    set i_sink [ceil_to [current_min $slew_pad [expr {$c_pad + $cc + $c_out}]] [expr {$ibias / 2}]]
    set i_max [current_max $power_max $vdd]
    set i_total [expr {$ibias + $i_tail + $i_sink + $current_other}]
    if {$i_total > $i_max} {
        error [format "supply current %.0f uA exceeds %.0f uA from the power limit" [expr {1e6 * $i_total}] [expr {1e6 * $i_max}]]
    }

    # pair: gm/ID from the tail's headroom at 0.7 V, length from its Early voltage
    set id1 [expr {$i_tail / 2}]
    set pair_l [length_for_va $pair nfet_01v8_lvt [in_at_vgs [curve $slow nfet_01v8_lvt 1] $pair_vgs_max] $pair_va_min]
    set pair_l [ceil_to $pair_l 0.05]
    set in1 [in_at_vgs [nearest $slow nfet_01v8_lvt $pair_l] $pair_vgs_max]
    set pair_ratio [expr {$id1 / $in1}]
    set pair_w [expr {$pair_ratio * $pair_l}]
    if {$pair_w * $pair_l < $pair_area_min} {
        set pair_l [ceil_to [expr {sqrt($pair_area_min / $pair_ratio)}] 0.05]
        set pair_w [expr {$pair_ratio * $pair_l}]
    }
    set pair_w [ceil_to $pair_w 0.5]
    set in1 [expr {$id1 * $pair_l / $pair_w}]
    set gmid1 [at_length $pair nfet_01v8_lvt $pair_l $in1 gmid]
    set va1 [at_length $pair nfet_01v8_lvt $pair_l $in1 va]
    set gm1 [expr {$gmid1 * $id1}]
    set gbw [expr {$gm1 / (2 * $pi * $cc)}]

    # mirror: gm3 = mirror_ratio gm1, area from what the pair leaves of the offset budget
    set gmid3 [expr {$mirror_ratio * $gmid1}]
    set sigma_pair [expr {$avt_pair * sqrt(2) / sqrt($pair_w * $pair_l)}]
    if {$sigma_pair >= $sigma_max} { error "pair alone exceeds the offset budget" }
    set mirror_area [expr {pow($avt_load * sqrt(2) * $mirror_ratio, 2) / ($sigma_max ** 2 - $sigma_pair ** 2)}]
    set mirror_l [length_for_va $mirror pfet_01v8_lvt [in_at [curve $mirror pfet_01v8_lvt 1] $gmid3] $mirror_va_min]
    set in3 [in_at [nearest $mirror pfet_01v8_lvt $mirror_l] $gmid3]
    set mirror_ratio_wl [expr {$id1 / $in3}]
    set mirror_l [expr {max($mirror_l, sqrt($mirror_area / $mirror_ratio_wl))}]
    set mirror_l [ceil_to $mirror_l 0.05]
    set mirror_w [ceil_to [expr {$mirror_ratio_wl * $mirror_l}] 0.5]
    set in3 [expr {$id1 * $mirror_l / $mirror_w}]
    set gmid3 [at_length $mirror pfet_01v8_lvt $mirror_l $in3 gmid]
    set va3 [at_length $mirror pfet_01v8_lvt $mirror_l $in3 va]
    set sigma_load [expr {$avt_load * sqrt(2) / sqrt($mirror_w * $mirror_l) * $gmid3 / $gmid1}]
    set sigma [expr {sqrt($sigma_pair ** 2 + $sigma_load ** 2)}]

    # second stage: gm2 for the output pole behind the pad resistance
    set l5 $stage2_l
    set in5 [in_at [nearest $stage2 pfet_01v8_lvt $l5] [expr {$gm2_min / $i_sink}]]
    set w5 [ceil_to [expr {$i_sink / $in5 * $l5}] 1]
    set in5 [expr {$i_sink * $l5 / $w5}]
    set gmid5 [at_length $stage2 pfet_01v8_lvt $l5 $in5 gmid]
    set va5 [at_length $stage2 pfet_01v8_lvt $l5 $in5 va]
    set gm2 [expr {$gmid5 * $i_sink}]

    # tail, reference and sink as repeats of one nfet_01v8 unit of ibias/2
    set unit_current [expr {$ibias / 2}]
    set unit_in [in_at [curve $unit nfet_01v8 $unit_l] $unit_gmid]
    set unit_w [round_to [expr {$unit_current / $unit_in * $unit_l}] 0.5]
    set unit_w [expr {min($unit_w, $unit_w_max)}]
    set unit_in [expr {$unit_current * $unit_l / $unit_w}]
    set va_sink [at_length $unit nfet_01v8 $unit_l $unit_in va]
    set units_ref [expr {int(round($ibias / $unit_current))}]
    set units_tail [expr {int(round($i_tail / $unit_current))}]
    set units_sink [expr {int(round($i_sink / $unit_current))}]

    # gain (4), dominant pole (5) and the nulling zero
    set gain1 [stage_gain $gmid1 $va1 $va3]
    set gain2 [stage_gain $gmid5 $va5 $va_sink]
    set gain_db [expr {20 * log10($gain1 * $gain2)}]
    set pole1 [cutoff $id1 $va1 $va3 [expr {$cc * $gain2}]]
    # The pad's pole-zero pair and the mirror doublet pull the loop's crossing down to
    # about half of gm1/(2 pi Cc), so the zero goes there.
    set rz [expr {1 / $gm2 + 1 / (2 * $pi * $zero_ratio * $gbw * $cc)}]
    set rz_l [round_to [expr {$rz / $poly_sheet}] 0.5]
    set cc_side [round_to [expr {(-4 * $mim_perimeter + sqrt(16 * $mim_perimeter ** 2 + 4 * $mim_density * $cc)) / (2 * $mim_density)}] 0.5]

    # class-AB sink: Cb couples the first-stage output onto the sink gate, Rb holds its DC
    set c_sink_gate [expr {$units_sink * $unit_w * $unit_l * $gate_cap}]
    set cb [expr {$ab_coupling / (1 - $ab_coupling) * $c_sink_gate}]
    set cb_side [round_to [expr {(-4 * $mim_perimeter + sqrt(16 * $mim_perimeter ** 2 + 4 * $mim_density * $cb)) / (2 * $mim_density)}] 0.5]
    set rb [expr {$ab_tau / ($cb + $c_sink_gate)}]
    set rb_l [round_to [expr {$rb / $high_po_sheet * $high_po_width}] 0.5]

    return [dict create \
        cb $cb cb_side $cb_side rb $rb rb_l $rb_l c_sink_gate $c_sink_gate \
        pair_w $pair_w pair_l $pair_l mirror_w $mirror_w mirror_l $mirror_l \
        stage2_w $w5 stage2_l $l5 unit_w $unit_w unit_l $unit_l \
        units_ref $units_ref units_tail $units_tail units_sink $units_sink \
        cc_side $cc_side rz_l $rz_l \
        i_tail $i_tail i_sink $i_sink i_total $i_total i_max $i_max cc $cc \
        gmid1 $gmid1 gm1 $gm1 va1 $va1 gmid3 $gmid3 va3 $va3 gmid5 $gmid5 va5 $va5 va_sink $va_sink gm2 $gm2 \
        gain_db $gain_db pole1 $pole1 gbw $gbw rz $rz \
        sigma_pair $sigma_pair sigma_load $sigma_load sigma $sigma]
}

# Curve of 'device' at the swept length nearest to 'l'.
proc gmid::nearest {curves device l} {
    set best {}
    foreach curve $curves {
        if {[dict get $curve device] ne $device} continue
        if {$best eq "" || abs([dict get $curve l] - $l) < abs([dict get $best l] - $l)} { set best $curve }
    }
    if {$best eq ""} { error "no sweep of $device" }
    return $best
}

# Largest relative change between two size sets.
proc gmid::change {old new} {
    set worst 0
    foreach key {pair_w pair_l mirror_w mirror_l stage2_w stage2_l unit_w cc_side rz_l cb_side rb_l} {
        set a [dict get $old $key]
        set b [dict get $new $key]
        set worst [expr {max($worst, abs($b - $a) / max(abs($a), 1e-12))}]
    }
    return $worst
}

source [file join [file dirname [file normalize [info script]]] simulate.tcl]

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set command [expr {[lindex $argv 0] eq "headroom" ? "gmid::check_headroom" : "gmid::main"}]
    if {[catch $command message]} {
        puts stderr "sizing stopped: $message"
        exit 1
    }
}
