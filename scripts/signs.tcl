# ==============================================================================
# signs.tcl                    Sign of each TDC decision and code update
# ==============================================================================

proc fail {message} {
    puts stderr "signs.tcl: $message"
    exit 1
}

proc usage {} {
    fail "usage: signs.tcl --ref FILE --div FILE --codes FILE --error PS ?--settled CYCLES? ?--first EDGE? ?--writes FILE?"
}

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Unknown fields (x or z), which the logic writes before its reset, are kept
# as they are and fail only where a judged cycle uses them.
proc read_rows {path columns {unknowns 0}} {
    global number_pattern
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
            if {$unknowns && [string tolower $field] in {x z}} { continue }
            if {![regexp $number_pattern $field]} {
                close $in
                fail "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    close $in
    return $rows
}

# time_ns address data, the last two in hex
proc read_writes {path} {
    global number_pattern
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set times {}
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} { continue }
        if {[llength $fields] != 3 || ![regexp $number_pattern [lindex $fields 0]]
                || ![string is xdigit -strict [lindex $fields 1]]
                || ![string is xdigit -strict [lindex $fields 2]]} {
            close $in
            fail "$path line $number: expected 3 fields 'time_ns address data', got '$line'"
        }
        lappend times [expr {[lindex $fields 0] * 1e-9}]
    }
    close $in
    return $times
}

proc read_times {path} {
    set times [lmap row [read_rows $path 1] {expr {double([lindex $row 0])}}]
    if {[llength $times] == 0} { fail "$path holds no edges" }
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times $i-1]} { fail "$path: edge times must rise (entry $i)" }
    }
    return $times
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------
array set option {--settled 10}
if {[llength $argv] % 2} { usage }
foreach {key value} $argv {
    if {$key ni {--ref --div --codes --error --settled --first --writes}} { fail "unknown option $key" }
    set option($key) $value
}
foreach key {--ref --div --codes --error} {
    if {![info exists option($key)]} { usage }
}
set settled $option(--settled)
if {![string is integer -strict $settled] || $settled < 2} { fail "--settled must be an integer of at least 2" }
if {[info exists option(--first)]
        && (![string is integer -strict $option(--first)] || $option(--first) < 0)} {
    fail "--first must be a reference edge index of at least 0"
}
if {![regexp $number_pattern $option(--error)] || !($option(--error) > 0.0)} {
    fail "--error must be a positive time in ps"
}
set measurement_error [expr {$option(--error) * 1e-12}]

set ref_edges [read_times $option(--ref)]
set div_edges [read_times $option(--div)]

# time state band fine dcdl_coarse dcdl_fine tdc_q locked cal_fail inj_en
set codes [read_rows $option(--codes) 10 1]
if {[llength $codes] < 2} { fail "$option(--codes) holds fewer than two rows" }
set code_times [lmap row $codes {expr {double([lindex $row 0])}}]

# Register writes change the fine code outside the loop, so the row that
# shows each write is not judged as a code update.
set written {}
if {[info exists option(--writes)]} {
    foreach time [read_writes $option(--writes)] {
        set index [lsearch -sorted -real -bisect $code_times $time]
        if {$index < 0 || [lindex $code_times $index] < $time} { incr index }
        lappend written $index
    }
}

# ------------------------------------------------------------------------------
# Timing error at each reference edge
# ------------------------------------------------------------------------------
if {[llength $ref_edges] < $settled + 1} {
    fail "[llength $ref_edges] reference edges, at least [expr {$settled + 1}] needed"
}
set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]
set last_code [lindex $code_times end]

# Edges after the last logic update belong to no judged cycle, because the
# run ended before the logic took them.
set cycles {}
foreach edge $ref_edges {
    if {$edge >= $last_code} { break }
    set index [lsearch -sorted -real -bisect $div_edges $edge]
    set nearest {}
    foreach candidate [list $index [expr {$index + 1}]] {
        if {$candidate < 0 || $candidate >= [llength $div_edges]} { continue }
        set div [lindex $div_edges $candidate]
        if {$nearest eq "" || abs($div - $edge) < abs($nearest - $edge)} { set nearest $div }
    }
    if {$nearest eq "" || abs($nearest - $edge) > $period / 2.0} {
        fail "no divided edge within half a period of the reference edge at $edge"
    }

    set after [lsearch -sorted -real -bisect $code_times $edge]
    incr after
    if {$after >= [llength $codes] || [lindex $code_times $after] >= $edge + $period} {
        fail "no logic update within a period after the reference edge at $edge"
    }
    lappend cycles [list [expr {$nearest - $edge}] $after]
}
if {[llength $cycles] < $settled} {
    fail "[llength $cycles] reference edges before the last logic update, $settled needed"
}

# ------------------------------------------------------------------------------
# Settled mean and judging margin
# ------------------------------------------------------------------------------
# The mean stands in for the TDC's threshold, so its own standard error joins
# the measurement error in the margin. The settled cycles are the last ones
# unless --first names the reference edge that they start at.
if {[info exists option(--first)]} {
    set last [expr {$option(--first) + $settled - 1}]
    if {$last >= [llength $cycles]} {
        fail "[llength $cycles] reference edges before the last logic update, settled cycles to edge $last needed"
    }
    set tail [lrange $cycles $option(--first) $last]
} else {
    set tail [lrange $cycles end-[expr {$settled - 1}] end]
}
set sum 0.0
foreach cycle $tail { set sum [expr {$sum + [lindex $cycle 0]}] }
set mean [expr {$sum / $settled}]
set squares 0.0
foreach cycle $tail { set squares [expr {$squares + ([lindex $cycle 0] - $mean) ** 2}]}
set spread [expr {sqrt($squares / ($settled - 1))}]
set margin [expr {3.0 * sqrt($measurement_error ** 2 + $spread ** 2 / $settled)}]

# ------------------------------------------------------------------------------
# Decisions and code updates
# ------------------------------------------------------------------------------
# An early divided edge (ring fast) must give tdc_q = 1, and the fine code
# must then step down or stay, because a higher fine code runs the ring faster.
set decision_errors 0
set update_errors   0
set judged          0
set updates         0
foreach cycle $cycles {
    lassign $cycle error after
    set row [lindex $codes $after]
    set decision [lindex $row 6]
    if {$decision ni {0 1} || ![string is integer -strict [lindex $row 3]]} {
        fail "unknown decision or fine code in the row at [lindex $row 0]"
    }

    if {abs($error - $mean) > $margin} {
        incr judged
        set expected [expr {$error < $mean ? 1 : 0}]
        if {$decision != $expected} { incr decision_errors }
    }

    set previous [lindex $codes $after-1 3]
    if {$after == 0 || $after in $written || ![string is integer -strict $previous]} { continue }
    incr updates
    set step [expr {[lindex $row 3] - $previous}]
    if {($decision == 1 && $step > 0) || ($decision == 0 && $step < 0)} { incr update_errors }
}

set ok [expr {$decision_errors == 0 && $update_errors == 0 && $judged >= 4}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts "sign_decision_errors = $decision_errors"
puts "sign_update_errors = $update_errors"
puts "sign_judged = $judged"
puts "sign_updates = $updates"
puts [format "sign_mean_ps = %.3f" [expr {$mean * 1e12}]]
puts [format "sign_margin_ps = %.3f" [expr {$margin * 1e12}]]
puts "sign_ok = $ok"
