# Runs of the model benches, shared with make model-scan: decks, ngspice, block runs, the fit, model card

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

# The block runs' figures and the fitted parameters as bench figures
proc print_parameters {figures} {
    dict with figures {}
    puts [format "ron_in_kohm = %.6g" [expr {$ron_in / 1e3}]]
    puts [format "c_bus_ff = %.6g" [expr {$c_bus * 1e15}]]
    puts [format "c_in_ff = %.6g" [expr {$c_in * 1e15}]]
    puts [format "offset_mv = %.6g" [expr {$offset * 1e3}]]
    puts [format "gain_db = %.6g" [expr {20 * log10($gain)}]]
    puts [format "f_cl_mhz = %.6g" [expr {$f_cl / 1e6}]]
    puts [format "loop_gain_1mhz = %.6g" $a_1mhz]
    puts [format "loop_margin_deg = %.6g" $margin]
    puts [format "loop_crossing_mhz = %.6g" [expr {$crossing / 1e6}]]
    puts [format "loop_margin_5p_deg = %.6g" $margin_5p]
    puts [format "sr_rise_v_per_us = %.6g" [expr {$sr_rise / 1e6}]]
    puts [format "sr_fall_v_per_us = %.6g" [expr {$sr_fall / 1e6}]]
    puts [format "sr_fall_20p_v_per_us = %.6g" [expr {$sr_fall_20 / 1e6}]]
    puts [format "onset_ns = %.6g" [expr {$onset * 1e9}]]
    puts [format "wake_slope_v_per_us = %.6g" [expr {$wake_slope / 1e6}]]
    puts [format "out_dip_mv = %.6g" [expr {$out_dip * 1e3}]]
    puts [format "bus_dip_mv = %.6g" [expr {$bus_dip * 1e3}]]
    puts [format "bus_dip_high_mv = %.6g" [expr {$bus_dip_high * 1e3}]]
    puts [format "settle_10p_mv = %.6g" [expr {$settle_10p * 1e3}]]
    puts [format "settle_20p_mv = %.6g" [expr {$settle_20p * 1e3}]]
    puts [format "load_shift_mv = %.6g" [expr {$load_shift * 1e3}]]
    puts [format "i_rest_ua = %.6g" [expr {$i_rest * 1e6}]]
    puts [format "tau_bias_ns = %.6g" [expr {$tau_bias * 1e9}]]
    puts [format "t_half_ns = %.6g" [expr {$t_half * 1e9}]]
    puts [format "window_ns = %.6g" [expr {$window * 1e9}]]
    puts [format "gate_step = %.6g" $gate_step]
    puts [format "tau_gate_ns = %.6g" [expr {$tau_gate * 1e9}]]
    puts [format "r_out_ohm = %.6g" $r_out]
    puts [format "pre_ratio = %.6g" $pre_ratio]
    puts [format "r_pre_kohm = %.6g" [expr {$r_pre / 1e3}]]
    foreach level {low mid high out_low out_high} {
        foreach name {t_close t_lead t_tail} {
            puts [format "%s_%s_ns = %.6g" $name $level [expr {[set ${name}_$level] * 1e9}]]
        }
    }
    puts [format "t_open_out_ns = %.6g" [expr {$t_open_out * 1e9}]]
    if {[info exists a_first]} {
        puts [format "a_first = %.6g" $a_first]
    }
    foreach {name unit scale} {i_tail ua 1e6 r_z ohm 1 tau_mirror ns 1e9 c_first pf 1e12
            c_out pf 1e12 couple_low mv 1e3 couple_high mv 1e3 coupling_wake per_v 1 coupling per_v 1 v_drive v 1} {
        if {[info exists $name]} {
            puts [format "%s_%s = %.6g" $name $unit [expr {[set $name] * $scale}]]
        }
    }
    foreach name [lsort [dict keys $figures miss_*]] {
        puts [format "fit_%s = %.3g" $name [dict get $figures $name]]
    }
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

# Runs one deck in the work folder (or `folder`); any error line, a non-zero exit or a run
# longer than `limit` seconds raises an error
proc run_spice {name text {folder ""} {limit 1800}} {
    global work
    if {$folder eq ""} {
        set folder $work
    }
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set failed [catch {exec timeout $limit ngspice -b $deck > $log 2>@1} detail]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    set channel [open $log]
    set output [read $channel]
    close $channel
    set errors [regexp -all -inline -line \
        {^.*(?:\mError\M|\mERROR\M|error:|Fatal|FATAL|failed!|aborted|Timestep too small|no such vector|Unable to open).*$} $output]
    if {$failed || [llength $errors] > 0} {
        error "$name: [expr {$failed ? $detail : [lindex $errors 0]}]; see $log"
    }
    return [list $output $seconds]
}

# Block runs on the core alone (benches/model_blocks.sp) on the transistors
proc block_parameters {header netlist} {
    global work
    set text "dewprobe model parameters\n.include $header\n.include $netlist\n[deck_body benches/model_blocks.sp]"
    if {[catch {lassign [run_spice model_blocks $text] output seconds} message]} {
        die $message
    }
    if {[catch {set figures [block_figures $output $work]} message]} {
        die "model_blocks: $message"
    }
    dict set figures seconds $seconds
    return $figures
}

# The block runs' figures, keyed by the model parameters that they give or fit. The edges,
# windows and loads are those of benches/model_blocks.sp: wake at 20 ns and an empty 10 pF
# pad at 1020 ns in the first transient; wake at 1.2 V, an empty 20 pF pad at 880 ns and a
# fall at 1100 ns in the second; the pad held above the input in the third; the switch ramps
# from chan_en at 70 ns and out_en at 500 ns to 700 ns in the last three. The figures that set a
# parameter directly are taken only where `direct` is set (on the transistors).
proc block_figures {output folder {direct 1}} {
    set edge 20.625e-9
    set op [model::printed $output {offset_v read_current_a offset_load_v load_current_a
        pre_open_v supply_v pre_closed_v pre_current_a sink_quiet_s}]
    set ac [model::read_columns [file join $folder model_ac.txt] 15]
    set tran [model::read_columns [file join $folder model_tran.txt] 12]
    set fall [model::read_columns [file join $folder model_fall.txt] 12]

    set figures [model::loop_figures $ac]
    if {$direct} {
        set figures [dict merge $figures [model::ac_figures $ac 10e3 10e-12]]
    }
    set loop [model::loop_figures [model::read_columns [file join $folder model_ac_5p.txt] 15]]
    dict set figures margin_5p [dict get $loop margin]
    dict set figures offset [dict get $op offset_v]

    # 0.7 V wake: onset, the empty pad's dips, the steps
    set times [model::column $tran 0]
    set steps [model::slopes $times [model::column $tran 1] 1200e-9 1500e-9]
    dict set figures sr_rise [dict get $steps rise]
    dict set figures sr_fall [dict get $steps fall]
    lassign [model::wake_rise $times [model::column $tran 7] $edge 900e-9 1000e-9] onset wake_slope
    dict set figures onset $onset
    dict set figures wake_slope $wake_slope
    dict set figures out_dip [model::dip $times [model::column $tran 7] 1020e-9 40e-9]
    dict set figures bus_dip [model::dip $times [model::column $tran 9] 1020e-9 40e-9]
    dict set figures settle_10p [model::settle_weight $times [model::column $tran 1] 1020e-9 150e-9 \
        1200e-9 1300e-9]

    # 1.2 V wake: the empty 20 pF pad's bus dip and the 20 pF fall
    set times [model::column $fall 0]
    dict set figures sr_fall_20 [model::fall_slope $times [model::column $fall 1] 990e-9 1290e-9]
    dict set figures bus_dip_high [model::dip $times [model::column $fall 7] 880e-9 40e-9]
    dict set figures settle_20p [model::settle_weight $times [model::column $fall 1] 880e-9 150e-9 \
        990e-9 1090e-9]
    if {!$direct} {
        return $figures
    }

    # sink run: the bias's logistic, the window's end and RB
    set sink [model::read_columns [file join $folder model_sink.txt] 2]
    set times [model::column $sink 0]
    set currents [model::column $sink 1]
    set curve [model::sink_curve $times $currents $edge]
    dict set figures i_rest [dict get $curve rest]
    dict set figures tau_bias [dict get $curve tau]
    dict set figures t_half [dict get $curve t_half]
    # up to the sink run's shunt_off
    set step [model::window_step $times $currents $edge [dict get $curve rest] 5e-9 \
        [dict get $op sink_quiet_s]]
    dict set figures window [dict get $step time]
    dict set figures gate_step [dict get $step step]
    dict set figures tau_gate [dict get $step tau]

    # the first stage's transconductance from the loop gain's integrator line at 1 MHz, with
    # the model's Cc; the input error's shift under a DC load, for its finite gain
    dict set figures gm_first [expr {2 * acos(-1) * 1e6 * [dict get $figures a_1mhz] * 2.44e-12}]
    dict set figures load_shift [expr {[dict get $op offset_load_v] - [dict get $op offset_v]}]
    dict set figures load_current [dict get $op load_current_a]
    model::first_gain [dict get $figures load_shift] [dict get $figures load_current] \
        [dict get $curve rest] 0.3

    # the precharge: its level with the switch open, its resistance from the current that the
    # closed switch draws from it
    set drawn [expr {-[dict get $op pre_current_a]}]
    set drop [expr {[dict get $op pre_open_v] - [dict get $op pre_closed_v]}]
    if {$drawn <= 0 || $drop <= 0} {
        error "the closed switch draws [format %.4g $drawn] A and [format %.4g $drop] V from the precharge"
    }
    dict set figures pre_ratio [expr {[dict get $op pre_open_v] / [dict get $op supply_v]}]
    dict set figures r_pre [expr {$drop / $drawn}]

    # switch ramps: the input switch at each level
    foreach level {low mid high} input {0.7 0.95 1.2} {
        # the input switch up to out_en, whose edge pulls the bus across the input
        set ramp [model::read_columns [file join $folder model_ramp_$input.txt] 12]
        set early [model::rows_within $ramp 0 500e-9]
        set across [lmap a [model::column $early 1] b [model::column $early 3] {expr {$a - $b}}]
        set closing [model::closing [model::column $early 0] [model::conductance [model::column $early 5] $across] \
            70.625e-9 400e-9 500e-9]
        foreach name {close lead tail} {
            dict set figures t_${name}_$level [dict get $closing $name]
        }
    }

    # The output switch's closing as it connects the empty pads, 10 pF at 0.7 V and 20 pF at
    # 1.2 V, full at 1 / r_out. The pad passes bufout as it settles, so the conductance is taken
    # only until the voltage across the switch first falls to 2 mV, and its tail from 50 to 75 %,
    # because at ss_hot and ff_hot that voltage collapses before 90 %.
    set full [expr {1.0 / [dict get $figures r_out]}]
    foreach level {low high} rows [list $tran $fall] column {7 9} edge {1020.625e-9 880.625e-9} {
        set connect {}
        foreach row [model::rows_within $rows [expr {$edge - 20e-9}] [expr {$edge + 200e-9}]] {
            if {[lindex $row 0] > $edge && abs([lindex $row $column] - [lindex $row 1]) < 2e-3} {
                break
            }
            lappend connect $row
        }
        set across [lmap a [model::column $connect $column] b [model::column $connect 1] {expr {$a - $b}}]
        set conductance [model::conductance [model::column $connect 11] $across]
        set closing [model::closing_to [model::column $connect 0] $conductance $edge $full 0.75]
        foreach name {close lead tail} {
            dict set figures t_${name}_out_$level [dict get $closing $name]
        }
    }

    # its opening in the 0.95 V ramp, from the pad held at 0.2 V
    set ramp [model::read_columns [file join $folder model_ramp_0.95.txt] 12]
    set late [model::rows_within $ramp 650e-9 800e-9]
    set across [lmap a [model::column $late 7] b [model::column $late 9] {expr {$a - $b}}]
    set conductance [model::conductance [model::column $late 11] $across]
    set full [model::average [model::column $late 0] $conductance 680e-9 700e-9]
    dict set figures t_open_out [model::opening [model::column $late 0] $conductance 700.625e-9 $full]
    return $figures
}

# The same block runs on the model, in their own folder. The model leaves the ibias pin
# unloaded, so these runs drop the bias generator and with it the kit's device models, and
# take only the header's parameters and temperature; that halves each run of the fit.
proc model_block_figures {header osdi card} {
    global work
    set folder [file join $work fit]
    file mkdir $folder
    set core_file [file join $folder model_core.spice]
    write_core $core_file $card
    set settings {}
    foreach line [logical_lines $header] {
        if {[regexp -nocase {^\.(param|temp|options?)\M} $line]} {
            lappend settings $line
        }
    }
    # the switch ramps, which give figures on the transistors only, are left out too
    set body {}
    set ramps 0
    foreach line [split [deck_body benches/model_blocks.sp] \n] {
        if {[string match "\* Switch ramps*" $line]} {
            set ramps 1
        } elseif {$line eq ".endc"} {
            set ramps 0
        }
        if {$ramps || [string match "*spice/dewprobe_core.spice" $line] || [string match "*lib/ibias_gen.spice" $line]
                || [string match -nocase "xgen *" $line]} {
            continue
        }
        lappend body $line
    }
    if {[lsearch -exact $body .endc] < 0} {
        error "benches/model_blocks.sp has no .endc after its switch ramps"
    }
    set text "dewprobe model parameters on the model\n.control\npre_osdi $osdi\n.endc\n[join $settings \n]\n.include $core_file\n[join $body \n]"
    lassign [run_spice model_blocks $text $folder 60] output seconds
    if {[catch {set figures [block_figures $output $folder 0]} message]} {
        error "model_blocks on the model: $message"
    }
    return $figures
}

# Parameters that no block figure gives alone, fitted until the model's block runs give the
# transistors' figures as nearly as they can, each on its logarithm from its start value.
set model_parameters {
    i_tail        40e-6   log
    r_z           3000    log
    c_first       2.5e-12 log
    tau_mirror    1.5e-9  log
    coupling_wake 3.0     log
    coupling      14.0    log
    v_drive       0.16    log
}

# The figures that they are fitted to, each miss counted in units of its tolerance, relative
# but for the margins in degrees: the 10 pF rise (mostly i_tail); the loop's phase margin
# with 10 and 5 pF and its unity crossing with 10 pF (r_z, c_first, tau_mirror); the
# onset and slope of the wake (the coupling into nbias during the window); the 20 pF fall
# (the coupling into the sink's gate); and the pad's time-weighted settling after each empty
# pad's connection (mostly the source's overdrive). The dips when out_en connects an empty
# pad are left out: the soft output switch sets them more than the buffer does, and with them
# the fit drove c_out to nothing and the input pair's coupling without bound.
set model_targets {
    sr_rise      0.005 relative
    margin       0.3   absolute
    margin_5p    0.3   absolute
    crossing     0.01  relative
    onset        0.01  relative
    wake_slope   0.01  relative
    sr_fall_20   0.002 relative
    settle_10p   0.03  relative
    settle_20p   0.03  relative
}

# Solves A x = b by Gaussian elimination with partial pivoting; A is a list of rows
proc solve_linear {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [lmap value [concat [lindex $matrix $i] [lindex $vector $i]] {expr {double($value)}}]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $x
}

# Misses of the figures in units of their tolerance
proc fit_misses {targets figures goals} {
    set misses {}
    foreach {figure tolerance kind} $targets {
        set want [dict get $goals $figure]
        set allowed [expr {$kind eq "relative" ? $tolerance * abs($want) : $tolerance}]
        lappend misses [expr {([dict get $figures $figure] - $want) / $allowed}]
    }
    return $misses
}

# Parameter values from the fit's coordinates: the logarithm of a positive parameter, or a
# signed one in units of `unit`
proc fit_values {parameters x unit} {
    set values {}
    foreach {name start space} $parameters coordinate $x {
        dict set values $name [expr {$space eq "log" ? exp($coordinate) : $coordinate * $unit}]
    }
    return $values
}

proc sum_of_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Jacobian of the misses at x by steps of 0.05 in each coordinate, as rows
proc fit_jacobian {evaluate parameters targets goals x misses unit} {
    set columns {}
    set n [llength $x]
    for {set j 0} {$j < $n} {incr j} {
        set step 0.05
        set probe $x
        lset probe $j [expr {[lindex $x $j] + $step}]
        if {[catch {set figures [{*}$evaluate [fit_values $parameters $probe $unit]]}]} {
            # a model run that fails ahead is taken behind
            set step -0.05
            lset probe $j [expr {[lindex $x $j] + $step}]
            set figures [{*}$evaluate [fit_values $parameters $probe $unit]]
        }
        set shifted [fit_misses $targets $figures $goals]
        lappend columns [lmap a $shifted b $misses {expr {($a - $b) / $step}}]
    }
    set jacobian {}
    for {set i 0} {$i < [llength $misses]} {incr i} {
        lappend jacobian [lmap column $columns {lindex $column $i}]
    }
    return $jacobian
}

# Least-squares fit of the misses, Levenberg-Marquardt on a Jacobian that comes from steps of
# 0.05 in the coordinates and is then kept by Broyden's update. `evaluate` is a command prefix
# that takes a dict of parameter values and returns the figures. `parameters` holds name,
# start and space for each parameter (log for a positive one, linear for one of either sign,
# moving in units of `unit`), `targets` figure, tolerance and its kind (relative or absolute)
# for each figure, at least as many as the parameters, and `goals` the figures' values. When
# three steps in a row gain less than 1 % of the sum of squares each, it takes a fresh
# Jacobian once. It stops when every figure is within its tolerance, when it stalls again, or
# before `limit` runs of the model, and returns the best values, their misses and the count
# of runs.
proc least_squares_fit {evaluate parameters targets goals limit {unit 1.0}} {
    set x {}
    foreach {name start space} $parameters {
        if {$space ni {log linear}} {
            error "$name: space must be log or linear, not $space"
        }
        lappend x [expr {$space eq "log" ? log($start) : $start / $unit}]
    }
    foreach {figure tolerance kind} $targets {
        if {$kind ni {relative absolute}} {
            error "$figure: tolerance must be relative or absolute, not $kind"
        }
    }
    set n [llength $x]
    set m [expr {[llength $targets] / 3}]
    if {$m < $n} {
        error "$m figures cannot fit $n parameters"
    }
    set runs 0
    set misses [fit_misses $targets [{*}$evaluate [fit_values $parameters $x $unit]] $goals]
    incr runs
    set cost [sum_of_squares $misses]

    set jacobian [fit_jacobian $evaluate $parameters $targets $goals $x $misses $unit]
    incr runs $n
    set refreshed 0

    set damping 1e-3
    set slow 0
    while {1} {
        set worst 0.0
        foreach miss $misses {
            set worst [expr {max($worst, abs($miss))}]
        }
        if {$worst <= 1.0 || $runs >= $limit} {
            break
        }

        # (J'J + damping diag(J'J)) step = -J'm
        set normal {}
        set gradient {}
        for {set a 0} {$a < $n} {incr a} {
            set row {}
            for {set b 0} {$b < $n} {incr b} {
                set sum 0.0
                for {set i 0} {$i < $m} {incr i} {
                    set sum [expr {$sum + [lindex $jacobian $i $a] * [lindex $jacobian $i $b]}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            for {set i 0} {$i < $m} {incr i} {
                set sum [expr {$sum - [lindex $jacobian $i $a] * [lindex $misses $i]}]
            }
            lappend gradient $sum
        }
        for {set a 0} {$a < $n} {incr a} {
            set diagonal [lindex $normal $a $a]
            lset normal $a $a [expr {$diagonal + $damping * max($diagonal, 1e-9)}]
        }
        if {[catch {set step [solve_linear $normal $gradient]}]} {
            set slow 3
        }
        if {$slow >= 3} {
            # stalled: once, a fresh Jacobian in place of Broyden's
            if {$refreshed || $runs + $n >= $limit} {
                break
            }
            set jacobian [fit_jacobian $evaluate $parameters $targets $goals $x $misses $unit]
            incr runs $n
            set refreshed 1
            set slow 0
            set damping 1e-3
            continue
        }
        set largest 0.0
        foreach value $step {
            set largest [expr {max($largest, abs($value))}]
        }
        if {$largest > log(2)} {
            set step [lmap value $step {expr {$value * log(2) / $largest}}]
        }
        set next [lmap a $x b $step {expr {$a + $b}}]
        incr runs
        if {[catch {set figures [{*}$evaluate [fit_values $parameters $next $unit]]}]} {
            # a step into parameters whose model run fails is refused
            set damping [expr {$damping * 4.0}]
            continue
        }
        set new_misses [fit_misses $targets $figures $goals]
        set new_cost [sum_of_squares $new_misses]

        # Broyden: J += (dm - J dx) dx' / (dx' dx)
        set norm [sum_of_squares $step]
        for {set i 0} {$i < $m} {incr i} {
            set predicted 0.0
            for {set j 0} {$j < $n} {incr j} {
                set predicted [expr {$predicted + [lindex $jacobian $i $j] * [lindex $step $j]}]
            }
            set surprise [expr {[lindex $new_misses $i] - [lindex $misses $i] - $predicted}]
            for {set j 0} {$j < $n} {incr j} {
                lset jacobian $i $j [expr {[lindex $jacobian $i $j] + $surprise * [lindex $step $j] / $norm}]
            }
        }

        if {$new_cost < $cost} {
            set gain [expr {($cost - $new_cost) / $cost}]
            set x $next
            set misses $new_misses
            set cost $new_cost
            set damping [expr {max($damping / 3.0, 1e-6)}]
            set slow [expr {$gain < 0.01 ? $slow + 1 : 0}]
        } else {
            set damping [expr {$damping * 4.0}]
        }
    }
    return [list [fit_values $parameters $x $unit] $misses $runs]
}

# Block figures, then the fitted parameters; returns the model card and the figures, with
# each fitted figure's miss in units of its tolerance
proc fit_parameters {header netlist osdi} {
    global model_parameters model_targets
    set figures [block_parameters $header $netlist]
    set card [dict filter $figures key ron_in c_bus c_in offset gain gm_first i_rest tau_bias t_half \
        window tau_gate gate_step r_out pre_ratio r_pre t_close_* t_lead_* t_tail_* t_open_out]
    set begin [clock milliseconds]

    # the tail from the 10 pF rise through the model's Cc as the fit's start
    set parameters {}
    foreach {name start space} $model_parameters {
        if {$name eq "i_tail"} {
            set start [expr {2.44e-12 * [dict get $figures sr_rise]}]
        }
        lappend parameters $name $start $space
    }
    if {[catch {lassign [least_squares_fit [list fit_evaluate $header $osdi $card $figures] $parameters $model_targets \
            $figures 60] fitted misses runs} message]} {
        die $message
    }
    foreach {figure tolerance kind} $model_targets miss $misses {
        dict set figures miss_$figure $miss
    }
    dict set figures fit_runs $runs
    dict set figures fit_seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set card [with_first_gain [dict merge $card $fitted] $figures]
    return [list $card [dict merge $figures $card]]
}

# The first stage's gain follows the source's overdrive, which is fitted
proc with_first_gain {card figures} {
    dict set card a_first [model::first_gain [dict get $figures load_shift] [dict get $figures load_current] \
        [dict get $figures i_rest] [dict get $card v_drive]]
    return $card
}

proc fit_evaluate {header osdi card figures values} {
    return [model_block_figures $header $osdi [with_first_gain [dict merge $card $values] $figures]]
}

# dewprobe_core as its Verilog-A model with the parameters of `card`, written to `path`
proc write_core {path card} {
    set channel [open $path w]
    puts $channel "* dewprobe_core as its Verilog-A model, parameters from model_blocks"
    puts $channel "* Gear's rule: under the trapezoidal rule the model's state nodes ring from a run's first"
    puts $channel "* steps, and a block run takes five times as long."
    puts $channel ".options method=gear"
    puts $channel ".subckt dewprobe_core in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off"
    puts $channel "+ chan_en chan_sel0 chan_sel1 chan_sel2 out_en vdd vss"
    puts $channel "ncore in0 in1 in2 in3 in4 in5 in6 in7 pad ibias bias_en pre_en shunt_off chan_en"
    puts $channel "+ chan_sel0 chan_sel1 chan_sel2 out_en vdd vss bus bufout dewprobe_core_fit"
    puts $channel ".ends dewprobe_core"
    set line ".model dewprobe_core_fit dewprobe_core"
    dict for {name value} $card {
        append line [format " %s=%.6g" $name $value]
    }
    puts $channel $line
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
