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
    # pair's Vgs at ss, -40 C that leaves the tail 0.125 V at a 0.7 V input, sigma_max
    # holds the offset sigma at the 1.06 mV of the first circuit (pair_sigma_share of it
    # for the pair), and current_other covers the logic and the bias generator's own
    # branch. The loop model's r_out is the output switch with R_s at ff and res low, its
    # lowest, and c_out the switch's and the wiring's capacitance on the output.
    #
    # power_max is 0.6 mW rather than the specification's 0.8 mW, so that a bias 10 % high at
    # ff and 1.98 V still stays inside it. The sink rests at its falling-edge current over
    # sink_boost, because CB lifts its gate on a falling edge (class AB). The mirror runs
    # at mirror_gmid, high for a mirror load, because its Vsg sets the pair's drains, and at
    # sf, 1.62 V, -40 C a 1.2 V input leaves the pair no room under a mirror at gm/ID 8; the
    # larger mirror still holds the load's share of the offset. unit_gmid puts the tail
    # near weak inversion for its Vdsat at a 0.7 V input. fast_time is the start-up window's
    # ramp, in which MFAST shorts RB, and fast_swing the fall of CX from vdd to the threshold
    # of the inverter that ends the window (at tt).
    variable targets {
        vdd           1.8
        ibias         10e-6
        power_max     0.6e-3
        current_other 20e-6
        tail_ratio    5
        slew_internal 20.5e6
        slew_pad      14.5e6
        sink_boost    2
        c_pad         20e-12
        c_out         1.1e-12
        pair_vgs_max  0.62
        pair_area_min 33
        pair_va_min   3.0
        mirror_gmid   10.5
        mirror_va_min 12
        sigma_max     1.3e-3
        pair_sigma_share 0.75
        stage2_l_min  0.5
        gain_min_db   62
        unit_gmid     21
        unit_va_min   6
        unit_w_max    12
        mirror_ratio_max 0.55
        balance_max   0.01
        pm_min        65
        gm_margin_min 10
        loads         {0 5e-12 10e-12 20e-12}
        r_out         330
        r_in          30e3
        c_bus         0.2e-12
        avt_pair      5.46e-3
        avt_load      10.9e-3
        mim_density   2e-15
        mim_perimeter 0.38e-15
        poly_sheet    48.2
        high_po_sheet 325
        high_po_width 0.69
        ab_tau        80e-9
        cz_ratio      8
        loop_floor_max 1.6
        fast_time     220e-9
        fast_swing    0.95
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
proc gmid::size {curves slow state} {
    set t $gmid::targets
    set pi [expr {acos(-1)}]
    dict with t {}
    foreach role {pair mirror stage2 unit} {
        if {![dict exists $curves $role]} { error "no sweep for the $role devices" }
        set $role [dict get $curves $role]
    }
    foreach key {header_drop trim rz cz cb rb alpha gm2 zero} {
        if {![dict exists $state $key]} { error "sizing state has no $key" }
    }
    set header_drop [dict get $state header_drop]
    set trim [dict get $state trim]

    # currents and Cc
    set i_tail [expr {$tail_ratio * $ibias}]
    set cc [expr {$i_tail / $slew_internal}]
    set i_peak [current_min $slew_pad [expr {$c_pad + $cc + $c_out}]]
    set i_sink [ceil_to [expr {$i_peak / $sink_boost}] [expr {$ibias / 2}]]
    set i_max [current_max $power_max $vdd]
    set i_total [expr {$ibias + $i_tail + $i_sink + $current_other}]
    if {$i_total > $i_max} {
        error [format "supply current %.0f uA exceeds %.0f uA from the power limit" [expr {1e6 * $i_total}] [expr {1e6 * $i_max}]]
    }

    # pair: gm/ID from the tail's headroom at 0.7 V, length from its Early voltage
    set id1 [expr {$i_tail / 2}]
    set pair_l [length_for_va $pair nfet_01v8_lvt [in_at_vgs [curve $slow nfet_01v8_lvt 1] $pair_vgs_max] $pair_va_min]
    set pair_l [ceil_to $pair_l 0.05]
    set pair_area [expr {max($pair_area_min, pow($avt_pair * sqrt(2) / ($pair_sigma_share * $sigma_max), 2))}]
    for {set step 0} {$step < 40} {incr step} {
        set in1 [in_at_vgs [nearest $slow nfet_01v8_lvt $pair_l] $pair_vgs_max]
        set pair_ratio [expr {$id1 / $in1}]
        if {$pair_ratio * $pair_l * $pair_l < $pair_area} {
            set pair_l [ceil_to [expr {sqrt($pair_area / $pair_ratio)}] 0.05]
        }
        set pair_w [ceil_to [expr {$pair_ratio * $pair_l}] 0.5]
        set in1 [expr {$id1 * $pair_l / $pair_w}]
        set va1 [at_length $pair nfet_01v8_lvt $pair_l $in1 va]
        # rounding can leave the final point just short of its Early voltage
        if {$va1 >= $pair_va_min} break
        set pair_l [expr {$pair_l + 0.05}]
    }
    set gmid1 [at_length $pair nfet_01v8_lvt $pair_l $in1 gmid]
    set gm1 [expr {$gmid1 * $id1}]
    set gbw [expr {$gm1 / (2 * $pi * $cc)}]

    # mirror: gm/ID from the pair's room at sf, area from what the pair leaves of the offset budget
    set gmid3 $mirror_gmid
    set mirror_ratio [expr {$gmid3 / $gmid1}]
    set sigma_pair [expr {$avt_pair * sqrt(2) / sqrt($pair_w * $pair_l)}]
    if {$sigma_pair >= $sigma_max} { error "pair alone exceeds the offset budget" }
    set mirror_area [expr {pow($avt_load * sqrt(2) * $mirror_ratio, 2) / ($sigma_max ** 2 - $sigma_pair ** 2)}]
    set mirror_l [length_for_va $mirror pfet_01v8_lvt [in_at [curve $mirror pfet_01v8_lvt 1] $gmid3] $mirror_va_min]
    set in3 [in_at [nearest $mirror pfet_01v8_lvt $mirror_l] $gmid3]
    set mirror_ratio_wl [expr {$id1 / $in3}]
    set mirror_l [expr {max($mirror_l, sqrt($mirror_area / $mirror_ratio_wl))}]
    set mirror_l [ceil_to $mirror_l 0.05]
    for {set step 0} {$step < 40} {incr step} {
        set mirror_w [ceil_to [expr {$mirror_ratio_wl * $mirror_l}] 0.5]
        set in3 [expr {$id1 * $mirror_l / $mirror_w}]
        set va3 [at_length $mirror pfet_01v8_lvt $mirror_l $in3 va]
        if {$va3 >= $mirror_va_min} break
        set mirror_l [expr {$mirror_l + 0.05}]
    }
    set gmid3 [at_length $mirror pfet_01v8_lvt $mirror_l $in3 gmid]
    set vsg3 [at_length $mirror pfet_01v8_lvt $mirror_l $in3 vgs]
    set sigma_load [expr {$avt_load * sqrt(2) / sqrt($mirror_w * $mirror_l) * $gmid3 / $gmid1}]
    set sigma [expr {sqrt($sigma_pair ** 2 + $sigma_load ** 2)}]

    # tail, reference and sink as repeats of one nfet_01v8 unit of ibias/2, L from the sink's VA
    set unit_current [expr {$ibias / 2}]
    set unit_l [length_for_va $unit nfet_01v8 [in_at [curve $unit nfet_01v8 1] $unit_gmid] $unit_va_min]
    set unit_l [ceil_to $unit_l 0.25]
    set unit_in [in_at [nearest $unit nfet_01v8 $unit_l] $unit_gmid]
    set unit_w [round_to [expr {$unit_current / $unit_in * $unit_l}] 0.5]
    set unit_w [expr {max(1.0, min($unit_w, $unit_w_max))}]
    set unit_in [expr {$unit_current * $unit_l / $unit_w}]
    set va_sink [at_length $unit nfet_01v8 $unit_l $unit_in va]
    set units_ref [expr {int(round($ibias / $unit_current))}]
    set units_tail [expr {int(round($i_tail / $unit_current))}]
    set units_sink [expr {int(round($i_sink / $unit_current))}]

    # Start-up window: MDIS, one unit on nbias, discharges CX from vdd once the bias is up,
    # and MFAST shorts RB until CX has fallen through the threshold of an inverter pair. A
    # whole unit keeps the ramp's current the mirror's at every corner.
    set fast_w $unit_w
    set i_fast $unit_current
    set cx [expr {$i_fast * $fast_time / $fast_swing}]

    # Second stage. Its Vsg is the mirror's less the header's drop, so that the pair's
    # drains sit at one voltage and the mirror adds no systematic offset ('trim' is what
    # the last operating point still showed). L comes from the VA that the gain target
    # leaves for it, and W from that Vsg at the sink current.
    set gain1 [stage_gain $gmid1 $va1 $va3]
    set gain2_min [expr {pow(10, $gain_min_db / 20.0) / $gain1}]
    set vsg5 [expr {$vsg3 - $header_drop - $trim}]
    set l5 $stage2_l_min
    for {set step 0} {$step < 6} {incr step} {
        set in5 [in_at_vgs [nearest $stage2 pfet_01v8_lvt $l5] $vsg5]
        set gmid5 [at_length $stage2 pfet_01v8_lvt $l5 $in5 gmid]
        set va_parallel [expr {$gain2_min / $gmid5}]
        if {$va_parallel >= $va_sink} {
            error [format "gain target %.0f dB needs %.1f V across the second stage, more than the sink's VA of %.1f V" $gain_min_db $va_parallel $va_sink]
        }
        set va5_min [expr {1 / (1 / $va_parallel - 1 / $va_sink)}]
        set l5_next [ceil_to [expr {max($stage2_l_min, [length_for_va $stage2 pfet_01v8_lvt $in5 $va5_min])}] 0.05]
        if {abs($l5_next - $l5) < 1e-9} break
        set l5 $l5_next
    }
    set w5 [ceil_to [expr {$i_sink / $in5 * $l5}] 1]
    set in5 [expr {$i_sink * $l5 / $w5}]
    set gmid5 [at_length $stage2 pfet_01v8_lvt $l5 $in5 gmid]
    set va5 [at_length $stage2 pfet_01v8_lvt $l5 $in5 va]
    set gm5 [expr {$gmid5 * $i_sink}]

    # gain (4) and dominant pole (5)
    set gain2 [stage_gain $gmid5 $va5 $va_sink]
    set gain_db [expr {20 * log10($gain1 * $gain2)}]
    set pole1 [cutoff $id1 $va1 $va3 [expr {$cc * $gain2}]]

    # compensation network from the last operating point (compensate)
    set rz [dict get $state rz]
    set cb [dict get $state cb]
    set rb [dict get $state rb]
    set cz [dict get $state cz]
    set cz_side [mim_side $cz]
    set rz_l [round_to [expr {$rz / $poly_sheet}] 0.1]
    set cc_side [mim_side $cc]
    set cb_side [mim_side $cb]
    set cx_side [mim_side $cx]
    set rb_l [round_to [expr {$rb / $high_po_sheet * $high_po_width}] 0.1]

    return [dict create \
        id1 $id1 header_drop $header_drop gm3_gm1 [expr {$gmid3 / $gmid1}] \
        alpha [dict get $state alpha] gm2 [dict get $state gm2] zero_model [dict get $state zero] \
        pair_w $pair_w pair_l $pair_l mirror_w $mirror_w mirror_l $mirror_l \
        stage2_w $w5 stage2_l $l5 unit_w $unit_w unit_l $unit_l \
        units_ref $units_ref units_tail $units_tail units_sink $units_sink \
        cc_side $cc_side rz_l $rz_l cz $cz cz_side $cz_side cb_side $cb_side rb_l $rb_l \
        fast_w $fast_w i_fast $i_fast cx $cx cx_side $cx_side \
        i_tail $i_tail i_peak $i_peak i_sink $i_sink i_total $i_total i_max $i_max cc $cc cb $cb rb $rb rz $rz \
        gmid1 $gmid1 gm1 $gm1 va1 $va1 gmid3 $gmid3 va3 $va3 vsg3 $vsg3 vsg5 $vsg5 \
        gmid5 $gmid5 va5 $va5 va5_min $va5_min va_sink $va_sink gm5 $gm5 \
        gain_db $gain_db pole1 $pole1 gbw $gbw \
        sigma_pair $sigma_pair sigma_load $sigma_load sigma $sigma]
}

# Side of a square cap_mim_m3_1 of capacitance 'c', area and perimeter terms.
proc gmid::mim_side {c} {
    set density [dict get $gmid::targets mim_density]
    set perimeter [dict get $gmid::targets mim_perimeter]
    round_to [expr {(-4 * $perimeter + sqrt(16 * $perimeter ** 2 + 4 * $density * $c)) / (2 * $density)}] 0.5
}

# loop gain of the buffer in unity gain

proc gmid::cplx {re {im 0}} { list [expr {double($re)}] [expr {double($im)}] }
proc gmid::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc gmid::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc gmid::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc gmid::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc gmid::cinv {a} { cdiv [cplx 1] $a }

# Loop gain at frequency 'f', broken at the inverting input, from the small-signal
# parameters in 'p': gm1 gm3 gm5 gm6 g1 g2 cm c1 c2 cgd5 cc rz cz cb rb cg6 ro cgs1 rin cin.
# Nodes: first (a), out (o); the mirror pole acts on half of the pair's current, the
# sink gate follows 'first' through Cb above 1/(2 pi Rb (Cb + Cg6)), and the pad hangs
# behind ro (output switch and R_s); cpad 0 is an open output switch.
proc gmid::loop_gain {p f cpad} {
    dict with p {}
    set s [cplx 0 [expr {2 * acos(-1) * $f}]]
    set mirror [cinv [cadd [cplx 1] [cmul $s [cplx [expr {$cm / $gm3}]]]]]
    # The non-inverting gate hangs on the bus, fed from rin, so it follows the tail
    # through M1's gate capacitance and takes part of the drive.
    set follow [cdiv [cmul $s [cplx [expr {$cgs1 * $rin}]]] [cadd [cplx 1] [cmul $s [cplx [expr {$rin * ($cin + $cgs1)}]]]]]
    set drive [cdiv [csub [cplx 2] [cmul [cplx 2] $follow]] [csub [cplx 2] $follow]]
    set ia [cmul [cmul [cplx [expr {$gm1 / 2}]] [cadd [cplx 1] $mirror]] $drive]
    set zr [cdiv [cplx $rz] [cadd [cplx 1] [cmul $s [cplx [expr {$rz * $cz}]]]]]
    set yc [cinv [cadd $zr [cinv [cmul $s [cplx $cc]]]]]
    set yc [cadd $yc [cmul $s [cplx $cgd5]]]
    set sr [cmul $s [cplx [expr {$rb * $cb}]]]
    set alpha [cdiv $sr [cadd [cplx 1] [cmul $s [cplx [expr {$rb * ($cb + $cg6)}]]]]]
    set gm2 [cadd [cplx $gm5] [cmul [cplx $gm6] $alpha]]
    set yo [cplx 0]
    if {$cpad > 0} {
        set yo [cinv [cadd [cplx $ro] [cinv [cmul $s [cplx $cpad]]]]]
    }
    set y11 [cadd [cadd [cplx $g1] [cmul $s [cplx $c1]]] $yc]
    set y11 [cadd $y11 [cmul [cmul $s [cplx $cb]] [csub [cplx 1] $alpha]]]
    set y12 [csub [cplx 0] $yc]
    set y21 [csub $gm2 $yc]
    set y22 [cadd [cadd [cadd [cplx $g2] [cmul $s [cplx $c2]]] $yc] $yo]
    set det [csub [cmul $y11 $y22] [cmul $y12 $y21]]
    cdiv [cmul $ia $y21] $det
}

# Margins of the loop model at one load (0 is the open output switch).
proc gmid::margins {p cpad} {
    margins_of [list apply {{p cpad f} {gmid::loop_gain $p $f $cpad}} $p $cpad]
}

# Phase margin, gain margin, unity frequency and unity crossings of a loop gain, given as
# a command that takes a frequency and returns {re im}, from 1 kHz to 1 GHz. A phase that
# never reaches -180 deg gives the attenuation at 1 GHz.
proc gmid::margins_of {command} {
    set crossings 0
    set unity {}
    set pm {}
    set gm {}
    set last_db {}
    set last_phase {}
    set unwrap 0
    for {set k 0} {$k <= 300} {incr k} {
        set f [expr {1e3 * pow(10, $k / 50.0)}]
        lassign [{*}$command $f] re im
        set db [expr {10 * log10($re * $re + $im * $im)}]
        set phase [expr {180 / acos(-1) * atan2($im, $re) + $unwrap}]
        if {$last_phase ne "" && $phase - $last_phase > 180} {
            set unwrap [expr {$unwrap - 360}]
            set phase [expr {$phase - 360}]
        }
        if {$last_db ne ""} {
            if {($last_db > 0) != ($db > 0)} {
                incr crossings
                if {$unity eq ""} {
                    set share [expr {$last_db / ($last_db - $db)}]
                    set unity [expr {$last_f * pow($f / $last_f, $share)}]
                    set pm [expr {180 + $last_phase + $share * ($phase - $last_phase)}]
                }
            }
            if {$gm eq "" && $last_phase > -180 && $phase <= -180} {
                set share [expr {($last_phase + 180) / ($last_phase - $phase)}]
                set gm [expr {-($last_db + $share * ($db - $last_db))}]
            }
        }
        if {$k == 0} { set dc_db $db }
        set last_db $db
        set last_phase $phase
        set last_f $f
    }
    if {$unity eq ""} { error "loop gain never crosses unity below 1 GHz" }
    if {$gm eq ""} { set gm [expr {-$last_db}] }
    dict create pm $pm gm $gm unity $unity crossings $crossings dc_db $dc_db
}

# Worst margins over the pad loads (0 is the open output switch).
proc gmid::worst_margins {p loads} {
    set worst {}
    foreach cpad $loads {
        set m [margins $p $cpad]
        if {$worst eq ""} {
            set worst $m
            continue
        }
        foreach key {pm gm} {
            if {[dict get $m $key] < [dict get $worst $key]} { dict set worst $key [dict get $m $key] }
        }
        foreach key {crossings unity} {
            if {[dict get $m $key] > [dict get $worst $key]} { dict set worst $key [dict get $m $key] }
        }
    }
    return $worst
}

# Compensation from the small-signal parameters of an operating point. The coupling
# ratio of the sink gate sets the second stage's transconductance above the Rb pole
# (gm2 = gm5 + alpha gm6). It is 0.45 or more, so that a falling edge lifts the sink to
# about sink_boost times its rest current, and 0.5 or less, because CB also loads the
# first stage's output and slows the rising edge. The nulling resistor is swept from 1/gm2,
# where the right-half-plane zero is cancelled, upwards in half steps while the level
# gm1 (Rz - 1/gm2) above the zero stays within loop_floor_max. The pair with the
# largest worst-case phase margin whose gain margin holds is taken, and Rb then sets
# the sink gate's time constant. The zero may sit below the second pole with the
# largest pad: the loop bench holds its gain margin at every corner with the level
# bounded, and the model's margin at tt is far from the bench's at ff_hot.
proc gmid::compensate {p} {
    set t $gmid::targets
    set best {}

    foreach alpha {0.45 0.5} {
        set cb [expr {$alpha / (1 - $alpha) * [dict get $p cg6]}]
        set rb [expr {[dict get $t ab_tau] / ($cb + [dict get $p cg6])}]
        set gm2 [expr {[dict get $p gm5] + $alpha * [dict get $p gm6]}]
        # second pole with the largest pad on the output, whose R_o is short at that frequency
        set pole2 [expr {$gm2 / (2 * acos(-1) * ([dict get $p c2] + [tcl::mathfunc::max {*}[dict get $t loads]]))}]
        for {set step 2} {$step <= 24} {incr step} {
            set rz [expr {$step / 2.0 / $gm2}]
            # Cz bypasses Rz well above the crossing, so the loop keeps falling there
            # instead of settling on the level gm1 Rz that parasitic poles turn round.
            set cz [expr {1 / (2 * acos(-1) * [dict get $t cz_ratio] * [dict get $p gm1] / (2 * acos(-1) * [dict get $p cc]) * $rz)}]
            set q [dict merge $p [dict create cb $cb rb $rb rz $rz cz $cz]]
            set m [worst_margins $q [dict get $t loads]]
            set zero [expr {$rz > 1 / $gm2 ? 1 / (2 * acos(-1) * [dict get $p cc] * ($rz - 1 / $gm2)) : 1e30}]
            # Above the zero the loop flattens at gm1 (Rz - 1/gm2) until poles the model
            # leaves out turn it (the pad-open case of the loop bench); that level is held.
            set floor [expr {[dict get $p gm1] * max(0, $rz - 1 / $gm2)}]
            if {$floor > [dict get $t loop_floor_max]} continue
            if {[dict get $m crossings] != 1 || [dict get $m gm] < [dict get $t gm_margin_min]} continue
            if {$best eq "" || [dict get $m pm] > [dict get $best pm]} {
                set best [dict merge $m [dict create alpha $alpha cb $cb rb $rb rz $rz cz $cz gm2 $gm2 zero $zero pole2 $pole2 floor $floor]]
            }
        }
    }
    if {$best eq ""} { error "no coupling ratio and nulling resistor give one crossing and the gain margin" }
    return $best
}

# Targets held at the final point: a list of what was missed, empty when all are met.
proc gmid::missed_targets {sizes} {
    set t $gmid::targets
    set missed {}
    foreach {key limit sense what} [list \
            va1 [dict get $t pair_va_min] min "pair VA" \
            va3 [dict get $t mirror_va_min] min "mirror VA" \
            va5 [dict get $sizes va5_min] min "second-stage VA" \
            gain_db [dict get $t gain_min_db] min "DC gain (dB)" \
            sigma [dict get $t sigma_max] max "offset sigma (V)" \
            gm3_gm1 [dict get $t mirror_ratio_max] max "gm3/gm1" \
            i_total [dict get $sizes i_max] max "supply current (A)" \
            balance [dict get $t balance_max] max "|V(first) - V(mirror)| (V)" \
            pm_model [dict get $t pm_min] min "phase margin of the loop model (deg)" \
            gm_model [dict get $t gm_margin_min] min "gain margin of the loop model (dB)"] {
        if {![dict exists $sizes $key]} {
            lappend missed "$what: no figure"
            continue
        }
        set value [dict get $sizes $key]
        if {$key eq "balance" && [string is double -strict $value]} { set value [expr {abs($value)}] }
        if {![string is double -strict $value]} {
            lappend missed "$what: '$value' is not a number"
        } elseif {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)} {
            lappend missed [format "%s %.4g, %s %.4g" $what $value [expr {$sense eq "min" ? "at least" : "at most"}] $limit]
        }
    }
    return $missed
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
    foreach key {pair_w pair_l mirror_w mirror_l stage2_w stage2_l unit_w unit_l cc_side rz_l cz_side cb_side rb_l cx_side} {
        set a [dict get $old $key]
        set b [dict get $new $key]
        set worst [expr {max($worst, abs($b - $a) / max(abs($a), 1e-12))}]
    }
    return $worst
}

# Stops the flow when a target is missed at the final point.
proc gmid::require_targets {sizes} {
    set missed [missed_targets $sizes]
    if {[llength $missed] > 0} {
        error "targets missed at the final point: [join $missed {; }]"
    }
}

source [file join [file dirname [file normalize [info script]]] simulate.tcl]

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set command [expr {[lindex $argv 0] eq "headroom" ? "gmid::check_headroom" : "gmid::main"}]
    if {[catch $command message]} {
        puts stderr "sizing stopped: $message"
        exit 1
    }
}
