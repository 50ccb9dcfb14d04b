# dewprobe_buffer core, drawn from the sizes in sizing/buffer_sizes.txt
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dewprobe_buffer.tcl
# Run from the project's root. Writes build/layout/dewprobe_buffer.gds.

set table sizing/buffer_sizes.txt
set outdir build/layout

# sizing table
proc read_sizes {path} {
    set sizes [dict create]
    set chan [open $path]
    set inside 0
    while {[gets $chan line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "device"} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[llength $fields] == 0} break
        lassign $fields name model w l nf mult
        if {[llength $fields] == 4} {
            set nf 1
            set mult 1
        } elseif {[llength $fields] != 6} {
            error "$path: cannot read the size line '$line'"
        }
        foreach value [list $w $l $nf $mult] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: bad number in '$line'"
            }
        }
        dict set sizes $name [dict create model $model w $w l $l nf $nf mult $mult]
    }
    close $chan
    foreach name {MINP MINN MSW MOFF MREF MTAIL M1 M2 M3 M4 MHEAD M5 MSINK MUP MBUS MPRE MDIS MI1P MI1N MI2P MI2N MFAST RZ CC RB CB CX} {
        if {![dict exists $sizes $name]} {
            error "$path has no size for $name"
        }
    }
    return $sizes
}

proc size {name key} {
    return [dict get $::sizes $name $key]
}

# Finger width and finger count of a device, its units drawn as fingers
proc fingers {name} {
    set nf [expr {int([size $name nf])}]
    set count [expr {$nf * int([size $name mult])}]
    set width [expr {round([size $name w] / $nf * 100) / 100.0}]
    return [list $width $count]
}

# drawing primitives, in um
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cut, cut area, lower metal and its pad, upper metal and its pad
set vias {
    v1 {via1 0.26 metal1 0.32 metal2 0.32}
    v2 {via2 0.28 metal2 0.37 metal3 0.37}
    v3 {via3 0.32 metal3 0.40 metal4 0.40}
}

proc via {kind x y} {
    lassign [dict get $::vias $kind] cut side lower lowerpad upper upperpad
    square $lower $x $y $lowerpad
    square $upper $x $y $upperpad
    square $cut $x $y $side
}

# metal1 to metal4, the metal3 pad grown to its minimum area
proc stack {x y} {
    square metal3 $x $y 0.5
    foreach kind {v1 v2 v3} {
        via $kind $x $y
    }
}

# kit cells
set made [dict create]

proc kitcell {device args} {
    set key [list $device {*}$args]
    if {![dict exists $::made $key]} {
        dict set ::made $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return [dict get $::made $key]
}

# Bounding box of one layer inside a kit cell, in the cell's own um
proc inner_box {cell layer} {
    set saved [units]
    units microns
    pushstack $cell
    select top cell
    select area $layer
    set found [select bbox]
    select clear
    popstack
    units {*}$saved
    if {[llength $found] != 4} {
        error "no $layer in $cell"
    }
    return $found
}

proc place {cell x y} {
    set saved [units]
    units microns
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    units {*}$saved
}

set channel {
    nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos pfet_01v8_lvt pmoslvt
}

# spine of net trunks (metal3) left of the transistor column
# The start-up window's nets swing rail to rail, so their trunks sit at the far end, away
# from ngate, which a few fF of coupling from fastg moves by millivolts.
set trunk_order {vss inp inn tail mirror first nbias ibias ngate out vhead vdd bias_en bias_en_b fast fastb fastg}
set trunk_pitch 1.2
set trunk_width 0.6
set spine_x0 0.0
set trunk_x [dict create]
foreach net $trunk_order {
    dict set trunk_x $net [expr {$spine_x0 + [dict size $trunk_x] * $trunk_pitch}]
}
set spine_x1 [expr {$spine_x0 + ([llength $trunk_order] - 1) * $trunk_pitch}]
set column_x [expr {$spine_x1 + 2.0}]
set reach [dict create]

proc touch {net y} {
    if {![dict exists $::trunk_x $net]} {
        error "no trunk for $net"
    }
    dict lappend ::reach $net $y
}

# Metal2 line from a net's trunk to x_end
proc line {net y x_end} {
    set x [dict get $::trunk_x $net]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x_end + 0.16}] [expr {$y + 0.2}]
    via v2 $x $y
    touch $net $y
}

# Metal4 line from x_start to a net's trunk
proc line4 {net y x_start} {
    set x [dict get $::trunk_x $net]
    rect metal4 [expr {$x_start - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via v3 $x $y
    touch $net $y
}

# Tap ring on its centre line: p taps on vss, or n taps on vdd
proc ring {type x0 y0 x1 y1} {
    if {$type eq "p"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    foreach {xa ya xb yb} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diffusion [expr {$xa - 0.205}] [expr {$ya - 0.205}] [expr {$xb + 0.205}] [expr {$yb + 0.205}]
        rect $contact [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect locali [expr {$xa - 0.165}] [expr {$ya - 0.165}] [expr {$xb + 0.165}] [expr {$yb + 0.165}]
        rect mcon [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect metal1 [expr {$xa - 0.25}] [expr {$ya - 0.25}] [expr {$xb + 0.25}] [expr {$yb + 0.25}]
    }
}

# One segment: fingers of one gate net, contacts alternating drain and source
proc seg {model width length count gate drain source {flip 0}} {
    set nets {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend nets [expr {($j + $flip) % 2 ? $source : $drain}]
    }
    return [dict create model $model w $width l $length nf $count gate $gate nets $nets]
}

set line_pitch 0.8
set clearance 0.7
set segment_gap 0.5

# A row of segments in its tap ring, contact nets on lines above, gate nets on lines below.
# Returns the top of the ring.
proc row {segments top bottom type ybase} {
    global line_pitch clearance segment_gap column_x
    set wmax 0
    foreach segment $segments {
        set wmax [expr {max($wmax, [dict get $segment w])}]
    }
    set nb [llength $bottom]
    set ring_y0 [expr {$ybase + 0.25}]
    set bottom_y [expr {$ring_y0 + 0.45 + $clearance + ($nb - 1) * $line_pitch}]
    set ydiff [expr {$bottom_y + 0.99}]
    set lines [dict create]
    set k 0
    foreach net $bottom {
        dict set lines bottom $net [expr {$bottom_y - $k * $line_pitch}]
        incr k
    }
    set k 0
    foreach net $top {
        dict set lines top $net [expr {$ydiff + $wmax + 0.6 + $k * $line_pitch}]
        incr k
    }
    set ring_y1 [expr {$ydiff + $wmax + 0.6 + ([llength $top] - 1) * $line_pitch + 0.45 + $clearance}]

    # devices
    set ring_x0 [expr {$column_x + 0.25}]
    set x [expr {$ring_x0 + 0.45 + $clearance}]
    set ends [dict create]
    set previous ""
    foreach segment $segments {
        dict with segment {}
        if {$previous ne "" && $previous ne $model} {
            set x [expr {$x + 0.5}]
        }
        set previous $model
        set cell [kitcell $model w $w l $l nf $nf guard 0 topc 0 botc 1]
        lassign [inner_box $cell [dict get $::channel $model]] cx0 cy0 cx1 cy1
        place $cell [expr {$x + 0.29 - $cx0}] [expr {$ydiff - $cy0}]
        set pitch [expr {$nf > 1 ? ($cx1 - $cx0 - $l) / ($nf - 1) : $l + 0.29}]
        set stub [expr {max(0.23, min(0.3, $l - 0.04))}]

        # contacts up to their lines
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $nets $j]
            set xc [expr {$x + 0.145 + $j * $pitch}]
            set y [dict get $lines top $net]
            rect metal1 [expr {$xc - 0.115}] [expr {$ydiff + $w - 0.1}] [expr {$xc + 0.115}] [expr {$y + 0.16}]
            via v1 $xc $y
            dict set ends top $net $xc
        }

        # gates down to their line
        set y [dict get $lines bottom $gate]
        for {set i 0} {$i < $nf} {incr i} {
            set xg [expr {$x + 0.29 + $l / 2.0 + $i * $pitch}]
            rect metal1 [expr {$xg - $stub / 2}] [expr {$ydiff - 0.3}] [expr {$xg + $stub / 2}] [expr {$y - 0.16}]
            via v1 $xg $y
            dict set ends bottom $gate $xg
        }
        set x [expr {$x + 0.58 + ($cx1 - $cx0) + $segment_gap}]
    }
    set ring_x1 [expr {$x - $segment_gap + $clearance + 0.45}]

    # lines out to the spine
    foreach side {top bottom} {
        dict for {net y} [dict get $lines $side] {
            line $net $y [dict get $ends $side $net]
        }
    }

    # tap ring, tied to its trunk
    ring $type $ring_x0 $ring_y0 $ring_x1 $ring_y1
    via v1 $ring_x0 $ring_y0
    line [expr {$type eq "p" ? "vss" : "vdd"}] $ring_y0 $ring_x0
    if {$type eq "n"} {
        rect nwell [expr {$ring_x0 - 0.55}] [expr {$ring_y0 - 0.55}] [expr {$ring_x1 + 0.55}] [expr {$ring_y1 + 0.55}]
    }
    lappend ::rows [list $ydiff $wmax $ring_x1]
    return [expr {$ring_y1 + 0.25}]
}

# layout
set sizes [read_sizes $table]
foreach {a b} {M1 M2 M3 M4} {
    foreach key {model w l nf mult} {
        if {[size $a $key] ne [size $b $key]} {
            error "$a and $b differ in $key: they are drawn as one matched pair"
        }
    }
}
file mkdir $outdir
snap internal
drc off
load dewprobe_buffer -force
set rows {}

# small nMOS: ibias switch, start-up switch, nbias pulldown, bus hold, inverters, start-up discharge
set small_n {}
foreach {name drain source gate} {
    MSW ibias nbias bias_en  MFAST nbias ngate fastg  MOFF nbias vss bias_en_b  MBUS inp vss bias_en_b
    MINN bias_en_b vss bias_en  MI1N fastb vss fast  MI2N fastg vss fastb  MDIS fast vss nbias
} {
    lassign [fingers $name] width count
    lappend small_n [seg [size $name model] $width [size $name l] $count $gate $drain $source]
}
set y [row $small_n {ibias nbias ngate inp bias_en_b fastb fastg fast vss} {bias_en fastg bias_en_b fast fastb nbias} p 0.0]

# tail and reference units on nbias, reference in the middle
lassign [fingers MTAIL] width count
set left [expr {$count / 2}]
set right [expr {$count - $left}]
lassign [fingers MREF] refwidth refcount
if {$refwidth != $width || [size MREF l] != [size MTAIL l]} {
    error "MREF and MTAIL must share one unit size"
}
set model [size MTAIL model]
set length [size MTAIL l]
set tail [list \
    [seg $model $width $length 1 vss vss vss] \
    [seg $model $width $length $left nbias tail vss] \
    [seg $model $width $length $refcount nbias nbias vss] \
    [seg $model $width $length $right nbias tail vss 1] \
    [seg $model $width $length 1 vss vss vss]]
set y [row $tail {tail nbias vss} {nbias vss} p [expr {$y + 0.5}]]

# input pair, ABBA with a dummy at each end
lassign [fingers M1] width count
if {$count % 2} {
    error "M1 and M2 need an even finger count for the ABBA row"
}
set half [expr {$count / 2}]
set model [size M1 model]
set length [size M1 l]
set pair [list \
    [seg $model $width $length 1 vss vss vss] \
    [seg $model $width $length $half inp first tail] \
    [seg $model $width $length $half inn mirror tail] \
    [seg $model $width $length $half inn mirror tail 1] \
    [seg $model $width $length $half inp first tail 1] \
    [seg $model $width $length 1 vss vss vss]]
set y [row $pair {first mirror tail vss} {inp inn vss} p [expr {$y + 0.5}]]

# mirror load interdigitated in one diffusion, M3 (mirror) at both ends
lassign [fingers M3] width count
set model [size M3 model]
set length [size M3 l]
set load [seg $model $width $length [expr {2 * $count}] mirror mirror vdd]
set nets {}
for {set j 0} {$j <= 2 * $count} {incr j} {
    lappend nets [expr {$j % 2 ? "vdd" : ($j / 2) % 2 ? "first" : "mirror"}]
}
dict set load nets $nets
set mirror [list \
    [seg $model $width $length 1 vdd vdd vdd] \
    $load \
    [seg $model $width $length 1 vdd vdd vdd]]
set y [row $mirror {mirror first vdd} {mirror vdd} n [expr {$y + 2.0}]]

# small pMOS: pull-up of first, inverters, start-up precharge
set small_p {}
foreach {name drain source gate} {
    MUP first vdd bias_en  MINP bias_en_b vdd bias_en  MPRE fast vdd bias_en  MI1P fastb vdd fast  MI2P fastg vdd fastb
} {
    lassign [fingers $name] width count
    lappend small_p [seg [size $name model] $width [size $name l] $count $gate $drain $source]
}
set y [row $small_p {first bias_en_b fast fastb fastg vdd} {bias_en fast fastb} n [expr {$y + 0.5}]]

# second stage
lassign [fingers M5] width count
set y [row [list [seg [size M5 model] $width [size M5 l] $count first out vhead]] {out vhead} {first} n [expr {$y + 0.5}]]
set stage2 [lindex $rows end]

# header
lassign [fingers MHEAD] width count
set y [row [list [seg [size MHEAD model] $width [size MHEAD l] $count bias_en_b vhead vdd]] {vhead vdd} {bias_en_b} n [expr {$y + 0.5}]]

# sink units on ngate, in rows of at most 18
lassign [fingers MSINK] width count
set model [size MSINK model]
set length [size MSINK l]
set count_rows [expr {($count + 17) / 18}]
set base [expr {$y + 2.0}]
for {set r 0} {$r < $count_rows} {incr r} {
    set units [expr {($count * ($r + 1)) / $count_rows - ($count * $r) / $count_rows}]
    set sink [list \
        [seg $model $width $length 1 vss vss vss] \
        [seg $model $width $length $units ngate out vss] \
        [seg $model $width $length 1 vss vss vss]]
    set base [expr {[row $sink {out vss} {ngate vss} p $base] + 0.5}]
}

# compensation: CC beside the second stage, CB below it, RZ and RB to their left
# MIM with its plate's right edge at x and its bottom at y: returns the plate and the x of its bottom-plate strip
proc cap {name x y} {
    set cell [kitcell cap_mim_m3_1 w [size $name w] l [size $name l]]
    lassign [inner_box $cell mimcap] px0 py0 px1 py1
    lassign [inner_box $cell via3] sx0 sy0 sx1 sy1
    set dx [expr {$x - $px1}]
    set dy [expr {$y - $py0}]
    place $cell $dx $dy
    return [list [expr {$px0 + $dx}] [expr {$py0 + $dy}] [expr {$px1 + $dx}] [expr {$py1 + $dy}] [expr {($sx0 + $sx1) / 2.0 + $dx}]]
}

set caps_x1 [expr {$spine_x0 - 0.3 - 2.3}]
lassign $stage2 ydiff wmax
set cc_mid [expr {$ydiff + $wmax / 2.0}]
set cc [cap CC $caps_x1 [expr {$cc_mid - [size CC l] / 2.0}]]
line4 out $cc_mid [lindex $cc 4]

set cb [cap CB $caps_x1 [expr {[lindex $cc 1] - 3.0 - [size CB l]}]]
set cb_mid [expr {([lindex $cb 1] + [lindex $cb 3]) / 2.0}]
line4 ngate $cb_mid [lindex $cb 4]

# CB's top plate (first) leaves below it
set xplate [expr {([lindex $cb 0] + [lindex $cb 2]) / 2.0}]
set yfirst [expr {[lindex $cb 1] - 1.5}]
rect metal4 [expr {$xplate - 0.5}] [expr {[lindex $cb 1] + 1.0}] [expr {$xplate + 0.5}] [expr {$yfirst - 0.2}]
line4 first $yfirst $xplate

# Resistor legs of equal length, joined end to end; both ends come out on the same side.
proc resistor {name body x ytop_pad side} {
    set model [size $name model]
    set width [size $name w]
    set total [size $name l]
    set legs [expr {2 * int(ceil($total / 80.0))}]
    set length [expr {round($total / $legs * 1000) / 1000.0}]
    if {$model eq "res_generic_po"} {
        set cell [kitcell $model w $width l $length guard 0]
        set pitch [expr {$width + 1.5}]
    } else {
        set cell [kitcell $model l $length guard 0]
        set pitch [expr {$width + 2.5}]
    }
    lassign [inner_box $cell $body] bx0 by0 bx1 by1
    set pads {}
    for {set k 0} {$k < $legs} {incr k} {
        set xc [expr {$x - $k * $pitch}]
        if {$side eq "top"} {
            set ytop [expr {$ytop_pad - 1.08}]
        } else {
            set ytop [expr {$ytop_pad + 1.08 + $length}]
        }
        place $cell [expr {$xc - ($bx0 + $bx1) / 2.0}] [expr {$ytop - $by1}]
        lappend pads [list $xc [expr {$ytop + 1.08}] [expr {$ytop - $length - 1.08}]]
    }
    # jumpers, alternating away from the ends
    for {set k 0} {$k < $legs - 1} {incr k} {
        set far [expr {($k % 2 == 0) == ($side eq "top") ? 2 : 1}]
        set xa [lindex $pads $k 0]
        set xb [lindex $pads [expr {$k + 1}] 0]
        set yj [lindex $pads $k $far]
        rect metal1 $xa [expr {$yj - 0.5}] $xb [expr {$yj + 0.5}]
    }
    set index [expr {$side eq "top" ? 1 : 2}]
    set first [lindex $pads 0]
    set last [lindex $pads end]
    return [list [lindex $first 0] [lindex $first $index] [lindex $last 0] [lindex $last $index]]
}

# CZ, where the table has one, across RZ above CC: its bottom plate (miller) drops into CC's top plate
set top [lindex $cc 3]
if {[dict exists $sizes CZ]} {
    set cz [cap CZ [expr {[lindex $cc 2] - 2.5}] [expr {$top + 2.5}]]
    set xstrip [lindex $cz 4]
    rect metal4 [expr {$xstrip - 0.25}] [expr {$top - 1.0}] [expr {$xstrip + 0.25}] [expr {[lindex $cz 1] + 1.0}]
    set top [lindex $cz 3]
    set xtop [expr {([lindex $cz 0] + [lindex $cz 2]) / 2.0}]
    rect metal4 [expr {$xtop - 0.5}] [expr {$top - 1.0}] [expr {$xtop + 0.5}] [expr {$top + 1.7}]
}

# RZ: miller end into CC's top plate, first end over the caps to the spine
set rz_x [expr {min([lindex $cc 0], [lindex $cb 0]) - 2.0}]
set rz_top [expr {[lindex $cc 3] - 1.0}]
lassign [resistor RZ npolyres $rz_x $rz_top top] mx my fx fy
stack $mx $my
rect metal4 [expr {$mx - 0.2}] [expr {$my - 0.3}] [expr {[lindex $cc 0] + 1.0}] [expr {$my + 0.3}]
stack $fx $fy
set yrz [expr {$top + 1.5}]
rect metal4 [expr {$fx - 0.2}] [expr {$fy - 0.2}] [expr {$fx + 0.2}] [expr {$yrz + 0.2}]
line4 first $yrz $fx

# RB: both ends below CB
set rb_x [expr {$fx - 4.0}]
lassign [resistor RB ppolyres $rb_x [expr {[lindex $cb 1] - 1.5}] bottom] ax ay bx by
stack $ax $ay
rect metal4 [expr {$ax - 0.2}] [expr {$ay + 0.2}] [expr {$ax + 0.2}] [expr {$yfirst - 1.5 - 0.2}]
line4 nbias [expr {$yfirst - 1.5}] $ax
stack $bx $by
rect metal4 [expr {$bx - 0.2}] [expr {$by + 0.2}] [expr {$bx + 0.2}] [expr {$yfirst - 3.0 - 0.2}]
line4 ngate [expr {$yfirst - 3.0}] $bx

# A MIM to vss below the column, its plate's top edge at y_top: bottom plate on vss, top plate
# on net, which leaves below it. Returns the y of that net's line.
proc grounded_cap {name net y_top} {
    set plate [cap $name $::caps_x1 [expr {$y_top - [size $name l]}]]
    line4 vss [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}] [lindex $plate 4]
    set xtop [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
    set yline [expr {[lindex $plate 1] - 1.5}]
    rect metal4 [expr {$xtop - 0.5}] [expr {[lindex $plate 1] + 1.0}] [expr {$xtop + 0.5}] [expr {$yline - 0.2}]
    line4 $net $yline $xtop
    return $yline
}

# CX, the start-up window's capacitor, and CIN, the bus capacitor, where the table has one
set yfast [grounded_cap CX fast [expr {$yfirst - 5.5}]]
if {[dict exists $sizes CIN]} {
    grounded_cap CIN inp [expr {$yfast - 4.0}]
}

# trunks, and the ports labelled on them
dict for {net ys} $reach {
    set x [dict get $trunk_x $net]
    set y0 [expr {min([tcl::mathfunc::min {*}$ys], [tcl::mathfunc::max {*}$ys] - 2.0)}]
    set y1 [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - $trunk_width / 2}] [expr {$y0 - 0.2}] [expr {$x + $trunk_width / 2}] [expr {$y1 + 0.2}]
    if {$net in {inp inn out ibias bias_en vdd vss}} {
        set y [grid [expr {($y0 + $y1) / 2.0}]]
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c metal3
    }
}

select top cell
gds write $outdir/dewprobe_buffer.gds
puts "LAYOUT WRITTEN [box values]"
quit -noprompt
