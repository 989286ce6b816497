# ==============================================================================
# make_offset_cases.tcl        Writes the edge tables of the offset tests
# ==============================================================================
# Run from the repository root: tclsh tests/cases/make_offset_cases.tcl

set here [file dirname [file normalize [info script]]]

set n       24
set period  8e-9
set count   16
set delay   900e-12
set spacing [expr {$period / $n}]

proc write {name times} {
    global here
    set out [open [file join $here $name] w]
    foreach time $times { puts $out [format %.15e $time] }
    close $out
}

set ref {}
for {set k 0} {$k < $count} {incr k} { lappend ref [expr {2e-9 + $k * $period}] }
write offset_ref.txt $ref

# ------------------------------------------------------------------------------
# Locked ring with a given injection offset
# ------------------------------------------------------------------------------
# In steady state each injection moves the ring by beta times the offset and
# the free-running frequency error takes the same amount back over a period.
# The first two edges after an injection take a quarter and then half of the
# step. steps holds an extra step at chosen injections, and extra adds an
# output edge in one period.
proc output {offset beta {steps {}} {extra ""} {phase 100e-12}} {
    global ref n period spacing delay
    set step  [expr {$beta * $offset}]
    set slope [expr {-$step / $period}]
    set edges {}
    set level 0.0
    set injection 0
    set settle 0
    set shift 0.0
    for {set i 0} {$i < ($n * ([llength $ref] + 1))} {incr i} {
        set grid [expr {[lindex $ref 0] - 2e-9 + $phase + $i * $spacing}]
        while {$injection < [llength $ref] && $grid > [lindex $ref $injection] + $delay} {
            set jump $step
            if {[dict exists $steps $injection]} { set jump [expr {$jump + [dict get $steps $injection]}] }
            set level [expr {$level + $jump}]
            set shift $jump
            set settle 0
            incr injection
        }
        set error [expr {$level + $slope * $grid}]
        if {$settle == 0} { set error [expr {$error - 0.75 * $shift}] }
        if {$settle == 1} { set error [expr {$error - 0.5 * $shift}] }
        incr settle
        # output edges 1 fs either side of the reference edges when phase is 0
        if {$phase == 0.0 && $i % $n == 6} { set error [expr {(($i / $n) % 2) ? 1e-15 : -1e-15}] }
        lappend edges [expr {$grid + $error}]
        if {$extra ne "" && $i == $extra} { lappend edges [expr {$grid + $error + 0.5 * $spacing}] }
    }
    return $edges
}

write offset_late4_out.txt   [output 4e-12 0.5]
write offset_early3_out.txt  [output -3e-12 0.8]
write offset_before_out.txt  [output 4e-12 0.5 {3 20e-12}]
write offset_inside_out.txt  [output 4e-12 0.5 {10 20e-12}]
write offset_extra_out.txt   [output 4e-12 0.5 {} [expr {12 * 24 + 30}]]
# Reference phase step of 30 ps before injection 3: with beta 0.5 that
# injection moves the ring by 15 ps more than the others
write offset_kick_out.txt    [output 4e-12 0.5 {3 15e-12}]
# The same step before injection 13, after settled cycles that start at edge 2
write offset_kick_after_out.txt [output 4e-12 0.5 {13 15e-12}]
write offset_on_ref_out.txt  [output 0.0 0.5 {} "" 0.0]
write offset_short_out.txt   [lrange [output 4e-12 0.5] 0 200]

set edges [output 4e-12 0.5]
set out [open [file join $here offset_garbled_out.txt] w]
foreach time [lrange $edges 0 99] { puts $out [format %.15e $time] }
puts $out "3.0e-07,"
foreach time [lrange $edges 100 end] { puts $out [format %.15e $time] }
close $out
