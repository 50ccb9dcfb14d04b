#!/usr/bin/env tclsh
# Crossings of the specification's ranges: tclsh sweeps/crossings.tcl ?-blocks LIST|none? ?-command TEXT?

set sweep_folder [file dirname [file normalize [info script]]]
set root [file dirname $sweep_folder]
source [file join $sweep_folder run_sweeps.tcl]

# name process vdd temp passives
set crossings {
    ss_cold_1v98         ss 1.98 -40 high
    ff_hot_1v62          ff 1.62 100 low
    ff_hot_1v62_rc_high  ff 1.62 100 high
    ff_cold_1v98         ff 1.98 -40 low
    ff_cold_1v62         ff 1.62 -40 low
    ff_cold_rc_high      ff 1.98 -40 high
    ff_hot_rc_high       ff 1.98 100 high
    ss_cold_rc_low       ss 1.62 -40 low
    ss_hot_rc_low        ss 1.62 100 low
    sf_cold_1v98         sf 1.98 -40 typ
    sf_hot_1v62          sf 1.62 100 typ
    sf_hot_1v98          sf 1.98 100 typ
    fs_cold_1v62         fs 1.62 -40 typ
    fs_cold_1v98         fs 1.98 -40 typ
    fs_hot_1v62          fs 1.62 100 typ
    fs_hot_1v98          fs 1.98 100 typ
}

# crossing groups
proc crossing_names {group} {
    global crossings
    set names {}
    foreach {name process vdd temp passives} $crossings {
        set split [expr {$process in {sf fs}}]
        switch -- $group {
            all {lappend names $name}
            paired {if {!$split} {lappend names $name}}
            sequencer {
                if {$split || $name in {ss_cold_1v98 ff_hot_1v62 ff_hot_1v62_rc_high}} {
                    lappend names $name
                }
            }
            default {error "unknown crossing group $group"}
        }
    }
    return $names
}

# block -> its benches and its crossings
set blocks {
    tswitch   {{tswitch_ron tswitch_leak leak} all}
    decoder   {decoder                    all}
    buffer    {{loop slew}                all}
    outswitch {outswitch_ron              all}
    clamp     {clamp                      paired}
    sequencer {read                       sequencer}
}

set block_words {
    tswitch   "T-switch"
    decoder   "Decoder"
    buffer    "Buffer"
    outswitch "Output switch"
    clamp     "Clamp"
    sequencer "Sequencer"
}

# ngspice processes at once, one thread each
set slots 3

# bench -> deck and time-out in s; sweep decks are converted, an empty deck is the configuration's
set bench_table {
    tswitch_ron   {sweeps/tswitch_ron.sp   180}
    tswitch_leak  {sweeps/tswitch_leak.sp  180}
    outswitch_ron {sweeps/outswitch_ron.sp 180}
    decoder       {benches/decoder.sp      180}
    clamp         {benches/clamp.sp        180}
    leak          {{}                      180}
    loop          {{}                      300}
    slew          {{}                      300}
    read          {{}                      1500}
}

proc bench_figures {bench} {
    switch -- $bench {
        tswitch_ron - tswitch_leak - outswitch_ron {return [expected_figures $bench]}
        decoder {return {level_pct delay_ns}}
        clamp {return {rs_min_ohm rs_max_ohm clamp_leak_na}}
        loop {return {pm_deg}}
        slew {return {sr_rise_v_per_us sr_fall_v_per_us pad_step_v}}
        read {return {max_err_mv}}
        leak {return {ileak_pa bus_follow_mv}}
    }
    error "unknown bench $bench"
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Limits of signoff rows

# the [[spec]] tables of configuration files, as row name -> dict of their keys, values as written
proc spec_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set in_spec 0
        set row {}
        set lines [split [read_text $path] \n]
        # a closing header ends the last table
        lappend lines {[end]}
        foreach line $lines {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$in_spec} {
                    if {![dict exists $row name]} {
                        error "a \[\[spec\]\] of $path has no name"
                    }
                    set name [string trim [dict get $row name] \"]
                    if {[dict exists $rows $name]} {
                        error "row $name written twice"
                    }
                    dict set rows $name $row
                }
                set in_spec [expr {$line eq {[[spec]]}}]
                set row [dict create]
                continue
            }
            if {$in_spec && [regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
                dict set row $key $value
            }
        }
    }
    return $rows
}

# min and max of a row ({} where it has none)
proc row_limit {rows name} {
    if {![dict exists $rows $name]} {
        error "no row $name"
    }
    set row [dict get $rows $name]
    set limit {}
    foreach key {min max} {
        set value {}
        if {[dict exists $row $key]} {
            set value [dict get $row $key]
            if {![string is double -strict $value]} {
                error "row $name: $key is not a number: $value"
            }
        }
        lappend limit $value
    }
    if {$limit eq {{} {}}} {
        error "row $name has no limit"
    }
    return $limit
}

# values of one parameter in a row's at = {...}
proc row_at {rows name key} {
    if {![dict exists $rows $name]} {
        error "no row $name"
    }
    set row [dict get $rows $name]
    set pattern [string cat {(?:^|[\{,\s])} $key {\s*=\s*\[([^\]]*)\]}]
    if {![dict exists $row at] || ![regexp $pattern [dict get $row at] -> list]} {
        error "row $name has no list of $key"
    }
    set values [lmap value [split $list ,] {string trim $value " \""}]
    if {[llength $values] == 0 || "" in $values} {
        error "row $name: garbled list of $key"
    }
    return $values
}

# Corners of the sign-off

# the [[corner]] tables of a limits file as name process vdd temp passives; passives
# are typ, low or high where res and cap go together, and both named where they don't
proc locked_corners {path} {
    set corners {}
    foreach {header text} [toml_tables [read_text $path]] {
        if {$header ne {[[corner]]}} {
            continue
        }
        set corner [dict create res typ cap typ]
        foreach line [split $text \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
                dict set corner $key [string trim $value \"]
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $path has no $key"
            }
        }
        set name [dict get $corner name]
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corner $name: $key is not a number: [dict get $corner $key]"
            }
        }
        set passives [dict get $corner res]
        if {[dict get $corner cap] ne $passives} {
            set passives "res $passives, cap [dict get $corner cap]"
        }
        lappend corners $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] $passives
    }
    if {$corners eq {}} {
        error "no corner in $path"
    }
    return $corners
}

# crossings that are a corner of the sign-off under another name
proc corner_clashes {crossings corners} {
    set clashes {}
    foreach {name process vdd temp passives} $crossings {
        foreach {corner corner_process corner_vdd corner_temp corner_passives} $corners {
            if {$process eq $corner_process && $vdd == $corner_vdd && $temp == $corner_temp
                    && $passives eq $corner_passives} {
                lappend clashes "$name is the corner $corner"
            }
        }
    }
    return $clashes
}

# The commit that a run is made on. Changes to tracked files are named, apart from
# the record and document that the script writes itself.
proc run_commit {folder} {
    if {[catch {exec git -C $folder rev-parse --short=7 HEAD 2>@1} commit]} {
        error "no commit to name in the record: $commit"
    }
    if {[catch {exec git -C $folder status --porcelain --untracked-files=no -- . \
            :(exclude)doc/crossings.rst :(exclude)doc/crossings.tsv 2>@1} changed]} {
        error "no state of the worktree to name in the record: $changed"
    }
    if {$changed ne {}} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

# Generated configuration

# The tables of a TOML file as {header text} pairs, text before the first table under {}
proc toml_tables {text} {
    set tables {}
    set header {}
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            lappend tables $header [join $body \n]
            set header [string trim $line]
            set body [list $line]
            continue
        }
        lappend body $line
    }
    lappend tables $header [join $body \n]
    return $tables
}

# The sign-off configuration's cells and benches, the locked kind, kit and models,
# the crossings as corners and the benches of the crossings. No row goes in, so
# signoff sim fails only on a run that fails, and the figures are judged here.
proc config_text {configuration limits own_benches} {
    global crossings
    set lines [list "# generated by sweeps/crossings.tcl for signoff sim only"]
    foreach {header text} [toml_tables [read_text $limits]] {
        if {$header eq {}} {
            foreach line [split $text \n] {
                if {[regexp {^\s*(kind|kit)\s*=} $line]} {
                    lappend lines $line
                }
            }
        }
    }
    if {[llength $lines] != 3} {
        error "no kind and kit in $limits"
    }
    set kept 0
    set decks [dict create]
    foreach path [list $limits $configuration] {
        foreach {header text} [toml_tables [read_text $path]] {
            if {$header in {{[models]} {[spice]} {[library]} {[[cell]]} {[[bench]]}}} {
                lappend lines {} [string trimright $text]
                incr kept [expr {$header eq {[library]}}]
            }
            if {$header eq {[[bench]]} && [regexp -line {^\s*name\s*=\s*"([^"]+)"} $text -> name]} {
                regexp -line {^\s*deck\s*=\s*"([^"]+)"} $text -> deck
                dict set decks $name [expr {[info exists deck] ? $deck : {}}]
                unset -nocomplain deck
            }
        }
    }
    if {!$kept} {
        error "no \[library\] in $configuration"
    }
    foreach {name process vdd temp passives} $crossings {
        lappend lines {} {[[corner]]} "name = \"$name\"" "process = \"$process\"" "vdd = $vdd" "temp = $temp"
        if {$passives ne "typ"} {
            lappend lines "res = \"$passives\"" "cap = \"$passives\""
        }
    }
    foreach {name deck} $own_benches {
        if {[dict exists $decks $name]} {
            if {[dict get $decks $name] ne $deck} {
                error "bench $name is [dict get $decks $name] in $configuration, not $deck"
            }
            continue
        }
        lappend lines {} {[[bench]]} "name = \"$name\"" "deck = \"$deck\""
    }
    return "[join $lines \n]\n"
}

# A sweep deck for signoff sim: signoff supplies the models and cells, and the
# sweep's lowered gmin stays.
proc sweep_deck {text} {
    set lines {}
    set found {}
    foreach line [split $text \n] {
        switch -- [string trim $line] {
            {.include corner.spice} {lappend found corner; continue}
            {.include cells.spice} {lappend found cells; lappend lines ".option gmin=1e-15"; continue}
        }
        lappend lines $line
    }
    if {$found ne {corner cells}} {
        error "sweep deck does not include corner.spice and cells.spice as expected"
    }
    return [join $lines \n]
}

# Runs

# Starts each job when a slot is free, longest time-out first. A job is a dict with
# command, log and timeout, and comes back with status, code, output and seconds.
proc run_jobs {jobs slots {report 1}} {
    global job_state job_finished
    array unset job_state
    set job_finished {}
    set queue [lmap entry [lsort -integer -decreasing -index 1 [lmap job $jobs {list $job [dict get $job timeout]}]] {
        lindex $entry 0
    }]
    set finished {}
    while {[llength $queue] || [array size job_state]} {
        while {[array size job_state] < $slots && [llength $queue]} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set command [list timeout --kill-after=30 [dict get $job timeout] {*}[dict get $job command]]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set job_state($channel) [dict merge $job [dict create output {} started [clock milliseconds]]]
            fileevent $channel readable [list job_read $channel]
        }
        vwait job_finished
        foreach job $job_finished {
            if {$report} {
                puts [format "%-30s %-8s %7.1f s" [dict get $job name] [dict get $job status] [dict get $job seconds]]
            }
            lappend finished $job
        }
        set job_finished {}
    }
    return $finished
}

proc job_read {channel} {
    global job_state job_finished
    dict append job_state($channel) output [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set job $job_state($channel)
    unset job_state($channel)
    set code 0
    if {[catch {close $channel} message options]} {
        set error_code [dict get $options -errorcode]
        set code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : -1}]
    }
    dict set job status [expr {$code == 0 ? "ok" : ($code in {124 137} ? "timeout" : "failed")}]
    dict set job code $code
    dict set job seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    write_text [dict get $job log] [dict get $job output]
    lappend job_finished $job
}

# The figures of one bench at one crossing, case by case ({} for a bench with no
# sweep of its own); an error says why there are none.
proc job_figures {job} {
    switch -- [dict get $job status] {
        timeout {error "time-out after [dict get $job timeout] s"}
        failed {error "signoff sim exited with [dict get $job code]"}
    }
    set figures [dict create]
    foreach case [dict get $job cases] {
        set folder [dict get $job crossing]
        if {$case ne {}} {
            append folder _[string map {= _} $case]
        }
        set log [file join [dict get $job out] spec [dict get $job bench] $folder run.log]
        if {![file exists $log]} {
            error "no run.log for [dict get $job bench] at $folder"
        }
        dict set figures $case [parse_figures [read_text $log] [bench_figures [dict get $job bench]]]
    }
    return $figures
}

# Checks

# block bench label figure unit limit value
# A limit is {row NAME} (a signoff row's), {plan MIN MAX} (a budget of the plan) or
# {own MIN MAX}; a value is a lambda on the bench's cases that gives {value where}.
set checks {
    tswitch tswitch_ron "Ron max" "Ron, largest over 0.7 to 1.2 V" kOhm {plan {} 50} {cases {sweep_extreme $cases ron_kohm_ max}}
    tswitch tswitch_ron "Ron min" "Ron, smallest over 0.7 to 1.2 V" kOhm {own 0.1 {}} {cases {sweep_extreme $cases ron_kohm_ min}}
    tswitch tswitch_leak "NMOS in" "off input-side NMOS, 1.2 V across" pA {plan {} 60} {cases {single $cases open_input_nmos_pa}}
    tswitch tswitch_leak "NMOS bus" "off bus-side NMOS, 1.2 V across" pA {plan {} 60} {cases {single $cases open_bus_nmos_pa}}
    tswitch tswitch_leak "open" "open switch, into its input at 1.2 V" pA {plan {} 200} {cases {single $cases open_input_pa}}
    tswitch tswitch_leak "closed" "closed switch, shunt and junctions at 1.2 V" pA {plan {} 100} {cases {single $cases closed_pa}}
    tswitch leak "input" "leakage into any input, core leakage testbench" pA {row input_leakage} {cases {single $cases ileak_pa}}
    tswitch leak "bus" "selected input to bus, core leakage testbench" mV {row leak_bus_follows} {cases {single $cases bus_follow_mv}}
    decoder decoder "level" "worst output, share of its swing" % {own 90 {}} {cases {single $cases level_pct}}
    decoder decoder "delay" "slowest opening or shunt edge" ns {own {} 50} {cases {single $cases delay_ns}}
    buffer loop "PM" "phase margin, smallest of 5, 10 and 20 pF" deg {row phase_margin} {cases {case_extreme $cases pm_deg min}}
    buffer slew "rise" "rising slew, 20 pF" V/us {row slew_rise} {cases {single $cases sr_rise_v_per_us}}
    buffer slew "fall" "falling slew, 20 pF" V/us {row slew_fall} {cases {single $cases sr_fall_v_per_us}}
    buffer slew "step" "settled pad step" V {row slew_pad_step} {cases {single $cases pad_step_v}}
    outswitch outswitch_ron "total" "output switch and R_s, largest over 0.7 to 1.2 V" Ohm {own {} 500} {cases {sweep_extreme $cases out_to_pad_ohm_ max}}
    outswitch outswitch_ron "switch" "output switch, largest over 0.7 to 1.2 V" Ohm {own {} 120} {cases {sweep_extreme $cases switch_ohm_ max}}
    outswitch outswitch_ron "R_s" "R_s, smallest" Ohm {own 250 {}} {cases {sweep_extreme $cases rs_ohm_ min}}
    outswitch outswitch_ron "switch min" "output switch, smallest" Ohm {own 1 {}} {cases {sweep_extreme $cases switch_ohm_ min}}
    clamp clamp "R_s" "R_s, smallest over 0.7 to 1.2 V" Ohm {own 250 {}} {cases {single $cases rs_min_ohm}}
    clamp clamp "leakage" "leakage of either device, node from vss to vdd" nA {plan {} 150} {cases {single $cases clamp_leak_na}}
    sequencer read "error" "largest pad error of three reads" mV {row read_corners} {cases {single $cases max_err_mv}}
}

proc single {cases name} {
    list [dict get $cases {} $name] {}
}

proc sweep_extreme {cases prefix which} {
    lassign [extreme [dict get $cases {}] $prefix $which] value level
    list $value "$level V"
}

# worst over the bench's own sweep
proc case_extreme {cases name which} {
    set best {}
    dict for {case figures} $cases {
        set value [dict get $figures $name]
        if {$best eq {} || ($which eq "max" && $value > [lindex $best 0]) || ($which eq "min" && $value < [lindex $best 0])} {
            set best [list $value [lindex [split $case =] end]]
        }
    }
    if {$best eq {}} {
        error "no case of $name"
    }
    return $best
}

proc judge {value minimum maximum} {
    if {![string is double -strict $value]} {
        error "figure is not a number: $value"
    }
    if {($minimum ne {} && $value < $minimum) || ($maximum ne {} && $value > $maximum)} {
        return missed
    }
    return met
}

proc limit_text {minimum maximum unit source} {
    if {$minimum ne {} && $maximum ne {}} {
        set text "$minimum to $maximum $unit"
    } elseif {$minimum ne {}} {
        set text "at least $minimum $unit"
    } else {
        set text "at most $maximum $unit"
    }
    return "$text ($source)"
}

# rows of one block at one crossing: label, figure, where, value, unit, limit, result
proc block_rows {block crossing results rows_of_signoff} {
    global checks
    set rows {}
    foreach {check_block bench label words unit limit value} $checks {
        if {$check_block ne $block} {
            continue
        }
        lassign $limit kind minimum maximum
        if {$kind eq "row"} {
            set source $minimum
            lassign [row_limit $rows_of_signoff $minimum] minimum maximum
        } else {
            set source $kind
        }
        set limit [limit_text $minimum $maximum $unit $source]
        set outcome [dict get $results $bench $crossing]
        if {[dict get $outcome status] ne "ok"} {
            lappend rows [list $label $words {} none $unit $limit "failed: [dict get $outcome reason]"]
            continue
        }
        if {[catch {apply $value [dict get $outcome cases]} found]} {
            lappend rows [list $label $words {} none $unit $limit "failed: $found"]
            continue
        }
        lassign $found figure where
        if {[catch {judge $figure $minimum $maximum} result]} {
            set result "failed: $result"
        }
        lappend rows [list $label $words $where [format %.4g $figure] $unit $limit $result]
    }
    if {$rows eq {}} {
        error "no checks for block $block"
    }
    return $rows
}

# Record and document

set record_title "# generated by make crossings (sweeps/crossings.tcl), read back by it"
set record_columns {block crossing label figure where value unit limit result run}

proc read_record {path} {
    global record_columns record_title
    if {![file exists $path]} {
        return {}
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne $record_title || [lindex $lines 1] ne [join $record_columns \t]} {
        error "$path does not start with the record's title and columns"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $record_columns]} {
            error "garbled line in $path: $line"
        }
        lappend rows $fields
    }
    return $rows
}

proc write_record {path rows} {
    global record_columns record_title
    set lines [list $record_title [join $record_columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    write_text $path "[join $lines \n]\n"
}

# Rows of the blocks just run replace that block's earlier rows; blocks and crossings keep the tables' order.
proc merge_rows {old new ran} {
    global blocks crossings
    set kept [lsearch -all -inline -not -regexp $old "^([join $ran |])\\s"]
    set order {}
    foreach block [dict keys $blocks] {
        foreach {name process vdd temp passives} $crossings {
            foreach row [concat $kept $new] {
                if {[lindex $row 0] eq $block && [lindex $row 1] eq $name} {
                    lappend order $row
                }
            }
        }
    }
    return $order
}

proc rst_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] $rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

proc passive_words {passives} {
    expr {$passives eq "typ" ? "typical" : $passives}
}

# a figure's cell: value, where it falls, and any result but met
proc result_cell {value unit where result} {
    set cell [expr {$value eq "none" ? "none" : $value}]
    if {$where ne {}} {
        append cell " ($where)"
    }
    if {$result ne "met"} {
        append cell ", [lindex [split $result :] 0]"
    }
    return $cell
}

proc document {rows} {
    global blocks block_words crossings checks
    set text {.. Generated by make crossings (sweeps/crossings.tcl) from doc/crossings.tsv. Edit the script, not this file.

Crossings of the specification's ranges
=======================================

dewprobe is signed off at five corners. Four of them pair a process with
the supply and passive corner that were expected to make it worst: tt at
1.8 V and 27 C, slow devices at 1.62 V with high resistors and capacitors at
-40 C (ss_cold) and 100 C (ss_hot), and fast devices at 1.98 V and 100 C
with low resistors and capacitors (ff_hot). The fifth, sf_cold, is fast NMOS
with slow PMOS at 1.62 V and -40 C with typical resistors and capacitors.
There the buffer's input pair is fast and its mirror load slow, so the
mirror's larger gate-source voltage pulls the pair's drains down while the
pair's smaller one lifts its common source. At a 1.2 V input the pair has
the least room of any corner, and the buffer drawn before the re-sizing for
sf_cold left saturation there. sf_cold is therefore a corner of the sign-off
rather than a crossing. A crossing is any other combination inside the
specification's ranges (1.62 to 1.98 V, -40 to 100 C, process tt, ss, ff, sf
or fs, resistors and capacitors low or high together).

The corners assume that everything moves the same way, which does not hold
for every block. A fast device at low supply and high temperature leaks most
with the least gate drive, so the off PMOS of an open switch leaks as much
as its NMOS. High passives against fast devices, and low ones against slow
devices, move R_s, the Miller capacitor and the wire loads away from the
device speed that the corners pair them with. Slow devices at 1.98 V and
-40 C run the bias and the switches at a supply that the slow corners never
see. sf and fs move the NMOS and PMOS thresholds apart, which shifts the
switching points of the decoder and of the sequencer's flip-flops, the dead
band of a transmission gate and the headroom of the buffer's NMOS pair under
its PMOS mirror. Every block but the clamp is run there. The clamp's two
devices are each at a slow or fast extreme that the paired crossings already
reach, and its R_s is at typical, so it runs at the paired crossings only.

Each block's shortest testbench is run once at each of its crossings. The
buffer is simulated from its extracted layout, as in the sign-off, both in
its own testbenches and in the whole circuit of the read testbench. The
other cells come from their schematic netlists with their estimated wire
loads. Limits come from three places: the rows of the sign-off configuration
(named by row), the budgets of the plan (plan), and bounds of our own where a
figure has neither (own).

The corners ss_cold and ff_hot reach four of these crossings by temperature
and supply alone (ss_cold_1v98, ff_hot_1v62, ff_cold_1v98 and ff_cold_1v62).
There the leakage, decoder and clamp testbenches are also rows of the
sign-off configuration, which CI runs (the rows named crossing_*, which also
take ss at 100 C and 1.98 V), and so are the buffer's rising and falling
slew at ff_hot_1v62 and its phase margin at ff_cold_1v98. sf_cold reaches
three more in the same way (sf_cold_1v98, sf_hot_1v62 and sf_hot_1v98), but
no row of the sign-off is run there. The read testbench is not a row at any
crossing, to keep CI within its time. Elsewhere a miss at a crossing fails
no CI check and must be carried in signoff/pending.

Crossings
---------

}
    set crossing_rows {}
    foreach {name process vdd temp passives} $crossings {
        set used {}
        dict for {block entry} $blocks {
            if {$name in [crossing_names [lindex $entry 1]]} {
                lappend used [dict get $block_words $block]
            }
        }
        if {[llength $used] == [dict size $blocks]} {
            set used {all}
        }
        lappend crossing_rows [list $name $process "$vdd V" "$temp C" [passive_words $passives] [join $used ", "]]
    }
    append text [rst_table {Crossing Process Supply Temperature {Res and cap} Blocks} $crossing_rows] \n\n

    append text {Testbenches
-----------

The switches run the sweeps of the switch sizing: ``sweeps/tswitch_ron.sp``
and ``sweeps/tswitch_leak.sp`` for the T-switch, with gmin lowered to
1e-15 S as there, and ``sweeps/outswitch_ron.sp`` for the output switch and
R_s. The T-switch also runs the core's leakage testbench
(``benches/leak.sp``), because the leakage into the selected input is the sum
of its own shunt, the seven open bus-side switches of the other channels and
the bus precharge, which one cell cannot show. Its bus figure confirms that
the selected switch was closed when the leakage was read.

``benches/decoder.sp`` drives shunt_off and chan_en through 200 Ohm into the
decoder with the eight T-switches as its load. It reads all twenty-four
outputs at channel 5 with chan_en high and low, takes the delay of on5 and
on_b5 from the fall of chan_en, and that of shunt5 from both edges of
shunt_off. Every output must reach 90 % of its swing, and each delay is held
to one 50 ns clock cycle, because the shunt opens a clock cycle before the
series gates start to close and closes a clock cycle after they open. The
testbench also prints the soft closing of on5 and on_b5, which is not judged
here.

The buffer runs the loop testbench with 5, 10 and 20 pF, as the
phase-margin row does, and the slew testbench (0.7 to 1.2 V and back into
20 pF). ``benches/clamp.sp`` takes R_s over the pad's range and the larger
leakage of the two clamp devices with the node anywhere from vss to vdd.
That leakage is held to the 150 nA that the plan's sleep budget gives the
analog blocks. The sequencer runs the read testbench of the whole circuit
(three reads on three channels).

Results
-------

Values are given to four figures. A value that misses its limit is marked
missed, and a run that gave no figure (a crash, a time-out or a missing or
garbled figure) is marked failed, with its reason in the list of misses.
Each block's rows are replaced only when that block is run again, so every
table names the run that made it, with its commit where the run recorded
one.

}
    set misses {}
    set missing {}
    foreach block [dict keys $blocks] {
        set block_rows [lsearch -all -inline -index 0 -exact $rows $block]
        set title [dict get $block_words $block]
        append text "$title\n[string repeat ~ [string length $title]]\n\n"
        if {$block_rows eq {}} {
            append text "Not run yet.\n\n"
            lappend missing $title
            continue
        }

        # figures of the block, then crossing by crossing
        set labels {}
        set figure_rows {}
        foreach {check_block bench label words unit limit value} $checks {
            if {$check_block eq $block} {
                lappend labels $label
                set example [lsearch -inline -index 2 -exact $block_rows $label]
                lappend figure_rows [list $label "$words ($unit)" [lindex $example 7]]
            }
        }
        append text [rst_table {Column Figure Limit} $figure_rows] \n\n
        set table {}
        set stamps {}
        foreach {name process vdd temp passives} $crossings {
            set crossing_rows [lsearch -all -inline -index 1 -exact $block_rows $name]
            if {$crossing_rows eq {}} {
                continue
            }
            set cells [list $name]
            set bad {}
            foreach label $labels {
                set row [lsearch -inline -index 2 -exact $crossing_rows $label]
                lassign $row - - - words where value unit limit result stamp
                lappend cells [result_cell $value $unit $where $result]
                if {$result ne "met"} {
                    lappend bad $label
                    lappend misses "- $title at $name, $words: [expr {$value eq {none} ? {no figure} : "$value $unit"}] against $limit, $result."
                }
                lappend stamps $stamp
            }
            lappend cells [expr {$bad eq {} ? "met" : "not met: [join $bad {, }]"}]
            lappend table $cells
        }
        append text [rst_table [concat Crossing $labels Result] $table] \n\n
        append text "Run: [join [lsort -unique $stamps] {; }].\n\n"
    }

    append text "Misses\n------\n\n"
    if {$misses eq {}} {
        append text "Every figure above is met.\n"
    } else {
        append text "[join $misses \n]\n"
    }
    if {$missing ne {}} {
        append text "\nNot run yet: [join $missing {, }].\n"
    }
    append text "\nEach run started at most three ngspice processes at once, each on one\n"
    append text "thread, with signoff's fixed seed. A run's time is the wall time of the whole command.\n"
    return $text
}

# Main

proc main {arguments} {
    global root blocks bench_table slots crossings
    set options [dict create -blocks [dict keys $blocks] -command "tclsh sweeps/crossings.tcl"]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set chosen [dict get $options -blocks]
    foreach block $chosen {
        if {![dict exists $blocks $block] && $chosen ne "none"} {
            error "unknown block $block (blocks: [dict keys $blocks])"
        }
    }
    if {$chosen eq {}} {
        error "no block chosen"
    }
    cd $root
    fconfigure stdout -buffering line
    set record doc/crossings.tsv

    # a crossing that is also a corner would be run twice and judged apart from the sign-off
    set clashes [corner_clashes $crossings [locked_corners signoff/dewprobe.limits.toml]]
    if {$clashes ne {}} {
        error "crossings that are corners of the sign-off: [join $clashes {; }]"
    }

    # none: the document again from the record, nothing run
    if {$chosen eq "none"} {
        write_text doc/crossings.rst [document [read_record $record]]
        return 0
    }
    set started [clock seconds]
    set commit [run_commit $root]
    set work build/crossings
    file delete -force [file join $work runs]
    file mkdir [file join $work benches] [file join $work runs]

    # configuration and decks
    set own {}
    dict for {bench entry} $bench_table {
        lassign $entry deck timeout
        if {[string match sweeps/* $deck]} {
            set generated [file join $work benches $bench.sp]
            write_text $generated [sweep_deck [read_text $deck]]
            lappend own $bench $generated
        } elseif {$deck ne {}} {
            lappend own $bench $deck
        }
    }
    set configuration [file join $work dewprobe_crossings.toml]
    write_text $configuration [config_text signoff/dewprobe.toml signoff/dewprobe.limits.toml $own]
    exec signoff validate $configuration
    set rows_of_signoff [spec_rows {signoff/dewprobe.limits.toml signoff/dewprobe.toml}]

    # one job for each bench at each crossing
    set jobs {}
    foreach block $chosen {
        set group [lindex [dict get $blocks $block] 1]
        foreach bench [lindex [dict get $blocks $block] 0] {
            set timeout [lindex [dict get $bench_table $bench] 1]
            foreach crossing [crossing_names $group] {
                set out [file join $work runs $bench $crossing]
                set command [list signoff sim $configuration $bench --corner $crossing --out $out -j 1]
                set cases [list {}]
                if {$bench eq "loop"} {
                    set loads [row_at $rows_of_signoff phase_margin cpad]
                    lappend command --at cpad=[join $loads ,]
                    set cases [lmap load $loads {string cat cpad= $load}]
                }
                lappend jobs [dict create name "$bench $crossing" bench $bench crossing $crossing \
                    command $command out $out log $out.log timeout $timeout cases $cases]
            }
        }
    }
    set finished [run_jobs $jobs $slots]

    # figures
    set results [dict create]
    foreach job $finished {
        set outcome [dict create status ok]
        if {[catch {job_figures $job} cases]} {
            set outcome [dict create status failed reason $cases]
        } else {
            dict set outcome cases $cases
        }
        dict set results [dict get $job bench] [dict get $job crossing] $outcome
    }
    set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]
    set stamp "[clock format $started -format %Y-%m-%d -gmt 1], [dict get $options -command], $commit, $minutes min"
    set new {}
    foreach block $chosen {
        foreach crossing [crossing_names [lindex [dict get $blocks $block] 1]] {
            foreach row [block_rows $block $crossing $results $rows_of_signoff] {
                lappend new [list $block $crossing {*}$row $stamp]
            }
        }
    }

    set old [read_record $record]
    set names [lmap {name process vdd temp passives} $crossings {set name}]
    set gone {}
    foreach row $old {
        if {[lindex $row 1] ni $names && [lindex $row 1] ni $gone} {
            lappend gone [lindex $row 1]
        }
    }
    if {$gone ne {}} {
        puts "rows of crossings no longer listed leave the record: [join $gone {, }]"
    }
    set rows [merge_rows $old $new $chosen]
    write_record $record $rows
    write_text doc/crossings.rst [document $rows]

    set bad 0
    foreach row $new {
        lassign $row block crossing label words where value unit limit result
        if {$result ne "met"} {
            puts "$block, $crossing, $words: $value $unit ($limit), $result"
            incr bad
        }
    }
    puts "crossings: [llength $new] figures, $bad not met, $minutes min; doc/crossings.rst written"
    return [expr {$bad > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $argv]
}
