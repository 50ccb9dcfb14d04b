# Crossings script and its two testbenches, against cases with known answers

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root sweeps crossings.tcl]
set cases [file join $root tests cases crossings]

proc temporary_folder {} {
    exec mktemp -d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossings.XXXXXX]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs benches/BENCH.sp in plain ngspice with stand-in cells from the cases folder; no kit models are loaded.
proc run_standin {bench cells} {
    global root cases
    set lines [split [read_text [file join $root benches $bench.sp]] \n]
    set text "[lindex $lines 0]\n.param vdd=1.8\n"
    foreach cell $cells {
        append text ".include [file join $cases $cell]\n"
    }
    append text [string map [list ".include lib/" ".include [file join $root benches lib]/"] [join [lrange $lines 1 end] \n]]
    set folder [temporary_folder]
    write_text [file join $folder $bench.sp] $text
    set status [catch {exec ngspice -b [file join $folder $bench.sp] 2>@1} output]
    file delete -force $folder
    set figures {}
    set errors {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
        if {[regexp {Error|error} $line]} {
            lappend errors $line
        }
    }
    return [dict create status $status figures $figures errors $errors]
}

proc figure {result name} {
    if {![dict exists $result figures $name]} {
        error "figure $name not printed; errors: [dict get $result errors]"
    }
    return [dict get $result figures $name]
}

# A finished job whose run folder holds LOG as the run.log of bench at crossing (and case)
proc finished_job {bench status log {cases {{}}}} {
    set folder [temporary_folder]
    foreach case $cases {
        set run [file join $folder spec $bench [expr {$case eq {} ? "x" : "x_[string map {= _} $case]"}]]
        file mkdir $run
        if {$log ne {}} {
            file copy [file join $::cases $log] [file join $run run.log]
        }
    }
    dict create bench $bench crossing x status $status code [expr {$status eq "ok" ? 0 : 124}] \
        timeout 60 out $folder cases $cases
}

# limits of rows
set rows [spec_rows [list [file join $cases rows.toml]]]

test rows-only-spec {only [[spec]] tables are read} -body {
    lsort [dict keys $rows]
} -result {garbled lower none upper window}

test rows-limits {one-sided and two-sided limits} -body {
    list [row_limit $rows lower] [row_limit $rows upper] [row_limit $rows window]
} -result {{10 {}} {{} 1000} {0.49 0.51}}

test rows-missing {a row that is not there fails} -body {
    row_limit $rows slew_fall
} -returnCodes error -result {no row slew_fall}

test rows-no-limit {a row with no limit fails} -body {
    row_limit $rows none
} -returnCodes error -result {row none has no limit}

test rows-garbled {a limit that is not a number fails} -body {
    row_limit $rows garbled
} -returnCodes error -result {row garbled: max is not a number: "10 mV"}

test rows-at {the loads of a row's at} -body {
    list [row_at $rows upper cpad] [catch {row_at $rows lower cpad}]
} -result {{5p 10p 20p} 1}

test rows-twice {a row written twice fails} -body {
    set folder [temporary_folder]
    write_text [file join $folder twice.toml] "\[\[spec\]\]\nname = \"a\"\nmin = 1\n\n\[\[spec\]\]\nname = \"a\"\nmax = 2\n"
    set code [catch {spec_rows [list [file join $folder twice.toml]]} message]
    file delete -force $folder
    list $code $message
} -result {1 {row a written twice}}

test rows-locked {the sign-off rows that the checks name exist with their limits} -body {
    set signoff [spec_rows [list [file join $root signoff dewprobe.limits.toml] [file join $root signoff dewprobe.toml]]]
    set found {}
    foreach {block bench label words unit limit value} $checks {
        if {[lindex $limit 0] eq "row"} {
            lappend found [llength [row_limit $signoff [lindex $limit 1]]]
        }
    }
    lsort -unique $found
} -result 2

# crossings and corners
test crossing-groups {every block's crossings: the buffer at all sixteen, the clamp at the paired nine} -body {
    list [llength [crossing_names all]] [expr {"sf_cold_1v62" in [crossing_names all]}] \
        [expr {[crossing_names [lindex [dict get $blocks buffer] 1]] eq [crossing_names all]}] \
        [llength [crossing_names [lindex [dict get $blocks clamp] 1]]] \
        [lsearch -all -inline -regexp [crossing_names paired] {^(sf|fs)_}] \
        [crossing_names sequencer]
} -result {16 0 1 9 {} {ss_cold_1v98 ff_hot_1v62 ff_hot_1v62_rc_high sf_cold_1v98 sf_hot_1v62 sf_hot_1v98 fs_cold_1v62 fs_cold_1v98 fs_hot_1v62 fs_hot_1v98}}

test crossing-group-unknown {an unknown group fails} -body {
    crossing_names skewed
} -returnCodes error -result {unknown crossing group skewed}

test corners-locked {the locked corners with their passives} -body {
    set corners [locked_corners [file join $root signoff dewprobe.limits.toml]]
    list [lmap {name process vdd temp passives} $corners {set name}] [lrange $corners end-4 end] [lrange $corners 5 9]
} -result {{tt ss_cold ss_hot ff_hot sf_cold} {sf_cold sf 1.62 -40 typ} {ss_cold ss 1.62 -40 high}}

test corners-no-clash {no crossing is a corner of the sign-off} -body {
    corner_clashes $crossings [locked_corners [file join $root signoff dewprobe.limits.toml]]
} -result {}

test corners-clash {a crossing equal to a corner is found, by value and whichever list it heads} -body {
    set corners {sf_cold sf 1.62 -40 typ ss_cold ss 1.62 -40 high}
    set near {sf_rc_high sf 1.62 -40 high sf_warm sf 1.62 27 typ sf_1v98 sf 1.98 -40 typ fs_cold fs 1.62 -40 typ}
    list [corner_clashes [concat {old sf 1.620 -40.0 typ} $near] $corners] \
        [corner_clashes [concat $near {old sf 1.620 -40.0 typ}] [lrange $corners 5 end]] \
        [corner_clashes $near $corners] \
        [corner_clashes {a ss 1.62 -40 high b sf 1.62 -40 typ} [concat [lrange $corners 5 end] [lrange $corners 0 4]]]
} -result {{{old is the corner sf_cold}} {} {} {{a is the corner ss_cold} {b is the corner sf_cold}}}

test corners-split-passives {res and cap apart are kept apart} -body {
    set folder [temporary_folder]
    write_text [file join $folder split.toml] "\[\[corner\]\]\nname = \"odd\"\nprocess = \"ss\"\nvdd = 1.62\ntemp = 100\nres = \"high\"\ncap = \"low\"\n"
    set corners [locked_corners [file join $folder split.toml]]
    file delete -force $folder
    list $corners [corner_clashes {ss_hot_rc_low ss 1.62 100 low ss_hot ss 1.62 100 high} $corners]
} -result {{odd ss 1.62 100 {res high, cap low}} {}}

test corners-garbled {a corner without its process, with a supply that is no number, or no corner at all fails} -body {
    set folder [temporary_folder]
    write_text [file join $folder no_process.toml] "\[\[corner\]\]\nname = \"a\"\nvdd = 1.62\ntemp = -40\n"
    write_text [file join $folder word.toml] "\[\[corner\]\]\nname = \"a\"\nprocess = \"sf\"\nvdd = \"low\"\ntemp = -40\n"
    write_text [file join $folder none.toml] "kind = \"models\"\n\n\[\[spec\]\]\nname = \"a\"\nmax = 1\n"
    set messages {}
    foreach name {no_process word none} {
        catch {locked_corners [file join $folder $name.toml]} message
        lappend messages [string map [list $folder/ {}] $message]
    }
    file delete -force $folder
    set messages
} -result {{a corner of no_process.toml has no process} {corner a: vdd is not a number: low} {no corner in none.toml}}

# commit of a run
test run-commit {a clean worktree, the record changed, another file changed, and no repository} -body {
    set folder [temporary_folder]
    set git [list git -C $folder -c user.name=crossings-test -c user.email=crossings-test@invalid -c init.defaultBranch=main]
    exec {*}$git init -q
    write_text [file join $folder doc crossings.tsv] "record\n"
    write_text [file join $folder cell.spice] "* cell\n"
    exec {*}$git add -A
    exec {*}$git commit -q -m first
    set commit [exec git -C $folder rev-parse --short=7 HEAD]
    set clean [expr {[run_commit $folder] eq "commit $commit"}]
    write_text [file join $folder doc crossings.tsv] "record changed\n"
    set record [expr {[run_commit $folder] eq "commit $commit"}]
    write_text [file join $folder cell.spice] "* cell changed\n"
    set changed [expr {[run_commit $folder] eq "commit $commit with local changes"}]
    file delete -force [file join $folder .git]
    set code [catch {run_commit $folder} message]
    file delete -force $folder
    list $clean $record $changed $code [string match "no commit to name*" $message]
} -result {1 1 1 1 1}

# judging
test judge-bounds {limits are inclusive, both sides} -body {
    list [judge 10 10 {}] [judge 9.99 10 {}] [judge 1000 {} 1000] [judge 1000.1 {} 1000] \
        [judge 0.5 0.49 0.51] [judge 0.48 0.49 0.51] [judge 0.52 0.49 0.51]
} -result {met missed met missed met missed missed}

test judge-garbled {a figure that is not a number fails} -body {
    judge 9.6V 10 {}
} -returnCodes error -result {figure is not a number: 9.6V}

test limit-words {limits in words} -body {
    list [limit_text 10 {} V/us slew_fall] [limit_text {} 50 kOhm plan] [limit_text 0.49 0.51 V own]
} -result {{at least 10 V/us (slew_fall)} {at most 50 kOhm (plan)} {0.49 to 0.51 V (own)}}

test case-extreme-orders {smallest and largest over cases, in both orders} -body {
    list [case_extreme {cpad=5p {pm_deg 80} cpad=20p {pm_deg 60}} pm_deg min] \
        [case_extreme {cpad=5p {pm_deg 60} cpad=20p {pm_deg 80}} pm_deg min] \
        [case_extreme {cpad=5p {pm_deg 80} cpad=20p {pm_deg 60}} pm_deg max]
} -result {{60 20p} {60 5p} {80 5p}}

# figures of a finished run
test job-complete {every figure of the slew testbench is read} -body {
    set job [finished_job slew ok slew_complete.log]
    set figures [job_figures $job]
    file delete -force [dict get $job out]
    dict get $figures {}
} -result {sr_rise_v_per_us 16.2034 sr_fall_v_per_us 9.64513 pad_step_v 0.499795}

test job-missing-figure {a figure that was not printed fails} -body {
    set job [finished_job slew ok slew_missing.log]
    set code [catch {job_figures $job} message]
    file delete -force [dict get $job out]
    list $code $message
} -result {1 {figure sr_fall_v_per_us missing}}

test job-garbled-figure {a figure that is not a number fails} -body {
    set job [finished_job slew ok slew_garbled.log]
    set code [catch {job_figures $job} message]
    file delete -force [dict get $job out]
    list $code $message
} -result {1 {figure sr_fall_v_per_us is not a number: 9.6V}}

test job-no-log {a run with no log fails} -body {
    set job [finished_job slew ok {}]
    set code [catch {job_figures $job} message]
    file delete -force [dict get $job out]
    list $code $message
} -result {1 {no run.log for slew at x}}

test job-timeout {a time-out fails even with figures} -body {
    set job [finished_job slew timeout slew_complete.log]
    set code [catch {job_figures $job} message]
    file delete -force [dict get $job out]
    list $code $message
} -result {1 {time-out after 60 s}}

test job-cases {each load of a swept bench has its own folder} -body {
    set job [finished_job slew ok slew_complete.log {cpad=5p cpad=20p}]
    set figures [job_figures $job]
    file delete -force [dict get $job out]
    dict keys $figures
} -result {cpad=5p cpad=20p}

# rows of a block
test block-rows {met, missed, and a failed run} -body {
    set results [dict create slew [dict create \
        a [dict create status ok cases {{} {sr_rise_v_per_us 16.2 sr_fall_v_per_us 9.6 pad_step_v 0.5}}] \
        b [dict create status failed reason "signoff sim exited with 1"]] \
        loop [dict create a [dict create status ok cases {cpad=5p {pm_deg 80} cpad=20p {pm_deg 61}}] \
        b [dict create status ok cases {cpad=5p {pm_deg 80}}]]]
    set signoff [spec_rows [list [file join $root signoff dewprobe.limits.toml] [file join $root signoff dewprobe.toml]]]
    list [lmap row [block_rows buffer a $results $signoff] {lindex $row end}] \
        [lmap row [block_rows buffer b $results $signoff] {lindex $row end}] \
        [lrange [lindex [block_rows buffer a $results $signoff] 0] 2 3]
} -result {{met met missed met} {met {failed: signoff sim exited with 1} {failed: signoff sim exited with 1} {failed: signoff sim exited with 1}} {20p 61}}

test block-rows-no-figure {a case without the figure fails its row} -body {
    set results [dict create loop [dict create a [dict create status ok cases {cpad=5p {f_unity_mhz 30}}]] \
        slew [dict create a [dict create status ok cases {{} {sr_rise_v_per_us 16.2 sr_fall_v_per_us 10.5 pad_step_v 0.5}}]]]
    set signoff [spec_rows [list [file join $root signoff dewprobe.limits.toml] [file join $root signoff dewprobe.toml]]]
    lindex [block_rows buffer a $results $signoff] 0 end
} -match glob -result {failed: *}

# runs
test jobs-status {exit codes and time-outs} -body {
    set folder [temporary_folder]
    set jobs {}
    foreach {name command timeout} {pass {true} 20 fail {sh -c {exit 3}} 20 slow {sleep 30} 1} {
        lappend jobs [dict create name $name command $command log [file join $folder $name.log] timeout $timeout]
    }
    set finished [run_jobs $jobs 2 0]
    file delete -force $folder
    lsort [lmap job $finished {list [dict get $job name] [dict get $job status]}]
} -result {{fail failed} {pass ok} {slow timeout}}

test jobs-output {a job's output goes to its log} -body {
    set folder [temporary_folder]
    set job [dict create name echo command {sh -c {echo figure = 1; echo more >&2}} log [file join $folder echo.log] timeout 20]
    run_jobs [list $job] 1 0
    set text [read_text [file join $folder echo.log]]
    file delete -force $folder
    set text
} -result "figure = 1\nmore\n"

# configuration and decks
test config-crossings {the generated configuration has every crossing and no row} -body {
    set text [config_text [file join $root signoff dewprobe.toml] [file join $root signoff dewprobe.limits.toml] \
        {decoder benches/decoder.sp tswitch_ron build/crossings/benches/tswitch_ron.sp}]
    list [regexp -all -line {^\[\[corner\]\]$} $text] [regexp -all -line {^\[\[spec\]\]|^\[\[fault\]\]|^include} $text] \
        [regexp -all -line {^name = "decoder"$} $text] [regexp -all -line {^name = "tswitch_ron"$} $text] \
        [regexp -line {^kit = "sky130"$} $text]
} -result {16 0 1 1 1}

test config-bench-clash {an own bench that the configuration has with another deck fails} -body {
    config_text [file join $root signoff dewprobe.toml] [file join $root signoff dewprobe.limits.toml] {slew benches/other.sp}
} -returnCodes error -match glob -result {bench slew is benches/slew.sp in *}

test config-valid {signoff reads the generated configuration} -body {
    set folder [temporary_folder]
    set path [file join $folder crossings.toml]
    write_text $path [config_text [file join $root signoff dewprobe.toml] [file join $root signoff dewprobe.limits.toml] {decoder benches/decoder.sp}]
    set code [catch {exec signoff validate $path 2>@1} message]
    file delete -force $folder
    set code
} -result 0

test sweep-deck {the sweep's own includes go, its gmin stays} -body {
    set text [sweep_deck [read_text [file join $root sweeps tswitch_leak.sp]]]
    list [regexp -line {^\.include} $text] [regexp -line {^\.option gmin=1e-15$} $text]
} -result {0 1}

test sweep-deck-changed {a sweep deck without the expected includes fails} -body {
    sweep_deck "title\n.include cells.spice\nr1 a 0 1k\n.end\n"
} -returnCodes error -match glob -result {sweep deck does not include*}

# record
test record-merge {a block's new rows replace its old ones, in the tables' order} -body {
    set old {{decoder ff_hot_1v62 a} {clamp ss_cold_1v98 b} {decoder ss_cold_1v98 c}}
    set new {{decoder ss_cold_1v98 d}}
    merge_rows $old $new decoder
} -result {{decoder ss_cold_1v98 d} {clamp ss_cold_1v98 b}}

test record-garbled {a garbled record fails} -body {
    set folder [temporary_folder]
    write_text [file join $folder record.tsv] "$record_title\n[join $record_columns \t]\ndecoder\tss_cold_1v98\n"
    set code [catch {read_record [file join $folder record.tsv]} message]
    file delete -force $folder
    list $code [string match "garbled line*" $message]
} -result {1 1}

test record-round-trip {rows come back as they were written} -body {
    set folder [temporary_folder]
    set rows [list [list clamp ss_cold_1v98 R_s "R_s, smallest" {} 144.5 Ohm "at least 100 Ohm (plan)" met "2026-12-25, make crossings, 1 min"]]
    write_record [file join $folder record.tsv] $rows
    set back [read_record [file join $folder record.tsv]]
    file delete -force $folder
    expr {$back eq $rows}
} -result 1

test record-untitled {a record without its title fails} -body {
    set folder [temporary_folder]
    write_text [file join $folder record.tsv] "[join $record_columns \t]\n"
    set code [catch {read_record [file join $folder record.tsv]} message]
    file delete -force $folder
    list $code [string match "*does not start with*" $message]
} -result {1 1}

test document-misses {misses and failures are listed, blocks not run are named} -body {
    set rows [list \
        [list buffer ff_hot_1v62 PM "phase margin" 20p 61 deg "at least 55 deg (phase_margin)" met "2026-12-25, make crossings, 1 min"] \
        [list buffer ff_hot_1v62 rise "rising slew" {} 16 V/us "at least 10 V/us (slew_rise)" met "2026-12-25, make crossings, 1 min"] \
        [list buffer ff_hot_1v62 fall "falling slew" {} 9.6 V/us "at least 10 V/us (slew_fall)" missed "2026-12-25, make crossings, 1 min"] \
        [list buffer ff_hot_1v62 step "pad step" {} none V "0.49 to 0.51 V (slew_pad_step)" "failed: time-out after 300 s" "2026-12-25, make crossings, 1 min"]]
    set text [document $rows]
    list [string match "*Buffer at ff_hot_1v62, falling slew: 9.6 V/us against at least 10 V/us (slew_fall), missed.*" $text] \
        [string match "*Buffer at ff_hot_1v62, pad step: no figure against * failed: time-out after 300 s.*" $text] \
        [string match "*not met: fall, step*" $text] [string match "*Not run yet: T-switch, Decoder,*" $text]
} -result {1 1 1 1}

# decoder testbench
# Each time constant carries the 5 fF gate load of its switch, so 10 ns reads as 10.05 ns.
test decoder-levels-delays {an output at 90 % of its swing, time constants of 10, 20 and 5 ns} -body {
    set result [run_standin decoder {decoder_slow_on_b.spice tswitch_load.spice kit_standins.spice}]
    list [dict get $result status] [near [figure $result level_pct] 90 0.01] \
        [near [figure $result on_fall_ns] 6.97 0.1] [near [figure $result on_b_rise_ns] 13.94 0.1] \
        [near [figure $result shunt_open_ns] 3.48 0.1] [near [figure $result shunt_close_ns] 3.48 0.1] \
        [near [figure $result delay_ns] 13.94 0.1]
} -result {0 1 1 1 1 1 1}

test decoder-slower-on {the slower output first, an output at 95 %} -body {
    set result [run_standin decoder {decoder_slow_on.spice tswitch_load.spice kit_standins.spice}]
    list [dict get $result status] [near [figure $result level_pct] 95 0.01] \
        [near [figure $result on_fall_ns] 13.94 0.1] [near [figure $result on_b_rise_ns] 6.97 0.1] \
        [near [figure $result delay_ns] 13.94 0.1]
} -result {0 1 1 1 1}

test decoder-slower-shunt {the shunt slowest, a shunt at 92 %} -body {
    set result [run_standin decoder {decoder_slow_shunt.spice tswitch_load.spice kit_standins.spice}]
    list [dict get $result status] [near [figure $result level_pct] 92 0.01] \
        [near [figure $result shunt_open_ns] 20.90 0.1] [near [figure $result shunt_close_ns] 20.90 0.1] \
        [near [figure $result delay_ns] 20.90 0.1]
} -result {0 1 1 1 1}

test decoder-ramps {10 to 90 % of on5 and on_b5, the slower output either one} -body {
    set slow_on_b [run_standin decoder {decoder_slow_on_b.spice tswitch_load.spice kit_standins.spice}]
    set slow_on [run_standin decoder {decoder_slow_on.spice tswitch_load.spice kit_standins.spice}]
    list [near [figure $slow_on_b on_start_ns] 1.06 0.05] [near [figure $slow_on_b on_end_ns] 23.14 0.1] \
        [near [figure $slow_on_b on_b_start_ns] 2.12 0.05] [near [figure $slow_on_b on_b_end_ns] 46.28 0.2] \
        [near [figure $slow_on_b close_ns] 46.28 0.2] [near [figure $slow_on_b ramp_ns] 22.08 0.1] \
        [near [figure $slow_on close_ns] 46.28 0.2] [near [figure $slow_on ramp_ns] 22.08 0.1]
} -result {1 1 1 1 1 1 1 1}

test decoder-crossed {on5 and on_b5 exchanged: no swing and no delay} -body {
    set result [run_standin decoder {decoder_crossed.spice tswitch_load.spice kit_standins.spice}]
    list [near [figure $result level_pct] 0 0.1] [dict exists $result figures delay_ns] \
        [expr {[llength [dict get $result errors]] > 0}]
} -result {1 0 1}

test decoder-missing {no decoder, no figure} -body {
    set result [run_standin decoder {tswitch_load.spice kit_standins.spice}]
    list [dict exists $result figures level_pct] [dict exists $result figures delay_ns] \
        [dict exists $result figures close_ns]
} -result {0 0 0}

# clamp testbench
test clamp-pmos-worse {R_s rising with the level, the PMOS leaking more} -body {
    set result [run_standin clamp {clamp_pmos_worse.spice}]
    list [dict get $result status] [near [figure $result rs_min_ohm] 170 0.5] [near [figure $result rs_max_ohm] 220 0.5] \
        [near [figure $result clamp_leak_na] 100 0.5]
} -result {0 1 1 1}

test clamp-nmos-worse {R_s falling with the level, the NMOS leaking more} -body {
    set result [run_standin clamp {clamp_nmos_worse.spice}]
    list [dict get $result status] [near [figure $result rs_min_ohm] 180 0.5] [near [figure $result rs_max_ohm] 230 0.5] \
        [near [figure $result clamp_leak_na] 100 0.5]
} -result {0 1 1 1}

test clamp-missing {no clamp, no figure} -body {
    set result [run_standin clamp {}]
    list [dict exists $result figures rs_min_ohm] [dict exists $result figures clamp_leak_na]
} -result {0 0}

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
