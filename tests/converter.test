# Tests of scripts/vlog2spice.tcl; run from the project root
package require tcltest
namespace import ::tcltest::*

source scripts/vlog2spice.tcl

set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
set cases tests/cases
set work [makeDirectory converter_work]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc convert_case {name args} {
    global kit cases work
    vlog2spice::convert $cases/converter_$name.v $kit $work/$name.spice {*}$args
    return [read_text $work/$name.spice]
}

proc instance_line {text instance} {
    foreach line [split $text \n] {
        if {[string match "X$instance *" $line]} {
            return $line
        }
    }
    return ""
}

test kit-readable {the kit's cell netlist is there} -body {
    file readable $kit
} -result 1

test kit-order {dfrtp_1 pins come out in the kit's order, not Liberty's} -body {
    instance_line [convert_case order] _2_
} -result {X_2_ clk _0_ rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1}

test kit-order-nand {nand2_1 pins by name, supplies last} -body {
    instance_line [convert_case order] _1_
} -result {X_1_ d0 d1 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1}

test ports {bus bits become name plus index, in the order asked for} -body {
    set text [convert_case order -ports {rst_n clk d1 d0 q}]
    regexp -line {^\.subckt order_case .*$} $text header
    set header
} -result {.subckt order_case rst_n clk d1 d0 q vdd vss}

test ports-mismatch {a port list that differs from the netlist fails} -body {
    convert_case order -ports {clk d0 d1 q}
} -returnCodes error -match glob -result {vlog2spice: ports differ*}

test copied-cells {each cell used is copied once from the kit, and no other} -body {
    set text [convert_case order]
    list [regexp -all -line {^\.subckt sky130_fd_sc_hd__dfrtp_1 } $text] \
        [regexp -all -line {^\.subckt sky130_fd_sc_hd__nand2_1 } $text] \
        [regexp -all -line {^\.subckt } $text] \
        [regexp -all -line {^\.ends} $text]
} -result {1 1 3 3}

test copied-body {the copied definition matches the kit's text} -body {
    set kit_cells [vlog2spice::read_kit $kit]
    set body [lindex [dict get $kit_cells sky130_fd_sc_hd__dfrtp_1] 1]
    expr {[string first $body [convert_case order]] >= 0}
} -result 1

test unknown-cell {a cell missing from the kit fails by name} -body {
    convert_case unknown
} -returnCodes error -match glob -result {vlog2spice: unknown cell nokit_inv_1*}

test garbled {a netlist cut short fails} -body {
    convert_case garbled
} -returnCodes error -match glob -result {vlog2spice: module without endmodule*}

test constant {a pin tied to a constant fails} -body {
    convert_case constant
} -returnCodes error -match glob -result {*tie constants with the kit's conb cell*}

test open-pin {an input left out fails} -body {
    convert_case open_pin
} -returnCodes error -match glob -result {*leaves pin B unconnected*}

test missing-netlist {a missing netlist fails} -body {
    vlog2spice::convert $cases/converter_absent.v $kit $work/absent.spice
} -returnCodes error -match glob -result {vlog2spice: cannot read netlist*}

test missing-kit {a missing kit netlist fails} -body {
    vlog2spice::convert $cases/converter_order.v $work/nokit.spice $work/order.spice
} -returnCodes error -match glob -result {vlog2spice: cannot read kit netlist*}

test no-partial-output {a failed conversion leaves no output file} -body {
    file delete $work/unknown.spice
    catch {convert_case unknown}
    file exists $work/unknown.spice
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
