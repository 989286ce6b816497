#!/usr/bin/env tclsh
# ==============================================================================
# lock_make_cases.tcl          Writes the edge tables of the lock tests
# ==============================================================================
# Run from the repository root: tclsh tests/cases/lock_make_cases.tcl

set folder [file dirname [file normalize [info script]]]

set n          24
set ref_period 8e-9
set ref_count  36
set ref_start  1e-9
set div_offset -3e-12

# The window of the lock criterion holds the last 33 reference edges, so its
# first period starts at edge 3 and its first checked divided edge is edge 4.
set window_first_period 3
set window_last_period  34
set window_first_div    4
set window_last_div     35

proc write_table {name times} {
    global folder
    set channel [open [file join $folder $name] w]
    foreach time $times {
        puts $channel [format %.12e $time]
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Reference edges
# ------------------------------------------------------------------------------
# A small repeating period error keeps the periods unequal.
set ref {}
for {set k 0} {$k < $ref_count} {incr k} {
    set wobble [expr {0.3e-12 * (($k % 3) - 1)}]
    lappend ref [expr {$ref_start + $k * $ref_period + $wobble}]
}

# ------------------------------------------------------------------------------
# Output edges
# ------------------------------------------------------------------------------
# Period k holds counts(k) evenly spaced edges, the first one a fraction
# phase of a spacing after the reference edge, plus an optional time shift.
proc out_edges {counts phase {shifts {}}} {
    global ref n ref_period
    set out_period [expr {$ref_period / $n}]
    set edges {}
    for {set time [expr {[lindex $ref 0] - 3 * $out_period + $phase * $out_period}]} \
        {$time < [lindex $ref 0]} {set time [expr {$time + $out_period}]} {
        lappend edges $time
    }
    for {set k 0} {$k < [llength $ref] - 1} {incr k} {
        set start [lindex $ref $k]
        set spacing [expr {([lindex $ref [expr {$k + 1}]] - $start) / [lindex $counts $k]}]
        set shift 0.0
        if {[llength $shifts] > 0} {
            set shift [lindex $shifts $k]
        }
        for {set j 0} {$j < [lindex $counts $k]} {incr j} {
            lappend edges [expr {$start + $shift + ($j + $phase) * $spacing}]
        }
    }
    set last [lindex $ref end]
    for {set j 0} {$j < 4} {incr j} {
        lappend edges [expr {$last + ($j + $phase) * $out_period}]
    }
    return $edges
}

proc counts_with {period count} {
    global ref n
    set counts [lrepeat [expr {[llength $ref] - 1}] $n]
    if {$period ne ""} {
        lset counts $period $count
    }
    return $counts
}

write_table lock_ref.txt $ref
write_table lock_ref_33.txt [lrange $ref 0 32]
write_table lock_ref_32.txt [lrange $ref 0 31]

write_table lock_out.txt             [out_edges [counts_with "" 0] 0.3]
write_table lock_out_extra_first.txt [out_edges [counts_with $window_first_period 25] 0.3]
write_table lock_out_extra_last.txt  [out_edges [counts_with $window_last_period 25] 0.3]
write_table lock_out_short_middle.txt [out_edges [counts_with 20 23] 0.3]
write_table lock_out_extra_before.txt [out_edges [counts_with 1 25] 0.3]

# Edges that sit 1 fs either side of every reference edge
set shifts {}
for {set k 0} {$k < [llength $ref] - 1} {incr k} {
    lappend shifts [expr {($k % 2) ? -1e-15 : 1e-15}]
}
write_table lock_out_on_ref.txt [out_edges [counts_with "" 0] 0.0 $shifts]

# ------------------------------------------------------------------------------
# Divided edges
# ------------------------------------------------------------------------------
proc div_edges {pattern offsets {mean ""}} {
    global ref div_offset
    if {$mean eq ""} {
        set mean $div_offset
    }
    set edges {}
    for {set k 0} {$k < [llength $ref]} {incr k} {
        set extra 0.0
        if {$pattern} {
            set extra [expr {(($k % 2) ? -2e-12 : 2e-12)}]
        }
        if {[dict exists $offsets $k]} {
            set extra [dict get $offsets $k]
        }
        lappend edges [expr {[lindex $ref $k] + $mean + $extra}]
    }
    return $edges
}

write_table lock_div.txt               [div_edges 1 {}]
write_table lock_div_flat.txt          [div_edges 0 {}]
write_table lock_div_late11_first.txt  [div_edges 0 [list $window_first_div 11e-12]]
write_table lock_div_late11_last.txt   [div_edges 0 [list $window_last_div 11e-12]]
write_table lock_div_early9_first.txt  [div_edges 0 [list $window_first_div -9e-12]]
write_table lock_div_early9_last.txt   [div_edges 0 [list $window_last_div -9e-12]]
write_table lock_div_pair_first.txt    [div_edges 0 [list $window_first_div 9e-12 $window_last_div -5e-12]]
write_table lock_div_pair_last.txt     [div_edges 0 [list $window_first_div -5e-12 $window_last_div 9e-12]]
write_table lock_div_late11_before.txt [div_edges 0 [list 2 11e-12]]

# Mean of the divided edge against ref_d. The first loop's transistor run
# held its divided edge 2.7 ns before the reference edge.
write_table lock_div_mean_late9.txt    [div_edges 1 {} 9e-12]
write_table lock_div_mean_early9.txt   [div_edges 1 {} -9e-12]
write_table lock_div_mean_late11.txt   [div_edges 1 {} 11e-12]
write_table lock_div_mean_early11.txt  [div_edges 1 {} -11e-12]
write_table lock_div_early2700.txt     [div_edges 1 {} -2.7e-9]

# Divider that skips one reference period inside the window
set skipped [div_edges 0 {}]
write_table lock_div_skip.txt [lreplace $skipped 20 20]

# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------
set channel [open [file join $folder lock_garbled.txt] w]
foreach time [lrange $ref 0 9] {
    puts $channel [format %.12e $time]
}
puts $channel "8.1e-08 9.0e-08"
foreach time [lrange $ref 10 end] {
    puts $channel [format %.12e $time]
}
close $channel

set channel [open [file join $folder lock_unit.txt] w]
foreach time $ref {
    puts $channel [format %.6fns [expr {$time * 1e9}]]
}
close $channel

set channel [open [file join $folder lock_nan.txt] w]
foreach time $ref {
    if {$time == [lindex $ref 5]} {
        puts $channel NaN
    } else {
        puts $channel [format %.12e $time]
    }
}
close $channel

write_table lock_falling.txt [lreplace $ref 5 6 [lindex $ref 6] [lindex $ref 5]]
write_table lock_empty.txt {}
write_table lock_out_early_end.txt [lrange [out_edges [counts_with "" 0] 0.3] 0 end-30]

# ------------------------------------------------------------------------------
# Long run for the time to lock
# ------------------------------------------------------------------------------
# Extra cycles in periods 2 and 40 make every window that holds either fail,
# so the last failing window starts at edge 40 and lock is reached at edge 41.
set ref {}
for {set k 0} {$k < 80} {incr k} {
    set wobble [expr {0.3e-12 * (($k % 3) - 1)}]
    lappend ref [expr {$ref_start + $k * $ref_period + $wobble}]
}
set counts [counts_with 2 25]
lset counts 40 25
write_table lock_long_ref.txt $ref
write_table lock_long_out.txt [out_edges $counts 0.3]
write_table lock_long_div.txt [div_edges 0 {}]
