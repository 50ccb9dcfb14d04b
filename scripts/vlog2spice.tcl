#!/usr/bin/env tclsh
# Gate-level Verilog from Yosys to a SPICE subcircuit of kit standard cells
#
#   tclsh scripts/vlog2spice.tcl NETLIST.v KIT.spice OUTPUT.spice ?-ports {name ...}? ?-supplies {vdd vss}?
#
# Cell pins are written in the order of the kit's .subckt line, matched by name, so Liberty
# order in the netlist does not matter. Bus bits become name plus index (sel[0] is sel0).
# VPWR and VPB go to the positive supply, VGND and VNB to the negative one. The kit's
# definitions of the cells used are copied after the subcircuit, so the file stands alone.

namespace eval vlog2spice {
    variable power_pins {VPWR vdd VPB vdd VGND vss VNB vss}
}

proc vlog2spice::fail {message} {
    return -code error -errorcode {VLOG2SPICE} "vlog2spice: $message"
}

# Kit subcircuits: name -> {pins text}
proc vlog2spice::read_kit {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read kit netlist $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set cells [dict create]
    set current ""
    set body {}
    set pins {}
    set header_open 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {$current eq ""} {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $trimmed -> name rest]} {
                set current $name
                set pins [regexp -all -inline {\S+} $rest]
                set body [list $line]
                set header_open 1
            }
            continue
        }
        lappend body $line
        if {$header_open && [string index $trimmed 0] eq "+"} {
            lappend pins {*}[regexp -all -inline {\S+} [string range $trimmed 1 end]]
            continue
        }
        set header_open 0
        if {[regexp -nocase {^\.ends} $trimmed]} {
            # parameters on the header are not pins
            set pins [lsearch -all -inline -not -glob $pins *=*]
            dict set cells $current [list $pins [join $body \n]]
            set current ""
        }
    }
    if {$current ne ""} {
        fail "kit netlist $path ends inside .subckt $current"
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt in kit netlist $path"
    }
    return $cells
}

# Verilog identifier or bit select to a SPICE node name
proc vlog2spice::node_name {identifier} {
    set identifier [string trim $identifier]
    if {[string index $identifier 0] eq "\\"} {
        set identifier [string range $identifier 1 end]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*([0-9]+)\s*\]$} $identifier -> base index]} {
        return $base$index
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$.]*$} $identifier]} {
        return $identifier
    }
    fail "cannot name net '$identifier'"
}

# Statements of the one module in a netlist, comments and attributes removed
proc vlog2spice::statements {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all -line {//.*$} $text " " text

    set module_count [regexp -all {(^|\s)module\s} $text]
    if {$module_count != 1} {
        fail "expected one module in the netlist, found $module_count"
    }
    if {![regexp {(^|\s)module\s+(.*?)\s+endmodule\s*$} $text -> - inner]} {
        fail "module without endmodule"
    }

    # Escaped identifiers end at white space and may hold ';', so they are swapped out first
    set escaped {}
    set result ""
    set position 0
    while {[regexp -start $position -indices {\\[^\s]+} $text match]} {
        lassign $match first last
        append result [string range $text $position [expr {$first - 1}]]
        set token [string range $text $first $last]
        append result " @[llength $escaped]@ "
        lappend escaped $token
        set position [expr {$last + 1}]
    }
    append result [string range $text $position end]
    if {![regexp {(^|\s)module\s+(.*?)\s+endmodule\s*$} $result -> - inner]} {
        fail "module without endmodule"
    }

    set statements {}
    foreach statement [split $inner ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        while {[regexp {@([0-9]+)@} $statement -> index]} {
            regsub {@[0-9]+@} $statement [string map {\\ \\\\ & \\&} [lindex $escaped $index]] statement
        }
        lappend statements [regsub -all {\s+} $statement " "]
    }
    return $statements
}

proc vlog2spice::convert {netlist_path kit_path output_path args} {
    variable power_pins
    set options [dict merge {-ports {} -supplies {vdd vss}} $args]
    lassign [dict get $options -supplies] positive negative

    set cells [read_kit $kit_path]
    if {[catch {open $netlist_path} channel]} {
        fail "cannot read netlist $netlist_path"
    }
    set text [read $channel]
    close $channel
    set statements [statements $text]

    # Header
    set header [lindex $statements 0]
    if {![regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*(\((.*)\))?$} $header -> module - port_text]} {
        fail "cannot read the module header '$header'"
    }
    set module_ports {}
    foreach port [split $port_text ,] {
        if {[string trim $port] ne ""} {
            lappend module_ports [node_name $port]
        }
    }

    set directions [dict create]
    set instances {}
    set aliases [dict create]
    foreach statement [lrange $statements 1 end] {
        if {[regexp {^(input|output|inout)\s+(\[\s*([0-9]+)\s*:\s*([0-9]+)\s*\]\s*)?(.+)$} \
                $statement -> direction range msb lsb names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {$range ne ""} {
                    set low [expr {min($msb, $lsb)}]
                    set high [expr {max($msb, $lsb)}]
                    for {set bit $low} {$bit <= $high} {incr bit} {
                        dict set directions [node_name "$name\[$bit\]"] $direction
                    }
                } else {
                    dict set directions [node_name $name] $direction
                }
            }
        } elseif {[regexp {^wire\s} $statement]} {
            continue
        } elseif {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            if {[regexp {^[0-9]*'[bhdo]} $right]} {
                fail "constant assignment '$statement': tie constants with the kit's conb cell"
            }
            dict set aliases [node_name $left] [node_name $right]
        } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            lappend instances [list $cell $instance $connections]
        } else {
            fail "cannot read statement '[string range $statement 0 80]'"
        }
    }
    if {[dict size $aliases] > 0} {
        fail "assign statements ([join [dict keys $aliases] {, }]) join nets; insert buffers instead"
    }

    # Ports in the requested order
    set ports [dict get $options -ports]
    if {$ports eq {}} {
        set ports $module_ports
    }
    foreach port $module_ports {
        if {![dict exists $directions $port]} {
            fail "port $port has no direction"
        }
    }
    set wanted [lsort $ports]
    if {$wanted ne [lsort $module_ports]} {
        fail "ports differ: netlist has [lsort $module_ports], asked for $wanted"
    }

    # Instances
    set lines {}
    set used {}
    foreach item $instances {
        lassign $item cell instance connections
        if {![dict exists $cells $cell]} {
            fail "unknown cell $cell (instance $instance) not in $kit_path"
        }
        set pin_nets [dict create]
        foreach connection [split $connections ,] {
            set connection [string trim $connection]
            if {$connection eq ""} continue
            if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$} $connection -> pin net]} {
                fail "instance $instance: cannot read connection '$connection' (connect by name)"
            }
            set net [string trim $net]
            if {[regexp {^[0-9]*'[bhdo]} $net]} {
                fail "instance $instance pin $pin is tied to $net: tie constants with the kit's conb cell"
            }
            if {$net eq ""} {
                set net "unconnected_[node_name $instance]_$pin"
            } else {
                set net [node_name $net]
            }
            if {[dict exists $pin_nets $pin]} {
                fail "instance $instance connects pin $pin twice"
            }
            dict set pin_nets $pin $net
        }

        lassign [dict get $cells $cell] kit_pins
        set nodes {}
        foreach pin $kit_pins {
            if {[dict exists $pin_nets $pin]} {
                lappend nodes [dict get $pin_nets $pin]
                dict unset pin_nets $pin
            } elseif {[dict exists $power_pins $pin]} {
                lappend nodes [expr {[dict get $power_pins $pin] eq "vdd" ? $positive : $negative}]
            } else {
                fail "instance $instance of $cell leaves pin $pin unconnected"
            }
        }
        if {[dict size $pin_nets] > 0} {
            fail "instance $instance: $cell has no pin [join [dict keys $pin_nets] {, }]"
        }
        lappend lines "X[node_name $instance] [join $nodes] $cell"
        if {$cell ni $used} {
            lappend used $cell
        }
    }
    if {[llength $instances] == 0} {
        fail "no cell instances in $netlist_path"
    }

    # Output
    set output {}
    lappend output "* $module: gate netlist of [llength $instances] kit cells"
    lappend output "* Generated by scripts/vlog2spice.tcl from [file tail $netlist_path]; do not edit."
    lappend output ""
    lappend output ".subckt $module [join $ports] $positive $negative"
    lappend output {*}$lines
    lappend output ".ends $module"
    lappend output ""
    lappend output "* Kit cells used above, copied from [file tail $kit_path]"
    foreach cell [lsort $used] {
        lappend output [lindex [dict get $cells $cell] 1]
        lappend output ""
    }

    set temporary $output_path.part
    set channel [open $temporary w]
    puts -nonewline $channel [join $output \n]
    close $channel
    file rename -force $temporary $output_path
    return [llength $instances]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 3 || [llength $::argv] % 2 == 0} {
        puts stderr "usage: tclsh vlog2spice.tcl NETLIST.v KIT.spice OUTPUT.spice ?-ports {names}? ?-supplies {vdd vss}?"
        exit 2
    }
    if {[catch {vlog2spice::convert {*}$::argv} count]} {
        puts stderr $count
        exit 1
    }
    puts "[lindex $::argv 2]: $count cells"
}
