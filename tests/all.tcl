# Runs every tests/*.test in its own tclsh from the project root

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set skipped 0
foreach suite [lsort [glob -nocomplain tests/*.test]] {
    puts "== $suite"
    set code [catch {exec tclsh $suite 2>@1} output options]
    puts $output
    # A suite whose totals can't be read counts as one failure.
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$suite: no totals in its output"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    if {$code && $fail == 0} {
        puts "$suite: exited with an error"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no tests found"
    exit 1
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
