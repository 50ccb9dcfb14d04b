#!/usr/bin/env tclsh
# Long scan on the model: 64 reads over the eight channels at fixed-seed random levels, at tt.
# The sequencer's gate netlist runs in Icarus through d_cosim; the core is the Verilog-A model with
# its parameters from the block runs on the extracted buffer.

set root [pwd]
source [file join $root benches measure model.tcl]
source [file join $root benches lib model_runs.tcl]

set reads 64
set seed 2026
set period 2.2e-6
set first_read 0.34e-6
set high_time 1.8e-6
set select_lead 150e-9
set vdd 1.8
set work [file join $root build model_scan]
set osdi [file join $root build dewprobe_core.osdi]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set cells [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set extracted [file join $root build extracted dewprobe_buffer.spice]

# d_cosim lowers the case of its file names
if {$work ne [string tolower $work]} {
    die "the work folder $work must be in lower case for d_cosim"
}
foreach path [list $osdi $library $extracted build/dewprobe_sequencer.v \
        build/dewprobe_tswitch.spice build/dewprobe_decoder.spice build/dewprobe_precharge.spice \
        build/dewprobe_outswitch.spice build/dewprobe_clamp.spice $cells/primitives.v $cells/sky130_fd_sc_hd.v] {
    if {![file readable $path]} {
        die "missing $path"
    }
}
file delete -force $work
file mkdir $work
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $channel

# block runs at tt, extracted buffer
set header [file join $work header.spice]
set channel [open $header w]
puts $channel ".lib $library tt\n.temp 27\n.param vdd=$vdd"
close $channel
set netlist [file join $work cells.spice]
set channel [open $netlist w]
foreach path [list $extracted build/dewprobe_tswitch.spice build/dewprobe_decoder.spice \
        build/dewprobe_precharge.spice build/dewprobe_outswitch.spice build/dewprobe_clamp.spice] {
    set source [open $path]
    puts $channel [read $source]
    close $source
}
close $channel
lassign [fit_parameters $header $netlist $osdi] card figures
set core_file [file join $work model_core.spice]
write_core $core_file $card

# sequencer gate netlist for Icarus
set gates [file join $work gates.v]
set vvp [file join $work sequencer.vvp]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s dewprobe_sequencer_cosim -o $vvp \
        $cells/primitives.v $cells/sky130_fd_sc_hd.v build/dewprobe_sequencer.v \
        benches/lib/dewprobe_sequencer_cosim.v 2>@1} message]} {
    die "iverilog: $message"
}

# reads: channel k mod 8, level drawn from the seed; the channel's node and sel move
# select_lead ahead of the read's en
expr {srand($seed)}
set levels {}
for {set i 0} {$i < $reads} {incr i} {
    lappend levels [format %.3f [expr {0.7 + 0.5 * rand()}]]
}
proc edge {t from to} {
    return [format "%.5e %s %.5e %s" $t $from [expr {$t + 1.25e-9}] $to]
}
set en_points "0 0"
set node_points {}
set node_level {}
for {set k 0} {$k < 8} {incr k} {
    lappend node_points "0 0.95"
    lappend node_level 0.95
}
set sel_points [list "0 0" "0 0" "0 0"]
set sel_level [list 0 0 0]
for {set i 0} {$i < $reads} {incr i} {
    set start [expr {$first_read + $i * $period}]
    set change [expr {$start - $select_lead}]
    set k [expr {$i % 8}]
    if {$change > 0} {
        lset node_points $k "[lindex $node_points $k] [edge $change [lindex $node_level $k] [lindex $levels $i]]"
    } else {
        lset node_points $k "0 [lindex $levels $i]"
    }
    lset node_level $k [lindex $levels $i]
    for {set bit 0} {$bit < 3} {incr bit} {
        set value [expr {(($k >> $bit) & 1) ? $vdd : 0}]
        if {$value != [lindex $sel_level $bit]} {
            lset sel_points $bit "[lindex $sel_points $bit] [edge $change [lindex $sel_level $bit] $value]"
            lset sel_level $bit $value
        }
    }
    append en_points " [edge $start 0 $vdd] [edge [expr {$start + $high_time}] $vdd 0]"
}
set stop [expr {$first_read + $reads * $period}]

set deck [list "dewprobe scan on the model, sequencer gate netlist in Icarus" \
    ".control" "pre_osdi $osdi" ".endc" ".include $header" ".include $core_file" \
    "vdd vdd 0 $vdd" \
    "vclk clk 0 pulse(0 $vdd 0 1.25n 1.25n 23.75n 50n)" \
    "vrst rst_n 0 pwl(0 0 100n 0 101.25n $vdd)" \
    "ven en 0 pwl($en_points)"]
for {set bit 0} {$bit < 3} {incr bit} {
    lappend deck "vsel$bit sel$bit 0 pwl([lindex $sel_points $bit])"
}
for {set k 0} {$k < 8} {incr k} {
    lappend deck "vs$k s$k 0 pwl([lindex $node_points $k])" "rs$k s$k in$k 10k"
}
lappend deck \
    "aadc \[clk rst_n en sel0 sel1 sel2\] \[d_clk d_rst_n d_en d_sel0 d_sel1 d_sel2\] to_logic" \
    ".model to_logic adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1e-12 fall_delay=1e-12)" \
    "aseq \[d_clk d_rst_n d_en d_sel0 d_sel1 d_sel2\] \[d_bias_en d_pre_en d_shunt_off d_chan_en d_chan_sel0 d_chan_sel1 d_chan_sel2 d_out_en d_ready\] sequencer" \
    ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1e-12" \
    "adac \[d_bias_en d_pre_en d_shunt_off d_chan_en d_chan_sel0 d_chan_sel1 d_chan_sel2 d_out_en d_ready\] \[bias_en pre_en shunt_off chan_en chan_sel0 chan_sel1 chan_sel2 out_en ready\] to_analog" \
    ".model to_analog dac_bridge(out_low=0 out_high=$vdd t_rise=0.3n t_fall=0.3n)" \
    "xcore in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off chan_en chan_sel0 chan_sel1 chan_sel2 out_en vdd 0 dewprobe_core" \
    "cbias ibias 0 20f" "cpad pad 0 10p" \
    ".tran 1n [format %.4e $stop] 0 2n" \
    ".control" "save v(pad) v(en) v(ready)" "run" "wrdata scan_wave.txt v(pad) v(en) v(ready)" ".endc" ".end"
if {[catch {lassign [run_spice scan [join $deck \n]] output seconds} message]} {
    die $message
}

# each read: error at 150 ns after ready, as the scan bench takes it; wake-up to 2 mV from en
if {[catch {
    set rows [model::read_columns [file join $work scan_wave.txt] 6]
    set times [model::column $rows 0]
    set pad [model::column $rows 1]
    set en [model::column $rows 3]
    set ready [model::column $rows 5]
    set results {}
    set after 0
    for {set i 0} {$i < $reads} {incr i} {
        set t_en [model::crossing $times $en [expr {$vdd / 2}] $after rise]
        set t_off [model::crossing $times $en [expr {$vdd / 2}] $t_en fall]
        set t_ready [model::crossing $times $ready [expr {$vdd / 2}] $t_en rise]
        if {$t_ready > $t_off} {
            error "read [expr {$i + 1}] has no ready before en falls"
        }
        set sample [model::average $times $pad [expr {$t_ready + 149.5e-9}] [expr {$t_ready + 150.5e-9}]]
        set error [expr {$sample - [lindex $levels $i]}]
        lassign [model::settle_time $times $pad $t_en $t_off 2e-3 200e-9] wake final
        lappend results [list [expr {$i + 1}] [expr {$i % 8}] [lindex $levels $i] $wake $error]
        set after $t_off
    }
} message]} {
    die "scan: $message"
}

set record [open [file join $work scan.txt] w]
foreach channel_out [list stdout $record] {
    puts $channel_out "| Read | Channel | Level (V) | Wake-up (us) | Error (mV) |"
    puts $channel_out "| --- | --- | --- | --- | --- |"
    foreach result $results {
        lassign $result number k level wake error
        puts $channel_out [format "| %d | %d | %.3f | %.3f | %.3f |" $number $k $level [expr {$wake * 1e6}] [expr {$error * 1e3}]]
    }
    set worst_error [model::worst_signed [lmap result $results {lindex $result 4}]]
    set worst_wake [tcl::mathfunc::max {*}[lmap result $results {lindex $result 3}]]
    puts $channel_out [format "scan_max_err_mv = %.4f" [expr {$worst_error * 1e3}]]
    puts $channel_out [format "scan_max_wake_us = %.4f" [expr {$worst_wake * 1e6}]]
    puts $channel_out [format "scan_time_s = %.1f" $seconds]
}
close $record
