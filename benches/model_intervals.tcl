#!/usr/bin/env tclsh
# Model intervals bench: the analog intervals of a read on the model and on the transistors

set root [pwd]
source [file join $root benches measure model.tcl]
source [file join $root benches lib model_runs.tcl]

# the pad load comes from each row's at = {cpad = ...}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CPAD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        die "$name is not set; run this bench through signoff, with a pad load"
    }
}
set osdi [file join $root build dewprobe_core.osdi]
bench_inputs [list $osdi benches/wake.sp benches/model_blocks.sp benches/model_intervals.sp]
set supply $::env(SIGNOFF_VDD)

# The sequencer's cycle counts, from the defaults of its RTL
proc sequencer_counts {} {
    set channel [open rtl/dewprobe_sequencer.sv]
    set text [read $channel]
    close $channel
    set counts {}
    foreach name {PRECHARGE_CYCLES SETTLE_CYCLES} {
        if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" $text -> value]} {
            error "rtl/dewprobe_sequencer.sv sets no $name"
        }
        lappend counts $value
    }
    return $counts
}

# The deck for one core: benches/model_intervals.sp with `head` after its title, `core` in
# place of its include of the core, the sequencer's counts, the wake bench's monitored nodes,
# and each case of the wake bench as its own run
proc intervals_deck {title head core cases counts} {
    set wake [logical_lines benches/wake.sp]
    set body [list $head]
    set written 0
    foreach line [split [deck_body benches/model_intervals.sp] \n] {
        if {[string match "*spice/dewprobe_core.spice" $line] && $core ne ""} {
            set line $core
        } elseif {[regexp {^\.param precharge_cycles=} $line]} {
            set line [format ".param precharge_cycles=%d settle_cycles=%d" {*}$counts]
            incr written
        } elseif {[string trim $line] eq ".end"} {
            continue
        }
        lappend body $line
    }
    if {$written != 1} {
        error "benches/model_intervals.sp sets the sequencer's counts on $written lines"
    }
    foreach name {vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7} {
        lappend body [element $wake $name]
    }
    lappend body ".control" "save v(bias_en) v(out_en) v(xdut.bufout) v(pad)"
    set number 0
    foreach values $cases {
        incr number
        dict for {name value} $values {
            lappend body "alterparam $name=$value"
        }
        lappend body "reset" "run" "wrdata intervals_$number.txt v(bias_en) v(out_en) v(xdut.bufout) v(pad)"
    }
    lappend body ".endc" ".end"
    return "$title\n[join $body \n]"
}

# Each case's two intervals. The pad must start nearer its preset than a quarter of the supply:
# it floats from 50 ns to out_en, and at ff_hot the clamp's leakage takes 0.2 V off a 5 pF pad.
proc case_intervals {folder cases band} {
    global supply
    set results {}
    set number 0
    foreach values $cases {
        incr number
        set rows [model::read_columns [file join $folder intervals_$number.txt] 8]
        set result [model::intervals $rows $supply $band 200e-9]
        set start [expr {[dict get $values pad_high] * $supply}]
        if {abs([dict get $result pad_start] - $start) > 0.25 * $supply} {
            error "case $number starts with the pad at [format %.3f [dict get $result pad_start]] V, not $start V"
        }
        lappend results $result
    }
    return $results
}

set wake [logical_lines benches/wake.sp]
if {[catch {
    set cases [wake_cases $wake]
    set band [model::spice_number [wake_setting $wake settle_band]]
} message]} {
    die "benches/wake.sp: $message"
}
if {[catch {set counts [sequencer_counts]} message]} {
    die $message
}

# block runs and the fit
lassign [fit_parameters $header $netlist $osdi] card figures
set core_file [file join $work model_core.spice]
write_core $core_file $card

# the cases on the transistors, then on the model
if {[catch {set text [intervals_deck "dewprobe analog intervals, transistors" ".include $header\n.include $netlist" "" \
        $cases $counts]} message]} {
    die $message
}
if {[catch {lassign [run_spice transistor_intervals $text [file join $work transistor]] output transistor_seconds} message]} {
    die $message
}
if {[catch {set transistor [case_intervals [file join $work transistor] $cases $band]} message]} {
    die "transistor_intervals: $message"
}
set text [intervals_deck "dewprobe analog intervals, model" ".control\npre_osdi $osdi\n.endc\n.include $header" \
    ".include $core_file" $cases $counts]
if {[catch {lassign [run_spice model_intervals $text [file join $work model]] output model_seconds} message]} {
    die $message
}
if {[catch {set model [case_intervals [file join $work model] $cases $band]} message]} {
    die "model_intervals: $message"
}

# figures
foreach interval {bufout pad} {
    set model_times [lmap result $model {dict get $result $interval}]
    set transistor_times [lmap result $transistor {dict get $result $interval}]
    if {[catch {lassign [model::signed_errors $model_times $transistor_times] errors worst} message]} {
        die "$interval: $message"
    }
    set number 0
    foreach m $model_times t $transistor_times error $errors {
        incr number
        puts [format "case%d_model_%s_ns = %.6g" $number $interval [expr {$m * 1e9}]]
        puts [format "case%d_transistor_%s_ns = %.6g" $number $interval [expr {$t * 1e9}]]
        puts [format "case%d_%s_error_pct = %.6g" $number $interval $error]
    }
    puts [format "%s_error_pct = %.6g" $interval $worst]
}
print_parameters $figures
puts [format "fit_runs = %d" [dict get $figures fit_runs]]
puts [format "fit_time_s = %.1f" [dict get $figures fit_seconds]]
puts [format "transistor_time_s = %.1f" $transistor_seconds]
puts [format "model_time_s = %.1f" $model_seconds]
