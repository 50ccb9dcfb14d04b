# Leakage and isolation benches against behavioural cores with known answers

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root sweeps corner.tcl]

# Runs benches/BENCH.sp as signoff would at tt, with tests/cases/switch_benches/CORE
# as the core and an optional planted bug; returns exit status and figures.
proc run_bench {bench core {fault {}}} {
    global root
    set folder [exec mktemp -d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] switch_benches.XXXXXX]]
    file mkdir [file join $folder benches] [file join $folder spice]
    file copy [file join $root benches $bench.sp] [file join $folder benches $bench.sp]
    file copy [file join $root benches lib] [file join $folder benches lib]
    if {$core ne {}} {
        file copy [file join $root tests cases switch_benches $core] [file join $folder spice dewprobe_core.spice]
        file copy [file join $root tests cases switch_benches core_common.spice] [file join $folder spice]
    }
    if {$fault ne {}} {
        exec patch -s -p1 -d $folder -i [file join $root tests faults $fault]
    }

    set handle [open [file join $folder benches $bench.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open [file join $folder benches run.sp] w]
    puts $handle [lindex $lines 0]
    puts $handle [corner_header tt]
    puts $handle ".option seed=1"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    set handle [open [file join $folder benches .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa"
    close $handle

    set here [pwd]
    cd [file join $folder benches]
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    file delete -force $folder
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status figures $figures]
}

proc figure {result name} {
    if {![dict exists $result figures $name]} {
        error "figure $name not printed"
    }
    return [dict get $result figures $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# leakage
test leak-unselected-worst {an unselected input leaks most} -body {
    set result [run_bench leak leak_core_a.spice]
    list [dict get $result status] [near [figure $result ileak_pa] 500 2]
} -result {0 1}

test leak-selected-worst {the selected input leaks most} -body {
    set result [run_bench leak leak_core_b.spice]
    list [dict get $result status] [near [figure $result ileak_pa] 600 2]
} -result {0 1}

test leak-outward {current out of an input counts by its magnitude} -body {
    set result [run_bench leak leak_core_c.spice]
    list [dict get $result status] [near [figure $result ileak_pa] 1100 2]
} -result {0 1}

test leak-sign-fault {planted bug: signed comparison misses the outward current} -body {
    set result [run_bench leak leak_core_c.spice leak_sign.patch]
    near [figure $result ileak_pa] 1100 100
} -result 0

test leak-follows {a bus and a buffer that follow in5 give zero errors} -body {
    set result [run_bench leak leak_core_a.spice]
    list [dict get $result status] [near [figure $result bus_follow_mv] 0 0.01] \
        [near [figure $result buffer_follow_mv] 0 0.01]
} -result {0 1 1}

test leak-bus-stuck {a bus held at vss shows the full input level as its error} -body {
    set result [run_bench leak leak_core_d.spice]
    list [dict get $result status] [near [figure $result bus_follow_mv] 1200 1] \
        [near [figure $result buffer_follow_mv] 1200 1] [dict exists $result figures ileak_pa]
} -result {0 1 1 1}

test leak-no-core {a missing core gives no figure} -body {
    set result [run_bench leak {}]
    dict exists $result figures ileak_pa
} -result 0

# isolation
test isolation-known {in4 reaches the pad at 1/1000} -body {
    set result [run_bench isolation isolation_core.spice]
    list [dict get $result status] [near [figure $result iso_db] 60.0 0.1]
} -result {0 1}

test isolation-no-signal {a pad with no signal at all fails the run} -body {
    set result [run_bench isolation leak_core_d.spice]
    list [expr {[dict get $result status] != 0}] [dict exists $result figures iso_db]
} -result {1 0}

test isolation-no-core {a missing core gives no figure} -body {
    set result [run_bench isolation {}]
    dict exists $result figures iso_db
} -result 0

set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures > 0}]
