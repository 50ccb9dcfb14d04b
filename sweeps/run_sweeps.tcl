#!/usr/bin/env tclsh
# Switch sweeps: tclsh sweeps/run_sweeps.tcl ?build folder? ?netlist folder?

source [file join [file dirname [file normalize [info script]]] corner.tcl]

set sweep_folder [file dirname [file normalize [info script]]]
set levels {0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20}
set corners {tt ss_cold ss_hot ff_hot ss_cold_res_low ff_cold_res_low ff_hot_low_vdd}

# deck, its figures
proc expected_figures {deck} {
    global levels
    switch -- $deck {
        tswitch_ron {
            foreach level $levels {lappend names ron_kohm_$level}
        }
        outswitch_ron {
            foreach level $levels {lappend names out_to_pad_ohm_$level switch_ohm_$level rs_ohm_$level}
        }
        tswitch_leak {
            set names {open_input_pa open_input_nmos_pa open_bus_pa open_bus_nmos_pa closed_pa closed_shunt_pa}
        }
        default {
            error "unknown deck $deck"
        }
    }
    return $names
}

# Every "name = value" line of a log, each name once, each value a number
proc parse_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+(?:\.\d+)?)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name missing"
        }
    }
    return $figures
}

# largest or smallest of the figures that start with prefix, and the level where it falls
proc extreme {figures prefix which} {
    set best {}
    dict for {name value} $figures {
        if {![string match ${prefix}* $name]} {
            continue
        }
        if {$best eq {} || ($which eq "max" && $value > [lindex $best 0]) || ($which eq "min" && $value < [lindex $best 0])} {
            set best [list $value [string range $name [string length $prefix] end]]
        }
    }
    if {$best eq {}} {
        error "no figure starts with $prefix"
    }
    return $best
}

proc run_deck {deck corner folder netlists} {
    global sweep_folder
    set run [file join $folder $corner $deck]
    file mkdir $run
    set handle [open [file join $run corner.spice] w]
    puts $handle [corner_header $corner]
    close $handle

    # gmin is lowered so that picoampere figures are not swamped by its 1 pA a volt
    set handle [open [file join $run cells.spice] w]
    foreach cell {dewprobe_tswitch dewprobe_outswitch dewprobe_clamp} {
        set netlist [file join $netlists $cell.spice]
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
        puts $handle ".include [file normalize $netlist]"
    }
    puts $handle ".option gmin=1e-15"
    close $handle
    file copy -force [file join $sweep_folder $deck.sp] [file join $run $deck.sp]

    set startup [open [file join $run .spiceinit] w]
    puts $startup "set num_threads=1\nset ngbehavior=hsa"
    close $startup
    set here [pwd]
    cd $run
    set failed [catch {exec env SPICE_USERINIT_DIR=$run ngspice -b $deck.sp > $deck.log 2>@1} message]
    cd $here
    set handle [open [file join $run $deck.log]]
    set log [read $handle]
    close $handle
    if {$failed} {
        error "ngspice failed on $deck at $corner: $message"
    }
    return [parse_figures $log [expected_figures $deck]]
}

# rows of the summary: corner, figure, value, unit, limit, verdict
proc check {value relation limit} {
    if {$relation eq "<="} {
        return [expr {$value <= $limit ? "met" : "MISSED"}]
    }
    return [expr {$value >= $limit ? "met" : "MISSED"}]
}

proc summarise {results} {
    global corners
    set rows {}
    foreach corner $corners {
        # A negative or vanishing Ron means the switch fights itself (a shunt left on),
        # so the smallest value is held above zero as well.
        set ron [dict get $results $corner tswitch_ron]
        lassign [extreme $ron ron_kohm_ max] value level
        lappend rows [list $corner "T-switch Ron, largest (at $level V)" [format %.1f $value] kOhm "<= 50" [check $value <= 50]]
        lassign [extreme $ron ron_kohm_ min] value level
        lappend rows [list $corner "T-switch Ron, smallest (at $level V)" [format %.1f $value] kOhm ">= 0.1" [check $value >= 0.1]]
        set leak [dict get $results $corner tswitch_leak]
        set hot [string match ff_hot* $corner]
        foreach {name words} {open_input_nmos_pa "off input NMOS, 1.2 V" open_bus_nmos_pa "off bus NMOS, 1.2 V"} {
            set value [dict get $leak $name]
            set hot [string match ff_hot* $corner]
            set verdict [expr {$hot ? [check $value <= 60] : "-"}]
            lappend rows [list $corner $words [format %.1f $value] pA [expr {$hot ? "<= 60" : "-"}] $verdict]
        }
        foreach {name words} {open_input_pa "open switch, into input" open_bus_pa "open switch, from bus"} {
            lappend rows [list $corner $words [format %.1f [dict get $leak $name]] pA - -]
        }
        set value [dict get $leak closed_pa]
        set verdict [expr {$hot ? [check $value <= 100] : "-"}]
        lappend rows [list $corner "closed switch, shunt and junctions" [format %.1f $value] pA [expr {$hot ? "<= 100" : "-"}] $verdict]
        set pad [dict get $results $corner outswitch_ron]
        lassign [extreme $pad switch_ohm_ max] value level
        lappend rows [list $corner "output switch, largest (at $level V)" [format %.1f $value] Ohm "<= 120" [check $value <= 120]]
        lassign [extreme $pad rs_ohm_ min] value level
        lappend rows [list $corner "R_s" [format %.1f $value] Ohm ">= 250" [check $value >= 250]]
        lassign [extreme $pad out_to_pad_ohm_ max] value level
        lappend rows [list $corner "output switch and R_s, largest (at $level V)" [format %.1f $value] Ohm "<= 500" [check $value <= 500]]
        lassign [extreme $pad switch_ohm_ min] value level
        lappend rows [list $corner "output switch, smallest (at $level V)" [format %.1f $value] Ohm ">= 1" [check $value >= 1]]
    }
    return $rows
}

proc write_outputs {folder results rows} {
    global corners levels
    set handle [open [file join $folder ron.csv] w]
    puts $handle "level_v,[join [lmap corner $corners {string cat ron_kohm_ $corner}] ,],[join [lmap corner $corners {string cat out_to_pad_ohm_ $corner}] ,]"
    foreach level $levels {
        set line [list $level]
        foreach corner $corners {lappend line [dict get $results $corner tswitch_ron ron_kohm_$level]}
        foreach corner $corners {lappend line [dict get $results $corner outswitch_ron out_to_pad_ohm_$level]}
        puts $handle [join $line ,]
    }
    close $handle

    set handle [open [file join $folder summary.txt] w]
    foreach row $rows {
        puts $handle [format "%-16s %-46s %10s %-4s %-7s %s" {*}$row]
    }
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/switch_sweep"}]]
    set netlists [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build"}]
    file mkdir $folder
    set results [dict create]
    foreach corner $corners {
        foreach deck {tswitch_ron tswitch_leak outswitch_ron} {
            dict set results $corner $deck [run_deck $deck $corner $folder $netlists]
        }
    }
    set rows [summarise $results]
    write_outputs $folder $results $rows
    set missed 0
    foreach row $rows {
        puts [format "%-16s %-46s %10s %-4s %-7s %s" {*}$row]
        if {[lindex $row end] eq "MISSED"} {
            incr missed
        }
    }
    if {$missed} {
        puts "switch sweep: $missed figures missed"
        exit 1
    }
}
