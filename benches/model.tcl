#!/usr/bin/env tclsh
# Model bench: parameters from the core alone, then the wake bench on the model and on the transistors

set root [pwd]
source [file join $root benches measure model.tcl]
source [file join $root benches lib model_runs.tcl]

set osdi [file join $root build dewprobe_core.osdi]
bench_inputs [list $osdi benches/wake.sp benches/model_blocks.sp]

# The wake bench itself, with each case's wake-up time printed
proc wake_deck {title extra} {
    set body [deck_body benches/wake.sp]
    set cases [regexp -all -inline -line {^set wake_(\d+) = } $body]
    set numbers {}
    foreach {match number} $cases {
        lappend numbers $number
    }
    if {[llength $numbers] == 0} {
        die "benches/wake.sp sets no wake_N"
    }
    set echoes {}
    foreach number $numbers {
        lappend echoes "echo \"case_wake_$number = \$wake_$number\""
    }
    set end [string last "\n.endc" $body]
    if {$end < 0} {
        die "benches/wake.sp has no .endc"
    }
    set body "[string range $body 0 $end][join $echoes \n]\n[string range $body [expr {$end + 1}] end]"
    return [list "$title\n$extra\n$body" $numbers]
}

# Model cases of the wake bench in one run: one sequencer, a model core for each case.
# The sequencer registers chan_sel on the edge that raises chan_en, so each core's chan_sel
# is held at its case's channel and the selection is timed by chan_en alone.
proc model_wake_deck {core_file} {
    global root header osdi
    set wake [logical_lines benches/wake.sp]
    set harness [logical_lines benches/lib/harness.spice]
    set top [logical_lines spice/dewprobe.spice]
    set cases [wake_cases $wake]
    set band [wake_setting $wake settle_band]
    set window [wake_setting $wake settle_window]
    set parameters [dict keys [lindex $cases 0]]
    set first [lindex $cases 0]

    set deck [list "dewprobe wake-up, core as its model, the wake bench's cases in one run" \
        ".control" "pre_osdi $osdi" ".endc" ".include $header" \
        ".include [file join $root build dewprobe_sequencer.spice]" \
        ".include [file join $root benches lib ibias_gen.spice]" ".include $core_file"]

    # shared: supplies, bias, clock, reset, request, the sequencer and its wires; the harness's
    # parameters too, such as a pad load written as {cpad}
    foreach line [lrange $wake 1 end] {
        if {[regexp -nocase {^\.(param|options|tran|model)\M} $line]} {
            lappend deck $line
        }
    }
    foreach line $harness {
        if {[regexp -nocase {^\.param\M} $line] && $line ni $deck} {
            lappend deck $line
        }
    }
    foreach name {vdd vref xgen rclk rrst ren rsel0 rsel1 rsel2 vclk vrst} {
        lappend deck [element $harness $name]
    }
    foreach name {cbias ven vpre_ctl} {
        lappend deck [element $wake $name]
    }
    foreach name {vsel0 vsel1 vsel2} {
        lappend deck [with_values [element $wake $name] $first]
    }
    foreach name {xseq cw_bias cw_pre cw_shunt cw_chan cw_sel0 cw_sel1 cw_sel2 cw_out} {
        regsub -all {(\s)vss(?=\s|$)} [element $top $name] {\10} line
        lappend deck $line
    }

    # each case: monitored nodes, pad preset and load, model core
    set nodes {s0 s1 s2 s3 s4 s5 s6 s7 in0 in1 in2 in3 in4 in5 in6 in7 pre pad chan_sel0 chan_sel1 chan_sel2}
    set number 0
    foreach values $cases {
        incr number
        foreach name {vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vpre spre} {
            lappend deck [case_line [element $wake $name] $number $values $nodes]
        }
        foreach name {rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 cpad} {
            lappend deck [case_line [element $harness $name] $number $values $nodes]
        }
        regsub -all {(\s)vss(?=\s|$)} [element $top xcore] {\10} line
        lappend deck [case_line $line $number $values $nodes]
        foreach bit {0 1 2} {
            lappend deck "vcsel${bit}_c$number chan_sel${bit}_c$number 0 {[dict get $values sel${bit}v]*vdd}"
        }
    }

    # settle time of each pad from the rise of en, as in the wake bench
    lappend deck ".control" "save v(en) v(vdd)"
    for {set i 1} {$i <= $number} {incr i} {
        lappend deck "save v(pad_c$i)"
    }
    lappend deck "run" "let vhalf = mean(v(vdd)) / 2" "meas tran t_en when v(en)=\$&vhalf rise=1"
    for {set i 1} {$i <= $number} {incr i} {
        lappend deck "let settle_sig = v(pad_c$i)" "let settle_t0 = t_en" "let settle_band = $band" \
            "let settle_window = $window" "source [file join $root benches measure settle.ctl]" \
            "echo \"case_wake_$i = \$&settle_time\"" \
            "unlet pad_start" "meas tran pad_start find v(pad_c$i) at=\$&t_en"
        if {[dict get [lindex $cases [expr {$i - 1}]] pad_high]} {
            lappend deck "if pad_start < mean(v(vdd)) - 0.2"
        } else {
            lappend deck "if pad_start > 0.2"
        }
        lappend deck "echo \"model case $i starts with the pad at \$&pad_start V\"" "quit 2" "end"
    }
    lappend deck ".endc" ".end"
    set numbers {}
    for {set i 1} {$i <= $number} {incr i} {
        lappend numbers $i
    }
    return [list [join $deck \n] $numbers]
}

proc case_times {output numbers} {
    set names {}
    foreach number $numbers {
        lappend names case_wake_$number
    }
    set figures [model::printed $output $names]
    set times {}
    foreach name $names {
        lappend times [dict get $figures $name]
    }
    return $times
}

# block runs and the fit
lassign [fit_parameters $header $netlist $osdi] card figures
set core_file [file join $work model_core.spice]
write_core $core_file $card

# the model's 20 pF fall against the transistors', from the fitted card
if {[catch {set model_figures [model_block_figures $header $osdi $card]} message]} {
    die $message
}
if {[catch {lassign [model::signed_errors [list [dict get $model_figures sr_fall_20]] \
        [list [dict get $figures sr_fall_20]]] fall_errors fall_error} message]} {
    die "20 pF fall: $message"
}

# wake-up of the model under the sequencer's kit cells
lassign [model_wake_deck $core_file] text numbers
if {[catch {lassign [run_spice model_wake $text] output model_seconds} message]} {
    die $message
}
if {[catch {set model_times [case_times $output $numbers]} message]} {
    die "model_wake: $message"
}

# wake-up of the transistors, the same deck
lassign [wake_deck "dewprobe wake-up, transistors" ".include $header\n.include $netlist"] text numbers
if {[catch {lassign [run_spice transistor_wake $text] output transistor_seconds} message]} {
    die $message
}
if {[catch {set transistor_times [case_times $output $numbers]} message]} {
    die "transistor_wake: $message"
}

if {[catch {lassign [model::signed_errors $model_times $transistor_times] errors worst} message]} {
    die $message
}

# figures
foreach number $numbers model $model_times transistor $transistor_times error $errors {
    puts [format "case%d_model_wake_us = %.6g" $number [expr {$model * 1e6}]]
    puts [format "case%d_transistor_wake_us = %.6g" $number [expr {$transistor * 1e6}]]
    puts [format "case%d_wake_error_pct = %.6g" $number $error]
}
puts [format "wake_error_pct = %.6g" $worst]
puts [format "model_sr_fall_20p_v_per_us = %.6g" [expr {[dict get $model_figures sr_fall_20] / 1e6}]]
puts [format "slew_fall_20p_error_pct = %.6g" $fall_error]
print_parameters $figures
puts [format "model_wake_time_s = %.1f" $model_seconds]
puts [format "transistor_wake_time_s = %.1f" $transistor_seconds]
