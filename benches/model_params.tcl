#!/usr/bin/env tclsh
# Model parameters alone: the block runs of the model bench, for rows that a short bench can hold

set root [pwd]
source [file join $root benches measure model.tcl]
source [file join $root benches lib model_runs.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        die "$name is not set; run this bench through signoff"
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set work $::env(SIGNOFF_DIR)
foreach path [list $header $netlist benches/model_blocks.sp] {
    if {![file readable $path]} {
        die "missing $path"
    }
}

set figures [block_parameters $header $netlist]
dict with figures {}
puts [format "ron_in_kohm = %.6g" [expr {$ron_in / 1e3}]]
puts [format "c_bus_ff = %.6g" [expr {$c_bus * 1e15}]]
puts [format "offset_mv = %.6g" [expr {$offset * 1e3}]]
puts [format "gain_db = %.6g" [expr {20 * log10($gain)}]]
puts [format "f_cl_mhz = %.6g" [expr {$f_cl / 1e6}]]
puts [format "sr_rise_v_per_us = %.6g" [expr {$sr_rise / 1e6}]]
puts [format "sr_fall_v_per_us = %.6g" [expr {$sr_fall / 1e6}]]
puts [format "tau_bias_ns = %.6g" [expr {$tau_bias * 1e9}]]
puts [format "r_out_ohm = %.6g" $r_out]
puts [format "blocks_time_s = %.1f" $seconds]
