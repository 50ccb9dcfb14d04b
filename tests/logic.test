# Tests of benches/logic.tcl; run from the project root
package require tcltest
namespace import ::tcltest::*

set root [pwd]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_bench_test_[pid]]

# A copy of the parts the bench reads, with an optional patch or edit
proc project_copy {name {patch ""}} {
    global root scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file mkdir $copy/tests
    foreach folder {rtl benches tests/logic tests/faults} {
        file copy $root/$folder $copy/$folder
    }
    if {$patch ne ""} {
        exec patch -p1 -s -d $copy -i $root/tests/faults/$patch
    }
    return $copy
}

# Exit code and the figures printed
proc bench {copy} {
    set here [pwd]
    cd $copy
    set code [catch {exec tclsh benches/logic.tcl 2> $copy/bench.err} output]
    cd $here
    return [list $code $output]
}

proc edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "no '$from' in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

test product {the product passes both} -body {
    bench [project_copy product]
} -result [list 0 "failures = 0\nreset_unknowns = 0"]

test fault-out-en-late {out_en dropped after chan_en fails the bench} -body {
    lassign [bench [project_copy out_en_late logic_out_en_late.patch]] code output
    list $code [regexp {^failures = ([1-9][0-9]*)\nreset_unknowns = 0$} $output]
} -result {0 1}

test fault-chan-bias-together {chan_en falling with bias_en fails the bench} -body {
    lassign [bench [project_copy chan_bias_together logic_chan_bias_together.patch]] code output
    list $code [regexp {^failures = ([1-9][0-9]*)\nreset_unknowns = 0$} $output]
} -result {0 1}

test fault-chan-sel-no-reset {a channel register without reset fails the reset test} -body {
    lassign [bench [project_copy no_reset logic_chan_sel_no_reset.patch]] code output
    list $code [regexp {\nreset_unknowns = [1-9][0-9]*$} $output]
} -result {0 1}

test gate-netlist {the synthesised gates pass both, with unit delays} -body {
    set code [catch {exec make -s logic-gates 2>@1} output]
    list $code [regexp -all -line {^RESULT (failures|reset_unknowns) 0$} $output]
} -result {0 2}

test missing-testbench {a missing testbench is an error, not a zero} -body {
    set copy [project_copy missing]
    file delete $copy/tests/logic/dewprobe_sequencer_tb.sv
    lindex [bench $copy] 0
} -result 1

test broken-rtl {RTL that does not compile is an error} -body {
    set copy [project_copy broken]
    edit $copy/rtl/dewprobe_sequencer.sv "endmodule" "endmodul"
    lindex [bench $copy] 0
} -result 1

test no-result {a run that prints no result is an error} -body {
    set copy [project_copy silent]
    edit $copy/tests/logic/dewprobe_sequencer_reset_tb.sv {$display("RESULT reset_unknowns %0d", unknowns);} {}
    lindex [bench $copy] 0
} -result 1

test garbled-result {a result that is not a count is an error} -body {
    set copy [project_copy garbled]
    edit $copy/tests/logic/dewprobe_sequencer_tb.sv {"RESULT failures %0d"} {"RESULT failures x%0d"}
    lindex [bench $copy] 0
} -result 1

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
