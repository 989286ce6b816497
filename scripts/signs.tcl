# ==============================================================================
# signs.tcl                    Sign of each TDC decision and code update
# ==============================================================================
# For each of the last reference edges, the divided edge nearest to it gives
# the decision that the TDC should take (1 when the divided edge is early).
# Edges closer than the margin are not judged. The logic's next row of codes
# must hold that decision, and its fine code must not move towards the error:
# down or still after an early decision, up or still after a late one.

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc read_numbers {path columns} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set rows {}
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} { continue }
        if {[llength $fields] != $columns} {
            close $in
            fail "$path line $number: expected $columns fields, got '$line'"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                close $in
                fail "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    close $in
    if {[llength $rows] == 0} { fail "$path holds no rows" }
    return $rows
}

array set option {--margin 2.0 --window 10}
foreach {key value} $argv {
    if {$key ni {--ref --div --codes --window --margin}} { fail "unknown option $key" }
    set option($key) $value
}
foreach key {--ref --div --codes} {
    if {![info exists option($key)]} {
        fail "usage: signs.tcl --ref FILE --div FILE --codes FILE ?--window N? ?--margin PS?"
    }
}
set window $option(--window)
set margin [expr {$option(--margin) * 1e-12}]
if {![string is integer -strict $window] || $window < 1} { fail "--window must be a positive integer" }

set ref_edges [lmap row [read_numbers $option(--ref) 1] {lindex $row 0}]
set div_edges [lmap row [read_numbers $option(--div) 1] {lindex $row 0}]
set codes     [read_numbers $option(--codes) 6]
if {[llength $ref_edges] < $window + 1} {
    fail "[llength $ref_edges] reference edges, at least [expr {$window + 1}] needed"
}
set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]

# ------------------------------------------------------------------------------
# Decisions in the window
# ------------------------------------------------------------------------------
set errors 0
set judged 0
foreach edge [lrange $ref_edges end-[expr {$window - 1}] end] {
    set nearest {}
    foreach div $div_edges {
        if {$nearest eq "" || abs($div - $edge) < abs($nearest - $edge)} { set nearest $div }
    }
    if {$nearest eq "" || abs($nearest - $edge) > $period / 2.0} {
        fail "no divided edge within half a period of the reference edge at $edge"
    }

    # first logic update after this edge and the row before it
    set after {}
    set before {}
    foreach row $codes {
        set time [lindex $row 0]
        if {$time <= $edge} { set before $row; continue }
        if {$time < $edge + $period} { set after $row }
        break
    }
    if {$after eq "" || $before eq ""} { fail "no logic update around the reference edge at $edge" }

    set decision [lindex $after 4]
    set step [expr {[lindex $after 3] - [lindex $before 3]}]
    if {($decision == 1 && $step > 0) || ($decision == 0 && $step < 0)} { incr errors }

    if {abs($nearest - $edge) < $margin} { continue }
    incr judged
    set expected [expr {$nearest < $edge ? 1 : 0}]
    if {$decision != $expected} { incr errors }
}

puts "sign_errors = $errors"
puts "decisions = $judged"
