# Model cards of one SKY130 corner, with the passive corner swapped in
#
# The kit's .lib sections pair every transistor corner with typical passives, so the
# section is written out here and its res_nom/cap_nom files are replaced, as the
# signoff header does for a corner with res and cap set.

proc corner_section {folder name} {
    set handle [open [file join $folder sky130.lib.spice]]
    set text [read $handle]
    close $handle
    # Tcl takes a whole expression's greediness from its first quantifier, so the
    # section is cut out by index instead of by a lazy match
    if {![regexp -indices -lineanchor "^\\.lib $name\[ \t\]*\$" $text start]} {
        error "no section $name in [file join $folder sky130.lib.spice]"
    }
    set from [expr {[lindex $start 1] + 1}]
    set to [string first "\n.endl" $text $from]
    if {$to < 0} {
        error "section $name has no .endl"
    }
    set body [string range $text $from $to]
    set lines {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        if {[string match ".lib *" $line]} {
            lappend lines {*}[corner_section [file dirname [file join $folder [lindex $words 1]]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join $folder [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# process tt/ss/ff, passives typ/low/high
proc corner_models {process passives} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set lines [corner_section [file join $env(PDK_ROOT) sky130A libs.tech combined] $process]
    if {$passives ne "typ"} {
        set text [join $lines \n]
        if {[string first res_nom $text] < 0} {
            error "section $process names no passive corner to replace"
        }
        set text [string map [list res_typical__cap_typical res_${passives}__cap_$passives \
            res_nom res_$passives cap_nom cap_$passives] $text]
        set lines [split $text \n]
    }
    return $lines
}

# name process vdd temp passives: the project's corners, then crossings of the
# specification's ranges that none of them covers
set corner_table {
    tt              tt 1.8  27  typ
    ss_cold         ss 1.62 -40 high
    ss_hot          ss 1.62 100 high
    ff_hot          ff 1.98 100 low
    ss_cold_res_low ss 1.62 -40 low
    ff_cold_res_low ff 1.98 -40 low
    ff_hot_low_vdd  ff 1.62 100 low
}

proc corner_header {name} {
    global corner_table
    foreach {corner process vdd temp passives} $corner_table {
        if {$corner eq $name} {
            set lines [corner_models $process $passives]
            lappend lines ".temp $temp" ".param vdd=$vdd"
            return [join $lines \n]
        }
    }
    error "unknown corner $name"
}
