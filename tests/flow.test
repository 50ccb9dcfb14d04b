# Tests of scripts/flow_report.tcl; run from the project root
# flow_corners.rpt, flow_route.json and flow_final.sdc are the reports of one flow run
# (flow/run.sh); the other flow_* cases are edited copies or typed in.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_report.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory flow_work]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The report's paths, one string each
proc paths {text} {
    set starts [lmap pair [regexp -all -inline -indices -line {^Startpoint: } $text] {lindex $pair 0}]
    lappend starts [string length $text]
    lmap from [lrange $starts 0 end-1] to [lrange $starts 1 end] {
        string range $text $from [expr {$to - 1}]
    }
}

proc slack_of {path} {
    regexp -line {^\s*(-?[0-9.]+)\s+slack} $path -> slack
    return $slack
}

proc worst {path} {
    set worst [flow_report::slacks $path]
    list [dict get $worst slow max] [dict get $worst slow min] \
        [dict get $worst fast max] [dict get $worst fast min]
}

# A work folder laid out as ORFS leaves it, from the cases
proc work_folder {name args} {
    global cases scratch
    set work [file join $scratch $name]
    file delete -force $work
    set design sky130hd/dewprobe_sequencer/base
    foreach folder {logs reports results} {
        file mkdir $work/$folder/$design
    }
    file copy $cases/flow_corners.rpt $work/reports/$design/6_finish_corners.rpt
    file copy $cases/flow_route_drc.rpt $work/reports/$design/5_route_drc.rpt
    file copy $cases/flow_route.json $work/logs/$design/5_2_route.json
    file copy $cases/flow_final.sdc $work/results/$design/6_final.sdc
    foreach path $args {
        file delete $work/$path
    }
    return $work
}

proc run_script {work} {
    global root
    set code [catch {exec tclsh $root/scripts/flow_report.tcl $work 2>@1} output]
    list $code $output
}

# Slack
test corners-known {worst setup and hold at each corner of the run's report} -body {
    worst $cases/flow_corners.rpt
} -result {10.844 0.718 13.217 0.154}

test corners-violated {a violated hold slack keeps its sign} -body {
    worst $cases/flow_corners_violated.rpt
} -result {10.844 0.718 13.217 -0.154}

test corners-fast-first {fast paths ahead of slow ones change nothing} -body {
    set all [paths [read_text $cases/flow_corners.rpt]]
    set slow [lmap path $all {expr {[string match "*Corner: slow*" $path] ? $path : [continue]}}]
    set fast [lmap path $all {expr {[string match "*Corner: fast*" $path] ? $path : [continue]}}]
    worst [write_text $scratch/fast_first.rpt [join [concat $fast $slow] ""]]
} -result {10.844 0.718 13.217 0.154}

test corners-worst-first {the worst path of a group first or last gives the same worst} -body {
    set all [paths [read_text $cases/flow_corners.rpt]]
    set ascending [lsort -command {apply {{a b} {
        expr {[slack_of $a] < [slack_of $b] ? -1 : [slack_of $a] > [slack_of $b]}
    }}} $all]
    list [worst [write_text $scratch/ascending.rpt [join $ascending ""]]] \
        [worst [write_text $scratch/descending.rpt [join [lreverse $ascending] ""]]]
} -result {{10.844 0.718 13.217 0.154} {10.844 0.718 13.217 0.154}}

test corners-missing {a missing report fails} -body {
    flow_report::slacks $cases/flow_corners_nothing.rpt
} -returnCodes error -match glob -result {flow_report: missing report *}

test corners-garbled {a slack that is not a number fails} -body {
    flow_report::slacks $cases/flow_corners_garbled.rpt
} -returnCodes error -match glob -result {flow_report: unreadable path *}

test corners-sign {a negative slack marked MET fails} -body {
    flow_report::slacks $cases/flow_corners_sign.rpt
} -returnCodes error -match glob -result {flow_report: slack -0.718 marked MET *}

test corners-cut {a report cut short fails} -body {
    flow_report::slacks $cases/flow_corners_cut.rpt
} -returnCodes error -match glob -result {flow_report: unreadable path *}

test corners-one {a report of the slow corner alone fails} -body {
    flow_report::slacks $cases/flow_corners_slow_only.rpt
} -returnCodes error -match glob -result {flow_report: no max path at corner fast *}

test corners-empty {an empty report fails} -body {
    flow_report::slacks [write_text $scratch/empty.rpt ""]
} -returnCodes error -match glob -result {flow_report: no paths in *}

# Routing violations
test route-clean {the run's router metric and its empty report give 0} -body {
    flow_report::route_violations $cases/flow_route.json $cases/flow_route_drc.rpt
} -result 0

test route-three {three violations in the metric and the report} -body {
    flow_report::route_violations $cases/flow_route_three.json $cases/flow_route_three_drc.rpt
} -result 3

test route-disagree {a metric that differs from the report fails} -body {
    flow_report::route_violations $cases/flow_route_three.json $cases/flow_route_drc.rpt
} -returnCodes error -match glob -result {flow_report: * lists 0 violations, * 3}

test route-no-total {a metric file without the final count fails} -body {
    flow_report::route_violations $cases/flow_route_no_total.json $cases/flow_route_drc.rpt
} -returnCodes error -match glob -result {flow_report: 0 values of detailedroute__route__drc_errors *}

test route-missing {a missing router report fails} -body {
    flow_report::route_violations $cases/flow_route.json $cases/flow_route_nothing.rpt
} -returnCodes error -match glob -result {flow_report: missing report *}

# Derate
test derate-known {the run's final constraints give 5 %} -body {
    flow_report::derate_pct $cases/flow_final.sdc
} -result 5.0

test derate-early-least {the smaller early derate wins} -body {
    flow_report::derate_pct $cases/flow_derate_early_least.sdc
} -result 3.0

test derate-late-least {the smaller late derate, on some instances, wins} -body {
    flow_report::derate_pct $cases/flow_derate_late_least.sdc
} -result 2.0

test derate-no-late {no late derate fails} -body {
    flow_report::derate_pct $cases/flow_derate_no_late.sdc
} -returnCodes error -match glob -result {flow_report: no derate for -late *}

test derate-data-only {a late derate on data paths alone fails} -body {
    flow_report::derate_pct $cases/flow_derate_data_only.sdc
} -returnCodes error -match glob -result {flow_report: no derate for -late -cell_delay -clock *}

test derate-none {constraints without a derate fail} -body {
    flow_report::derate_pct $cases/flow_derate_none.sdc
} -returnCodes error -match glob -result {flow_report: no set_timing_derate *}

test derate-garbled {a factor that is not a number fails} -body {
    flow_report::derate_pct $cases/flow_derate_garbled.sdc
} -returnCodes error -match glob -result {flow_report: unreadable derate *}

# Whole script on a work folder
test script-figures {the figures of a run, as the bench prints them} -body {
    run_script [work_folder complete]
} -result [list 0 [join {
    "route_violations = 0"
    "setup_slack_slow_ns = 10.844"
    "hold_slack_slow_ns = 0.718"
    "setup_slack_fast_ns = 13.217"
    "hold_slack_fast_ns = 0.154"
    "derate_pct = 5.0"
} \n]]

test script-missing {a missing report stops the script with no figure printed} -body {
    set results {}
    foreach path {
        reports/sky130hd/dewprobe_sequencer/base/6_finish_corners.rpt
        reports/sky130hd/dewprobe_sequencer/base/5_route_drc.rpt
        logs/sky130hd/dewprobe_sequencer/base/5_2_route.json
        results/sky130hd/dewprobe_sequencer/base/6_final.sdc
    } {
        lassign [run_script [work_folder missing $path]] code output
        lappend results [list $code [regexp { = } $output]]
    }
    set results
} -result {{1 0} {1 0} {1 0} {1 0}}

removeDirectory flow_work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
