# Runs of the model bench, shared with make model-scan: decks, ngspice, block parameters, model card

proc die {message} {
    puts stderr "model: $message"
    exit 1
}

# signoff's header, netlist and run folder into header, netlist and work; every file in
# `paths` must be readable
proc bench_inputs {paths} {
    global header netlist work
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            die "$name is not set; run this bench through signoff"
        }
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set work $::env(SIGNOFF_DIR)
    foreach path [concat [list $header $netlist] $paths] {
        if {![file readable $path]} {
            die "missing $path (make model builds the OSDI file)"
        }
    }
}

# The block runs' parameters as bench figures
proc print_parameters {figures} {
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
}

# Deck text without its title, .include paths and sourced scripts made absolute
proc deck_body {path} {
    global root
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file dirname [file normalize $path]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> file]} {
            set line ".include [file normalize [file join $folder $file]]"
        } elseif {[regexp {^(\s*source\s+)(\S+)\s*$} $line -> command file]} {
            set line "$command[file normalize [file join $root $file]]"
        }
        lappend body $line
    }
    return [join $body \n]
}

# Runs one deck in the work folder; any error line or a non-zero exit stops the bench
proc run_spice {name text} {
    global work
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $work
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} detail]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    set channel [open $log]
    set output [read $channel]
    close $channel
    set errors [regexp -all -inline -line \
        {^.*(?:\mError\M|\mERROR\M|error:|Fatal|FATAL|failed!|aborted|Timestep too small|no such vector|Unable to open).*$} $output]
    if {$failed || [llength $errors] > 0} {
        die "$name: [expr {$failed ? $detail : [lindex $errors 0]}]; see $log"
    }
    return [list $output $seconds]
}

# Block runs on the core alone (benches/model_blocks.sp); returns the model's parameters.
# The edge times and level windows are those of that deck.
proc block_parameters {header netlist} {
    global work
    set text "dewprobe model parameters\n.include $header\n.include $netlist\n[deck_body benches/model_blocks.sp]"
    lassign [run_spice model_blocks $text] output seconds
    if {[catch {
        set op [model::printed $output {offset_v read_current_a}]
        set ac [model::read_columns [file join $work model_ac.txt] 15]
        set tran [model::read_columns [file join $work model_tran.txt] 4]
        set figures [model::ac_figures $ac 10e3 10e-12]
        set figures [dict merge $figures [model::tran_figures $tran 20.625e-9 1020e-9 \
            [dict get $op read_current_a] 1200e-9 1500e-9]]
        dict set figures offset [dict get $op offset_v]
        dict set figures seconds $seconds
    } message]} {
        die "model_blocks: $message"
    }
    return $figures
}

# dewprobe_core as its Verilog-A model with these parameters, written to `path`
proc write_core {path figures} {
    dict with figures {}
    set channel [open $path w]
    puts $channel "* dewprobe_core as its Verilog-A model, parameters from model_blocks"
    puts $channel ".subckt dewprobe_core in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en chan_en"
    puts $channel "+ chan_sel0 chan_sel1 chan_sel2 out_en vdd vss"
    puts $channel "ncore in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en chan_en"
    puts $channel "+ chan_sel0 chan_sel1 chan_sel2 out_en vdd vss dewprobe_core_fit"
    puts $channel ".ends dewprobe_core"
    puts $channel [format {.model dewprobe_core_fit dewprobe_core ron_in=%.6g c_bus=%.6g offset=%.6g gain=%.6g
+ f_cl=%.6g sr_rise=%.6g sr_fall=%.6g tau_bias=%.6g r_out=%.6g c_load=10p} \
        $ron_in $c_bus $offset $gain $f_cl $sr_rise $sr_fall $tau_bias $r_out]
    close $channel
}

# Logical lines of a netlist file: continuations joined, comments and blank lines dropped
proc logical_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The line that defines element `name` (first word, any case), exactly one
proc element {lines name} {
    set found {}
    foreach line $lines {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines define $name"
    }
    return [lindex $found 0]
}

# The wake bench's cases: each block of alterparam lines ahead of a run, as a dict
proc wake_cases {lines} {
    set cases {}
    set current {}
    foreach line $lines {
        if {[regexp {^alterparam\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set current $name $value
        } elseif {[regexp {^run\s*$} $line]} {
            if {[dict size $current] == 0} {
                error "the wake deck runs a case without alterparam lines"
            }
            lappend cases $current
            set current {}
        }
    }
    if {[llength $cases] == 0} {
        error "the wake deck holds no cases"
    }
    return $cases
}

# One value that every case of the wake bench sets alike, from a 'let NAME = VALUE' line
proc wake_setting {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp "^let\\s+$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    set values [lsort -unique $values]
    if {[llength $values] != 1} {
        error "the wake deck sets $name to '[join $values {, }]'"
    }
    return [lindex $values 0]
}

# Case copy of a line: element and case nodes renamed, case parameters written in as numbers
proc case_line {line number values nodes} {
    regsub {^(\S+)} $line "\\1_c$number" line
    foreach node $nodes {
        regsub -all "(\\s)${node}(?=\\s|\$)" $line "\\1${node}_c$number" line
    }
    return [with_values $line $values]
}

proc with_values {line values} {
    dict for {name value} $values {
        regsub -all "\\m$name\\M" $line $value line
    }
    return $line
}
