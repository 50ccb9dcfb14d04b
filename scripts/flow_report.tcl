#!/usr/bin/env tclsh
# Flow figures from the reports of one ORFS run of dewprobe_sequencer
#
#   tclsh scripts/flow_report.tcl WORK_HOME

namespace eval flow_report {
    variable corners {slow fast}
    variable design sky130hd/dewprobe_sequencer/base
}

proc flow_report::fail {message} {
    return -code error -errorcode {FLOW_REPORT} "flow_report: $message"
}

proc flow_report::read_text {path} {
    if {[catch {open $path} channel]} {
        fail "missing report $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Worst setup (max) and hold (min) slack at each corner, from report_checks -path_delay min_max
# with one path per group: {slow {max S min H} fast {max S min H}}
proc flow_report::slacks {path} {
    variable corners
    set text [read_text $path]
    set starts [regexp -all -inline -indices -line {^Startpoint: } $text]
    if {![llength $starts]} {
        fail "no paths in $path"
    }
    if {[string trim [string range $text 0 [lindex $starts 0 0]-1]] ne ""} {
        fail "text ahead of the first path in $path"
    }

    set worst [dict create]
    lappend starts [list [string length $text] 0]
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set block [string range $text [lindex $start 0] [lindex $next 0]-1]
        set found [regexp -all -line {^\s*-?[0-9]+\.[0-9]+\s+slack \((MET|VIOLATED)\)\s*$} $block]
        if {$found != 1
            || ![regexp -line {^Path Type: (max|min)$} $block -> type]
            || ![regexp -line {^Corner: (\S+)$} $block -> corner]
            || ![regexp -line {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $block -> slack verdict]} {
            fail "unreadable path in $path: [lindex [split [string trim $block] \n] 0]"
        }
        if {$corner ni $corners} {
            fail "unknown corner $corner in $path"
        }
        if {($verdict eq "MET") != ($slack >= 0) && $slack != 0} {
            fail "slack $slack marked $verdict in $path"
        }
        if {![dict exists $worst $corner $type] || $slack < [dict get $worst $corner $type]} {
            dict set worst $corner $type $slack
        }
    }

    foreach corner $corners {
        foreach type {max min} {
            if {![dict exists $worst $corner $type]} {
                fail "no $type path at corner $corner in $path"
            }
        }
    }
    return $worst
}

# Violations left by the detailed router: its metric, which must match the count in its report
proc flow_report::route_violations {metrics drc_report} {
    set text [read_text $metrics]
    set pattern {"detailedroute__route__drc_errors"\s*:\s*(-?[0-9]+)[^0-9.eE]}
    set found [regexp -all $pattern $text]
    if {$found != 1 || ![regexp $pattern $text -> count]} {
        fail "$found values of detailedroute__route__drc_errors in $metrics"
    }
    set listed [regexp -all -line {^\s*violation type:} [read_text $drc_report]]
    if {$listed != $count} {
        fail "$drc_report lists $listed violations, $metrics $count"
    }
    return $count
}

# Smallest derate in percent over early and late, cell and net delays, clock and data, rise and
# fall, from the set_timing_derate lines of the final SDC. Instance and cell derates count too.
# Check derates (-cell_check) are no delay derates and are left out.
proc flow_report::derate_pct {sdc} {
    set text [read_text $sdc]
    set lines [regexp -all -inline -line {^\s*set_timing_derate\s.*$} $text]
    if {![llength $lines]} {
        fail "no set_timing_derate in $sdc"
    }

    set axes {{-early -late} {-cell_delay -net_delay} {-clock -data} {-rise -fall}}
    set cases [list {}]
    foreach axis $axes {
        set longer {}
        foreach case $cases {
            foreach option $axis {
                lappend longer [concat $case $option]
            }
        }
        set cases $longer
    }

    set smallest ""
    set covered [dict create]
    foreach line $lines {
        if {![regexp {^\s*set_timing_derate((?:\s+-[a-z_]+)+)\s+([0-9]+\.[0-9]+)(\s+\[.*\])?\s*$} \
                $line -> options factor objects]} {
            fail "unreadable derate in $sdc: $line"
        }
        if {"-cell_check" in $options} {
            continue
        }
        foreach option $options {
            if {$option ni [concat {*}$axes]} {
                fail "unknown option $option in $sdc: $line"
            }
        }
        set scaled [expr {round($factor * 10000)}]
        foreach case $cases {
            set applies 1
            foreach axis $axes value $case {
                set given {}
                foreach option $options {
                    if {$option in $axis} {
                        lappend given $option
                    }
                }
                if {[llength $given] && $value ni $given} {
                    set applies 0
                }
            }
            if {!$applies} {
                continue
            }
            set margin [expr {[lindex $case 0] eq "-early" ? 10000 - $scaled : $scaled - 10000}]
            if {$smallest eq "" || $margin < $smallest} {
                set smallest $margin
            }
            if {$objects eq ""} {
                dict set covered $case 1
            }
        }
    }
    foreach case $cases {
        if {![dict exists $covered $case]} {
            fail "no derate for [join $case] in $sdc"
        }
    }
    return [expr {$smallest / 100.0}]
}

# Figures of a run, in the bench's order
proc flow_report::figures {work} {
    variable design
    set reports $work/reports/$design
    set worst [slacks $reports/6_finish_corners.rpt]
    return [list \
        route_violations [route_violations $work/logs/$design/5_2_route.json $reports/5_route_drc.rpt] \
        setup_slack_slow_ns [dict get $worst slow max] \
        hold_slack_slow_ns [dict get $worst slow min] \
        setup_slack_fast_ns [dict get $worst fast max] \
        hold_slack_fast_ns [dict get $worst fast min] \
        derate_pct [derate_pct $work/results/$design/6_final.sdc]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh flow_report.tcl WORK_HOME"
        exit 2
    }
    if {[catch {flow_report::figures [lindex $::argv 0]} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
