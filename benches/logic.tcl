#!/usr/bin/env tclsh
# Sequencer testbench and reset test in Icarus; prints failures and reset_unknowns

proc die {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run_tool {log args} {
    if {[catch {exec {*}$args >& $log} detail]} {
        set text ""
        catch {
            set channel [open $log]
            set text [read $channel]
            close $channel
        }
        die "[lindex $args 0] failed: $detail\n[string range $text 0 3000]"
    }
}

# One RESULT line with a count, and the run must have reached its end
proc read_result {log name} {
    if {[catch {open $log} channel]} {
        die "no log $log"
    }
    set text [read $channel]
    close $channel
    set found [regexp -all -line "^RESULT $name (\[0-9\]+)\$" $text]
    if {$found != 1} {
        die "$log has $found RESULT lines for $name"
    }
    regexp -line "^RESULT $name (\[0-9\]+)\$" $text -> value
    if {![regexp -line {\$finish called} $text]} {
        die "$log did not reach \$finish"
    }
    if {$value > 0} {
        puts stderr [string range $text 0 4000]
    }
    return $value
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        logic_[pid]]
}
file mkdir $work

set rtl rtl/dewprobe_sequencer.sv
foreach file [list $rtl tests/logic/dewprobe_core_model.sv tests/logic/dewprobe_sequencer_tb.sv \
        tests/logic/dewprobe_sequencer_reset_tb.sv] {
    if {![file readable $file]} {
        die "missing $file"
    }
}

# Testbench around the core model
run_tool $work/bench_compile.log iverilog -g2012 -o $work/bench.vvp $rtl \
    tests/logic/dewprobe_core_model.sv tests/logic/dewprobe_sequencer_tb.sv
run_tool $work/bench.log vvp -n $work/bench.vvp
set failures [read_result $work/bench.log failures]

# Reset test
run_tool $work/reset_compile.log iverilog -g2012 -o $work/reset.vvp $rtl \
    tests/logic/dewprobe_sequencer_reset_tb.sv
run_tool $work/reset.log vvp -n $work/reset.vvp
set unknowns [read_result $work/reset.log reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
