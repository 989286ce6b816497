#!/usr/bin/env tclsh
# ==============================================================================
# lock.tcl                     Lock criterion from edge tables
# ==============================================================================
# Usage: tclsh scripts/lock.tcl --n 24 --ref FILE --div FILE --out FILE
# Each file holds one edge time a line, in seconds, in rising order.
# lock_time_us is printed only when the last window is locked.

set window    32
set tolerance 10.0

proc fail {message} {
    puts stderr "lock.tcl: $message"
    exit 1
}

# Index of the first edge at or after time
proc first_after {edges time} {
    set low 0
    set high [llength $edges]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
proc read_edges {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set edges {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $line]} {
            fail "$path:$line_number: not a time: $line"
        }
        if {[llength $edges] > 0 && $line <= [lindex $edges end]} {
            fail "$path:$line_number: edge times must rise"
        }
        lappend edges [expr {double($line)}]
    }
    if {[llength $edges] == 0} {
        fail "$path holds no edges"
    }
    return $edges
}

array set option {}
if {[llength $argv] % 2 != 0} {
    fail "usage: lock.tcl --n N --ref FILE --div FILE --out FILE ?--window CYCLES?"
}
foreach {key value} $argv {
    switch -- $key {
        --n - --ref - --div - --out - --window {
            set option($key) $value
        }
        default {
            fail "unknown option $key"
        }
    }
}
foreach key {--n --ref --div --out} {
    if {![info exists option($key)]} {
        fail "missing option $key"
    }
}
set n $option(--n)
if {![string is integer -strict $n] || $n < 1} {
    fail "--n must be a positive integer"
}
if {[info exists option(--window)]} {
    set window $option(--window)
    if {![string is integer -strict $window] || $window < 2} {
        fail "--window must be an integer of at least 2"
    }
}

set ref_edges [read_edges $option(--ref)]
set div_edges [read_edges $option(--div)]
set out_edges [read_edges $option(--out)]

if {[llength $ref_edges] < $window + 1} {
    fail "[llength $ref_edges] reference edges, at least [expr {$window + 1}] needed"
}

# ------------------------------------------------------------------------------
# One window of reference periods
# ------------------------------------------------------------------------------
# Returns the count errors, the spread and the mean offset of the divided edge
# (s) over the window that starts at reference edge first, or an empty list
# when the output table does not cover it.
#
# The count windows are moved to half an output period before the first output
# edge of the window. An output edge that sits on a reference edge would
# otherwise fall into either window on a femtosecond of jitter.
proc check_window {first} {
    global ref_edges div_edges out_edges window n

    set edges      [lrange $ref_edges $first [expr {$first + $window}]]
    set first_ref  [lindex $edges 0]
    set last_ref   [lindex $edges end]
    set ref_period [expr {($last_ref - $first_ref) / $window}]
    set out_period [expr {$ref_period / $n}]
    set first_out  [lindex $out_edges [first_after $out_edges $first_ref]]
    if {$first_out eq ""} {
        return {}
    }
    set shift [expr {$first_out - $first_ref - 0.5 * $out_period}]
    if {[lindex $out_edges 0] >= $first_ref + $shift || [lindex $out_edges end] < $last_ref + $shift} {
        return {}
    }

    # Output cycles per reference period
    set count_errors 0
    for {set k 0} {$k < $window} {incr k} {
        set start [expr {[lindex $edges $k] + $shift}]
        set stop  [expr {[lindex $edges [expr {$k + 1}]] + $shift}]
        set count [expr {[first_after $out_edges $stop] - [first_after $out_edges $start]}]
        if {$count != $n} {
            incr count_errors
        }
    }

    # Nearest divided edge to each reference edge
    set offsets {}
    foreach ref [lrange $edges 1 end] {
        set index [first_after $div_edges $ref]
        set best {}
        foreach candidate [list [expr {$index - 1}] $index] {
            if {$candidate < 0 || $candidate >= [llength $div_edges]} {
                continue
            }
            set offset [expr {[lindex $div_edges $candidate] - $ref}]
            if {$best eq "" || abs($offset) < abs($best)} {
                set best $offset
            }
        }
        lappend offsets $best
    }

    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + $offset}]
    }
    set mean [expr {$sum / $window}]
    set spread 0.0
    foreach offset $offsets {
        set deviation [expr {abs($offset - $mean)}]
        if {$deviation > $spread} {
            set spread $deviation
        }
    }
    return [list $count_errors $spread $mean]
}

proc passes {result} {
    global tolerance
    if {[llength $result] == 0} {
        return 0
    }
    lassign $result count_errors spread mean
    return [expr {$count_errors == 0 && $spread * 1e12 <= $tolerance
                  && abs($mean) * 1e12 <= $tolerance}]
}

# ------------------------------------------------------------------------------
# Last window and time to lock
# ------------------------------------------------------------------------------
# Lock is reached at the start of the first window after which every later
# window passes as well.
set last_first [expr {[llength $ref_edges] - $window - 1}]
set result [check_window $last_first]
if {[llength $result] == 0} {
    fail "output edges do not cover the last $window reference periods"
}
lassign $result count_errors spread mean
set lock [passes $result]

set lock_first $last_first
if {$lock} {
    while {$lock_first > 0 && [passes [check_window [expr {$lock_first - 1}]]]} {
        incr lock_first -1
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts "lock = $lock"
puts "lock_count_errors = $count_errors"
puts [format "lock_div_spread_ps = %.3f" [expr {$spread * 1e12}]]
puts [format "lock_mean_offset_ps = %.3f" [expr {$mean * 1e12}]]
if {$lock} {
    puts [format "lock_time_us = %.4f" [expr {[lindex $ref_edges $lock_first] * 1e6}]]
}
