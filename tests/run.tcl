# ==============================================================================
# run.tcl                      Runs every test file and counts the results
# ==============================================================================
# Each tests/test_*.tcl runs in its own tclsh. A file that ends without the
# tcltest summary line counts as one failure. Failures named in tests/misses
# (one 'file test reason' line each) are printed as listed misses and do not
# fail the run.

set here [file dirname [file normalize [info script]]]

proc read_misses {path} {
    set misses {}
    if {![file exists $path]} { return $misses }
    set in [open $path r]
    while {[gets $in line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend misses [lrange $line 0 1]
    }
    close $in
    return $misses
}

set misses [read_misses [file join $here misses]]
set passed 0
set failed 0
set listed {}
set unlisted {}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    set name [file tail $file]
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr failed
        lappend unlisted "$name (no summary line)"
        continue
    }
    if {$skip > 0} {
        incr failed $skip
        lappend unlisted "$name ($skip skipped)"
    }
    incr passed $pass
    foreach {-> test} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[lsearch -exact $misses [list $name $test]] >= 0} {
            lappend listed "$name $test"
        } else {
            incr failed
            lappend unlisted "$name $test"
        }
    }
}

if {[llength $listed]} {
    puts "listed misses (known failures, not counted): [llength $listed]"
    foreach miss $listed { puts "  $miss" }
}
foreach miss $unlisted { puts "FAILED $miss" }
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
