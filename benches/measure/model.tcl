# Measurements of the model bench, on columns that ngspice's wrdata writes

namespace eval model {}

# Rows of a wrdata file as lists of numbers, each row exactly `width` numbers wide
proc model::read_columns {path width} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} {
            error "$path line $number: [llength $row] columns, expected $width"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# One column of the rows
proc model::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# Time of the first crossing of `level` after `from`, rising or falling, linearly interpolated
proc model::crossing {times values level from sense} {
    if {$sense ni {rise fall}} {
        error "sense must be rise or fall, not $sense"
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($sense eq "rise" && $v0 < $level && $v1 >= $level)
                || ($sense eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from} {
                return $t
            }
        }
    }
    error "no $sense crossing of $level after $from"
}

# Time of the last upward crossing of `level` within from..to
proc model::last_rise {times values level from to} {
    set found ""
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from && $t <= $to} {
                set found $t
            }
        }
    }
    if {$found eq ""} {
        error "no rise through $level between $from and $to"
    }
    return $found
}

# Mean of a signal over from..to (trapezoids on the samples inside)
proc model::average {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run"
    }
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to || $t1 == $t0} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# 20 to 80 % slopes of a step up and back, in V/s, both positive. The settled
# levels are the means over the 100 ns before each edge window starts.
proc model::slopes {times values low_from high_from} {
    set low [average $times $values $low_from [expr {$low_from + 100e-9}]]
    set high [average $times $values $high_from [expr {$high_from + 100e-9}]]
    set step [expr {$high - $low}]
    if {$step <= 0} {
        error "the high level [format %.4g $high] is not above the low level [format %.4g $low]"
    }
    set level20 [expr {$low + 0.2 * $step}]
    set level80 [expr {$low + 0.8 * $step}]
    set start [expr {$low_from + 100e-9}]
    set rise20 [crossing $times $values $level20 $start rise]
    set rise80 [crossing $times $values $level80 $start rise]
    set start [expr {$high_from + 100e-9}]
    set fall80 [crossing $times $values $level80 $start fall]
    set fall20 [crossing $times $values $level20 $start fall]
    return [dict create step $step \
        rise [expr {0.6 * $step / ($rise80 - $rise20)}] \
        fall [expr {0.6 * $step / ($fall20 - $fall80)}]]
}

# Row of an AC table at a frequency that the sweep holds (within 1 ppm)
proc model::at_frequency {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) <= 1e-6 * $frequency} {
            return $row
        }
    }
    error "the sweep holds no point at $frequency Hz"
}

# complex arithmetic on {re im}
proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc model::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Selected switch Ron and bus capacitance from one AC point: the source drives
# the pin through r_source, the switch carries the pin current into the bus.
proc model::switch_figures {source pin bus r_source frequency} {
    set current [cdiv [csub $source $pin] [list $r_source 0.0]]
    set ron [lindex [cdiv [csub $pin $bus] $current] 0]
    set admittance [cdiv $current $bus]
    set c_bus [expr {[lindex $admittance 1] / (2 * acos(-1) * $frequency)}]
    if {$ron <= 0 || $c_bus <= 0} {
        error "Ron [format %.4g $ron] Ohm and bus capacitance [format %.4g $c_bus] F must be positive"
    }
    return [list $ron $c_bus]
}

# Bus capacitance to ground and the input pair's capacitance from the bus to the output, from
# the bus admittance Y = jw (c_bus + c_in (1 - H)) at two frequencies, H = bufout / bus. The
# source drives the pin through r_source; below the loop's crossing the output follows the
# bus and hides c_in, near it the output lags and c_in shows.
proc model::input_capacitance {low high r_source} {
    set pi [expr {acos(-1)}]
    set terms {}
    foreach row [list $low $high] {
        set omega [expr {2 * $pi * [lindex $row 0]}]
        set current [cdiv [csub [lrange $row 1 2] [lrange $row 4 5]] [list $r_source 0.0]]
        # Y / jw
        set capacitance [cdiv [cdiv $current [lrange $row 7 8]] [list 0.0 $omega]]
        set h [cdiv [lrange $row 10 11] [lrange $row 7 8]]
        lappend terms [list $capacitance $h]
    }
    lassign $terms first second
    lassign $first c1 h1
    lassign $second c2 h2
    set c_in [lindex [cdiv [csub $c2 $c1] [csub $h1 $h2]] 0]
    set c_bus [expr {[lindex $c1 0] - $c_in * (1.0 - [lindex $h1 0])}]
    if {$c_bus <= 0 || $c_in < 0} {
        error "bus [format %.4g $c_bus] F and input [format %.4g $c_in] F capacitances must be positive"
    }
    return [dict create c_bus $c_bus c_in $c_in]
}

# Finite gain from the unity-gain transfer H = out/in at a low frequency: A = H / (1 - H)
proc model::finite_gain {input output} {
    set h [cdiv $output $input]
    set gain [lindex [cdiv $h [csub {1.0 0.0} $h]] 0]
    if {$gain <= 1} {
        error "finite gain [format %.4g $gain] is not above 1"
    }
    return $gain
}

# -3 dB frequency of |out/in| against its value at the first point, log-interpolated
proc model::corner_frequency {frequencies magnitudes} {
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "zero transfer at the first point"
    }
    set level [expr {$reference / sqrt(2)}]
    set count [llength $frequencies]
    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {$m0 >= $level && $m1 < $level} {
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set share [expr {($m0 - $level) / ($m0 - $m1)}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
    }
    error "the transfer never falls 3 dB"
}

# Series resistance into a capacitor load: (V_from - V_load) / (j w C V_load)
proc model::series_resistance {from load capacitance frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set current [list [expr {-$omega * $capacitance * [lindex $load 1]}] \
        [expr {$omega * $capacitance * [lindex $load 0]}]]
    set resistance [lindex [cdiv [csub $from $load] $current] 0]
    if {$resistance <= 0} {
        error "series resistance [format %.4g $resistance] Ohm is not positive"
    }
    return $resistance
}

# Value of largest magnitude, sign kept
proc model::worst_signed {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Signed error of each case in %, model against transistors, and the case of largest magnitude
proc model::signed_errors {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "[llength $model] model cases against [llength $transistor] transistor cases"
    }
    set errors {}
    foreach m $model t $transistor {
        if {![string is double -strict $m] || ![string is double -strict $t] || $t <= 0 || $m <= 0} {
            error "figures must be positive numbers: model $m, transistors $t"
        }
        lappend errors [expr {100.0 * ($m - $t) / $t}]
    }
    return [list $errors [worst_signed $errors]]
}

# Parameters from the AC table of model_blocks: frequency, then re and im of the
# selected source, its pin, the bus, bufout and the pad
proc model::ac_figures {rows r_source c_load} {
    set row [at_frequency $rows 1e6]
    lassign [switch_figures [lrange $row 1 2] [lrange $row 4 5] [lrange $row 7 8] $r_source 1e6] ron c_bus
    set r_out [series_resistance [lrange $row 10 11] [lrange $row 13 14] $c_load 1e6]
    set input [input_capacitance $row [at_frequency $rows [expr {pow(10, 7.5)}]] $r_source]
    set c_bus [dict get $input c_bus]
    set c_in [dict get $input c_in]
    set row [at_frequency $rows 10]
    set gain [finite_gain [lrange $row 7 8] [lrange $row 10 11]]
    set frequencies {}
    set magnitudes {}
    foreach row $rows {
        lappend frequencies [lindex $row 0]
        lappend magnitudes [expr {[cabs [lrange $row 10 11]] / [cabs [lrange $row 7 8]]}]
    }
    set f_cl [corner_frequency $frequencies $magnitudes]
    return [dict create ron_in $ron c_bus $c_bus c_in $c_in gain $gain f_cl $f_cl r_out $r_out]
}

# Figures that ngspice printed as 'name = number'; each wanted name exactly once
proc model::printed {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $names} {
                if {[dict exists $found $name]} {
                    error "$name printed twice"
                }
                if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                    error "$name = $value is not a number"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name not printed"
        }
    }
    return $found
}

# Settle time from t0: last exit from a band around the mean of the window that ends at `end`
proc model::settle_time {times values t0 end band window} {
    set final [average $times $values [expr {$end - $window}] $end]
    set exit ""
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb <= $t0 || $ta >= $end} {
            continue
        }
        set ea [expr {abs([lindex $values [expr {$i - 1}]] - $final)}]
        set eb [expr {abs([lindex $values $i] - $final)}]
        if {$ea > $band && $eb <= $band} {
            set exit [expr {$ta + ($ea - $band) * ($tb - $ta) / ($ea - $eb)}]
        }
    }
    if {$exit eq "" || $exit < $t0} {
        error "the signal never leaves the band after $t0"
    }
    return [list [expr {$exit - $t0}] $final]
}

# Open-loop gain A = H / (1 - H) of the unity-gain buffer from the AC table of model_blocks
# (H = bufout / bus): |A| at 1 MHz, the unity crossing, the phase margin there, and the phase
# of A at three times the crossing (phase_far, in degrees, unwrapped from the crossing)
proc model::loop_figures {rows} {
    set previous ""
    set a_1mhz ""
    set crossing ""
    foreach row $rows {
        set frequency [lindex $row 0]
        set h [cdiv [lrange $row 10 11] [lrange $row 7 8]]
        set a [cdiv $h [csub {1.0 0.0} $h]]
        set magnitude [cabs $a]
        set phase [expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)}]
        if {abs($frequency - 1e6) <= 1e-6 * 1e6} {
            set a_1mhz $magnitude
        }
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            # phase unwrapped across the step
            set step [expr {$phase - fmod($p0, 360.0)}]
            while {$step > 180} {
                set step [expr {$step - 360}]
            }
            while {$step < -180} {
                set step [expr {$step + 360}]
            }
            set phase [expr {$p0 + $step}]
            if {$crossing eq "" && $m0 >= 1 && $magnitude < 1} {
                if {$a_1mhz eq ""} {
                    error "the loop gain crosses unity below 1 MHz"
                }
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                set margin [expr {180 + $p0 + $share * $step}]
                set far [expr {3 * $crossing}]
            }
            if {$crossing ne "" && $f0 <= $far && $frequency > $far} {
                set share [expr {(log($far) - log($f0)) / (log($frequency) - log($f0))}]
                return [dict create a_1mhz $a_1mhz crossing $crossing margin $margin \
                    phase_far [expr {$p0 + $share * $step}]]
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    if {$crossing eq ""} {
        error "the loop gain never falls through unity"
    }
    error "the sweep ends below three times the unity crossing"
}

# Least-squares slope of y against x over the samples with time within from..to
proc model::window_slope {times xs ys from to} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach t $times x $xs y $ys {
        if {$t < $from || $t > $to} {
            continue
        }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$n < 3 || $spread <= 0} {
        error "no spread of x between $from and $to"
    }
    return [expr {($n * $sxy - $sx * $sy) / $spread}]
}

# Sink current after the bias edge as the logistic rest / (1 + exp((t_half - t) / tau)) of
# its rest value (the mean of the last 100 ns), as the reference charging nbias gives it: tau
# and t_half from a straight line through ln(rest / I - 1) against time for currents of 20 to
# 90 % of rest, up to the current's first rise through 95 %
proc model::sink_curve {times currents edge} {
    set end [lindex $times end]
    set rest [average $times $currents [expr {$end - 100e-9}] $end]
    if {$rest <= 0} {
        error "rest current [format %.4g $rest] A is not positive"
    }
    set xs {}
    set ys {}
    foreach t $times current $currents {
        if {$t <= $edge} {
            continue
        }
        set share [expr {$current / $rest}]
        if {$share > 0.95} {
            break
        }
        if {$share >= 0.2 && $share <= 0.9} {
            lappend xs [expr {$t - $edge}]
            lappend ys [expr {log(1.0 / $share - 1.0)}]
        }
    }
    if {[llength $xs] < 3} {
        error "the sink current never rises through 20 to 90 % of its rest value"
    }
    set slope [window_slope $xs $xs $ys [lindex $xs 0] [lindex $xs end]]
    if {$slope >= 0} {
        error "the sink current does not rise"
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    return [dict create rest $rest tau [expr {-1.0 / $slope}] t_half [expr {$mean_x - $mean_y / $slope}]]
}

# The start-up window's end in the sink current: the steepest fall over `span` once the
# current has first risen through 95 % of `rest`, as MFAST lets go of the sink's gate and
# its channel charge steps the gate down. Returns its time from the edge, the step in e-folds
# (the lowest current within 50 ns against the mean over the 20 ns that end 5 ns ahead of
# the fall) and the time that the step takes to decay to 1/e of its size from that lowest
# point (RB's time constant). Samples after `stop`, the run's next control edge, are left out.
proc model::window_step {times currents edge rest span stop} {
    set kept [lsearch -sorted -real -bisect $times $stop]
    if {$kept < 0 || $stop <= $edge} {
        error "stop [format %.4g $stop] s is not after the edge"
    }
    set times [lrange $times 0 $kept]
    set currents [lrange $currents 0 $kept]
    set from ""
    foreach t $times current $currents {
        if {$t > $edge && $current >= 0.95 * $rest} {
            set from $t
            break
        }
    }
    if {$from eq ""} {
        error "the sink current never reaches 95 % of its rest value"
    }
    set last [expr {[lindex $times end] - $span}]
    set steepest 0.0
    set at ""
    set count [llength $times]
    set j 1
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t < $from || $t > $last} {
            continue
        }
        set later [expr {$t + $span}]
        while {$j < $count - 1 && [lindex $times $j] < $later} {
            incr j
        }
        set t0 [lindex $times [expr {$j - 1}]]
        set t1 [lindex $times $j]
        set v0 [lindex $currents [expr {$j - 1}]]
        set v1 [lindex $currents $j]
        set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($later - $t0) / ($t1 - $t0)}]
        set slope [expr {($value - [lindex $currents $i]) / $span}]
        if {$slope < $steepest} {
            set steepest $slope
            set at [expr {$t + $span / 2}]
        }
    }
    if {$at eq "" || -$steepest * 20e-9 < 1e-3 * $rest} {
        error "the sink current shows no step down after it has settled"
    }
    set before [average $times $currents [expr {$at - 25e-9}] [expr {$at - 5e-9}]]
    set extreme $before
    set extreme_at $at
    foreach t $times current $currents {
        if {$t >= $at && $t <= $at + 50e-9 && $current < $extreme} {
            set extreme $current
            set extreme_at $t
        }
    }
    if {$extreme <= 0} {
        error "the sink current falls to [format %.4g $extreme] A at the step"
    }
    set size [expr {$rest - $extreme}]
    if {$size <= 0} {
        error "the sink current's lowest point after the step lies above its rest value"
    }
    set decay ""
    foreach t $times current $currents {
        if {$t > $extreme_at && $rest - $current <= $size * exp(-1)} {
            set decay [expr {$t - $extreme_at}]
            break
        }
    }
    if {$decay eq ""} {
        error "the step never decays to 1/e of its size"
    }
    return [dict create time [expr {$at - $edge}] step [expr {log($extreme / $before)}] tau $decay]
}

# The first stage's finite gain as the model takes it: the input error's shift (negative) when
# a DC load adds `load` to the source's rest current `rest`, against the move of the model's
# own first stage output, whose square-law source carries rest at v_drive of overdrive
proc model::first_gain {shift load rest v_drive} {
    if {$load <= 0 || $rest <= 0 || $v_drive <= 0} {
        error "load [format %.4g $load] A, rest [format %.4g $rest] A and overdrive $v_drive V must be positive"
    }
    if {$shift >= 0} {
        error "the input error moves by [format %.4g $shift] V under load, not down"
    }
    set move [expr {-$v_drive * (sqrt(1.0 + $load / $rest) - 1.0)}]
    return [expr {$move / $shift}]
}

# 80 to 20 % slope of one falling step, in V/s, positive: settled levels are the means over
# the 100 ns after high_from and after low_from, the edge is searched after the high window
proc model::fall_slope {times values high_from low_from} {
    set high [average $times $values $high_from [expr {$high_from + 100e-9}]]
    set low [average $times $values $low_from [expr {$low_from + 100e-9}]]
    set step [expr {$high - $low}]
    if {$step <= 0} {
        error "the low level [format %.4g $low] is not below the high level [format %.4g $high]"
    }
    set start [expr {$high_from + 100e-9}]
    set fall80 [crossing $times $values [expr {$low + 0.8 * $step}] $start fall]
    set fall20 [crossing $times $values [expr {$low + 0.2 * $step}] $start fall]
    return [expr {0.6 * $step / ($fall20 - $fall80)}]
}

# Onset and slope of a wake toward the level settled over from..to: the last rises through
# 30, 50 and 70 % of it ahead of its first rise through 90 %, so that a bump early in the
# wake is passed over. Returns the time from the edge to 50 % and the 30 to 70 % slope.
proc model::wake_rise {times values edge from to} {
    set level [average $times $values $from $to]
    if {$level <= 0} {
        error "settled level [format %.4g $level] is not positive"
    }
    set top [crossing $times $values [expr {0.9 * $level}] $edge rise]
    set low [last_rise $times $values [expr {0.3 * $level}] $edge $top]
    set middle [last_rise $times $values [expr {0.5 * $level}] $edge $top]
    set high [last_rise $times $values [expr {0.7 * $level}] $edge $top]
    return [list [expr {$middle - $edge}] [expr {0.4 * $level / ($high - $low)}]]
}

# Time-weighted settling of a signal after an edge: the integral of (t - edge) |v - final| over
# `span` after the edge, over span squared, so in volts; `final` is the mean over from..to.
# The weight makes the late, small part of the settling count as much as the first ring.
proc model::settle_weight {times values edge span from to} {
    set final [average $times $values $from $to]
    set end [expr {$edge + $span}]
    if {$edge < [lindex $times 0] || $end > [lindex $times end]} {
        error "settling window $edge to $end lies outside the run"
    }
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $edge || $t0 >= $end || $t1 == $t0} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $edge)}]
        set b [expr {min($t1, $end)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * (($a - $edge) * abs($va - $final) + ($b - $edge) * abs($vb - $final)) * ($b - $a)}]
    }
    return [expr {$area / ($span * $span)}]
}

# Largest drop of a signal below its mean over the 20 ns ahead of an edge, within `span` after it
proc model::dip {times values edge span} {
    set level [average $times $values [expr {$edge - 20e-9}] $edge]
    set lowest $level
    foreach t $times value $values {
        if {$t >= $edge && $t <= $edge + $span && $value < $lowest} {
            set lowest $value
        }
    }
    return [expr {$level - $lowest}]
}

# The two analog intervals of a read, from columns time, bias_en, time, out_en, time, bufout,
# time, pad: bias_en to bufout within `band` of its mean over the 50 ns that end 5 ns ahead
# of out_en, and out_en to the pad within `band` of its mean over the last `window`. Edges are
# the control pins' crossings of half of `supply`. A signal whose last entry into its band
# lies inside its own averaging window has not settled, and fails.
proc model::intervals {rows supply band window} {
    set times [column $rows 0]
    set bufout [column $rows 5]
    set pad [column $rows 7]
    set half [expr {$supply / 2.0}]
    set bias_edge [crossing $times [column $rows 1] $half [lindex $times 0] rise]
    set out_edge [crossing $times [column $rows 3] $half [lindex $times 0] rise]
    if {$out_edge <= $bias_edge} {
        error "out_en rises before bias_en"
    }
    set end [expr {$out_edge - 5e-9}]
    lassign [settle_time $times $bufout $bias_edge $end $band 50e-9] bufout_time bufout_final
    if {$bias_edge + $bufout_time > $end - 50e-9} {
        error "bufout is still outside its band within 55 ns of out_en"
    }
    set last [lindex $times end]
    lassign [settle_time $times $pad $out_edge $last $band $window] pad_time pad_final
    if {$out_edge + $pad_time > $last - $window} {
        error "the pad is still outside its band in the last [format %.3g $window] s"
    }
    set pad_start [average $times $pad [expr {$out_edge - 10e-9}] [expr {$out_edge - 5e-9}]]
    return [dict create bufout $bufout_time pad $pad_time bufout_final $bufout_final \
        pad_final $pad_final pad_start $pad_start]
}

# A SPICE number with its scale suffix (2m, 200n, 1.5meg) as a plain number
proc model::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# A switch's conductance from its current and the voltage across it, sample by sample
proc model::conductance {currents across} {
    set values {}
    foreach current $currents voltage $across {
        if {abs($voltage) < 1e-4} {
            error "the switch holds only [format %.3g $voltage] V, too little to give its conductance"
        }
        lappend values [expr {$current / $voltage}]
    }
    return $values
}

# A switch's closing after an edge: its full conductance is the mean over from..to, and the
# times are the last rises through 10 and 50 % ahead of its first rise through 90 %. Returns
# the full conductance, the time from the edge to 50 % (close), from 10 to 50 % (lead) and
# from 50 to 90 % (tail).
proc model::closing {times values edge from to} {
    return [closing_to $times $values $edge [average $times $values $from $to]]
}

# The same toward a given full conductance. Where the voltage across the switch collapses
# before 90 %, `top` takes a lower share, and the time from 50 % to it is scaled to 90 % as a
# logistic's would be.
proc model::closing_to {times values edge full {top 0.9}} {
    if {$full <= 0} {
        error "full conductance [format %.4g $full] S is not positive"
    }
    if {$top <= 0.5 || $top >= 1} {
        error "the top share must lie between 0.5 and 1, not $top"
    }
    set high [crossing $times $values [expr {$top * $full}] $edge rise]
    set middle [last_rise $times $values [expr {0.5 * $full}] $edge $high]
    set low [last_rise $times $values [expr {0.1 * $full}] $edge $high]
    set scale [expr {log(9.0) / log($top / (1.0 - $top))}]
    return [dict create full $full close [expr {$middle - $edge}] lead [expr {$middle - $low}] \
        tail [expr {($high - $middle) * $scale}]]
}

# Time from an edge to a switch's conductance falling through half of `full`
proc model::opening {times values edge full} {
    return [expr {[crossing $times $values [expr {0.5 * $full}] $edge fall] - $edge}]
}

# The rows whose time lies within from..to
proc model::rows_within {rows from to} {
    set within {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $from && $t <= $to} {
            lappend within $row
        }
    }
    if {[llength $within] < 2} {
        error "the run holds [llength $within] rows between $from and $to"
    }
    return $within
}
