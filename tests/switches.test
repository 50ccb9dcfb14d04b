# Switch cells: decoder generator, ports, sweep measurements and planted bugs

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root sweeps run_sweeps.tcl]

proc temporary_folder {} {
    exec mktemp -d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] switches.XXXXXX]
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Netlists the cells of folder/xschem into folder/build as the Makefile does
proc netlist {folder cells} {
    global env
    file mkdir [file join $folder build] [file join $env(HOME) .xschem]
    foreach cell $cells {
        exec xschem -n -s -q -x --rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
            --tcl {set top_is_subckt 1; set undo_type memory} -o [file join $folder build] -N $cell.spice \
            [file join $folder xschem $cell.sch] 2>@1
        if {![regexp -line "^\\.subckt $cell " [read_file [file join $folder build $cell.spice]]]} {
            error "no subcircuit $cell"
        }
    }
    return [file join $folder build]
}

# A copy of the switch schematics, with an optional planted bug, netlisted
proc patched_netlists {{fault {}}} {
    global root
    set folder [temporary_folder]
    file mkdir [file join $folder xschem]
    foreach path [glob [file join $root xschem dewprobe_*.sch] [file join $root xschem dewprobe_*.sym]] {
        file copy $path [file join $folder xschem]
    }
    if {$fault ne {}} {
        exec patch -s -p1 -d $folder -i [file join $root tests faults $fault]
    }
    return [netlist $folder {dewprobe_tswitch dewprobe_decoder dewprobe_precharge dewprobe_outswitch dewprobe_clamp}]
}

# Sweeps the netlists at every corner; a folder made by patched_netlists is removed after
proc sweep {netlists {remove 0}} {
    global corners
    set folder [temporary_folder]
    set results [dict create]
    foreach corner $corners {
        foreach deck {tswitch_ron tswitch_leak outswitch_ron} {
            dict set results $corner $deck [run_deck $deck $corner $folder $netlists]
        }
    }
    file delete -force $folder
    if {$remove} {
        file delete -force [file dirname $netlists]
    }
    return $results
}

# rows of the summary that were missed, as corner and figure
proc missed {results} {
    set missed {}
    foreach row [summarise $results] {
        if {[lindex $row end] eq "MISSED"} {
            lappend missed "[lindex $row 0] [lindex $row 1]"
        }
    }
    return $missed
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# decoder generator
test decoder-generated {the committed decoder schematic is its script's output} -body {
    set folder [temporary_folder]
    file copy [file join $root xschem dewprobe_decoder.tcl] $folder
    exec tclsh [file join $folder dewprobe_decoder.tcl]
    set same [expr {[read_file [file join $folder dewprobe_decoder.sch]] eq [read_file [file join $root xschem dewprobe_decoder.sch]]
        && [read_file [file join $folder dewprobe_decoder.sym]] eq [read_file [file join $root xschem dewprobe_decoder.sym]]}]
    file delete -force $folder
    set same
} -result 1

# ports
set netlists [patched_netlists]
foreach {cell ports} {
    dewprobe_tswitch {in bus on on_b shunt vdd vss}
    dewprobe_decoder {chan_en shunt_off sel0 sel1 sel2 ibias on0 on1 on2 on3 on4 on5 on6 on7 on_b0 on_b1 on_b2 on_b3 on_b4 on_b5 on_b6 on_b7 shunt0 shunt1 shunt2 shunt3 shunt4 shunt5 shunt6 shunt7 vdd vss}
    dewprobe_precharge {bus pre_en vdd vss}
    dewprobe_outswitch {out node out_en vdd vss}
    dewprobe_clamp {node pad vdd vss}
} {
    test ports-$cell "$cell ports in interface order" -body {
        set text [string map {"\n+" ""} [read_file [file join $netlists $cell.spice]]]
        regexp -line "^\\.subckt $cell (.*)$" $text -> found
        string trim $found
    } -result $ports
}

# parsing
test parse-known {figures are read by name} -body {
    parse_figures "x\nopen_input_pa = 12.5\nnoise = 3\nclosed_pa = -1e-3\n" {open_input_pa closed_pa}
} -result {open_input_pa 12.5 closed_pa -1e-3}

test parse-missing {a missing figure fails} -body {
    parse_figures "open_input_pa = 12.5\n" {open_input_pa closed_pa}
} -returnCodes error -result {figure closed_pa missing}

test parse-garbled {a figure that is not a number fails} -body {
    parse_figures "open_input_pa = 12.5pA\n" {open_input_pa}
} -returnCodes error -result {figure open_input_pa is not a number: 12.5pA}

test parse-twice {a figure printed twice fails} -body {
    parse_figures "open_input_pa = 1\nopen_input_pa = 2\n" {open_input_pa}
} -returnCodes error -result {figure open_input_pa printed twice}

test extreme-orders {largest and smallest, whichever comes first} -body {
    list [extreme {ron_kohm_0.70 3 ron_kohm_0.95 9} ron_kohm_ max] \
        [extreme {ron_kohm_0.70 9 ron_kohm_0.95 3} ron_kohm_ max] \
        [extreme {rs_ohm_0.70 140 rs_ohm_0.95 120} rs_ohm_ min] \
        [extreme {rs_ohm_0.70 120 rs_ohm_0.95 140} rs_ohm_ min]
} -result {{9 0.95} {9 0.70} {120 0.95} {120 0.70}}

test extreme-none {no matching figure fails} -body {
    extreme {rs_ohm_0.70 1} ron_kohm_ max
} -returnCodes error -result {no figure starts with ron_kohm_}

# sweep decks against known resistances
set known [file join $root tests cases switch_sweep]
set folder [temporary_folder]

test deck-ron-known {20 kOhm switch reads 20 kOhm at every level} -body {
    set figures [run_deck tswitch_ron tt $folder $known]
    list [near [lindex [extreme $figures ron_kohm_ max] 0] 20.0 0.1] [near [lindex [extreme $figures ron_kohm_ min] 0] 20.0 0.1]
} -result {1 1}

test deck-pad-known {60 Ohm switch and 140 Ohm R_s are told apart} -body {
    set figures [run_deck outswitch_ron tt $folder $known]
    list [near [dict get $figures out_to_pad_ohm_0.95] 200 0.5] [near [dict get $figures switch_ohm_0.95] 60 0.5] \
        [near [dict get $figures rs_ohm_0.95] 140 0.5]
} -result {1 1 1}

test deck-leak-known {100 pA from the input side, 200 pA from the bus side} -body {
    set figures [run_deck tswitch_leak tt $folder $known]
    list [near [dict get $figures open_input_pa] 100 1] [near [dict get $figures open_bus_pa] 200 1] \
        [near [dict get $figures closed_pa] 300 1] [expr {[dict get $figures open_input_nmos_pa] < 1}]
} -result {1 1 1 1}

test deck-no-netlist {a missing netlist fails} -body {
    run_deck tswitch_ron tt $folder [file join $folder nowhere]
} -returnCodes error -match glob -result {no netlist *}

file delete -force $folder

# the cells themselves
test cells-met {every switch figure is met at every corner} -body {
    missed [sweep $netlists]
} -result {}

# planted bugs
test fault-short-lvt {short series NMOS leaks past 60 pA at ff_hot} -body {
    set found [missed [sweep [patched_netlists tswitch_short_lvt.patch] 1]]
    lsearch -all -inline $found "ff_hot *"
} -result {{ff_hot off input NMOS, 1.2 V} {ff_hot off bus NMOS, 1.2 V}}

test fault-shunt-on {a shunt left on while the channel is selected is caught} -body {
    set found [missed [sweep [patched_netlists tswitch_shunt_on.patch] 1]]
    expr {"ff_hot closed switch, shunt and junctions" in $found && [llength [lsearch -all $found "*T-switch Ron, smallest*"]] == [llength $corners]}
} -result 1

test fault-narrow-outswitch {half-width output switch exceeds 120 Ohm at ss_cold} -body {
    set found [missed [sweep [patched_netlists outswitch_narrow.patch] 1]]
    llength [lsearch -all $found "ss_cold output switch, largest*"]
} -result 1

file delete -force [file dirname $netlists]

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
