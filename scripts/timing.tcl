# ==============================================================================
# timing.tcl                   Edge tables and timing errors at the TDC
# ==============================================================================

namespace eval timing {
    variable name [file tail $::argv0]
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc timing::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------
# Returns a dict of --key value pairs. Every key must be known, and every
# required key present.
proc timing::options {arguments known required usage} {
    if {[llength $arguments] % 2} { fail "usage: $usage" }
    set result [dict create]
    foreach {key value} $arguments {
        if {$key ni $known} { fail "unknown option $key (usage: $usage)" }
        dict set result $key $value
    }
    foreach key $required {
        if {![dict exists $result $key]} { fail "missing option $key (usage: $usage)" }
    }
    return $result
}

proc timing::number {options key {low ""} {high ""}} {
    variable number_pattern
    set value [dict get $options $key]
    if {![regexp $number_pattern $value]} { fail "$key must be a number, not '$value'" }
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        fail "$key of $value lies outside $low to $high"
    }
    return [expr {double($value)}]
}

proc timing::integer {options key low} {
    set value [dict get $options $key]
    if {![string is integer -strict $value] || $value < $low} { fail "$key must be an integer of at least $low" }
    return $value
}

# ------------------------------------------------------------------------------
# Edge tables
# ------------------------------------------------------------------------------
# One time a line in seconds, rising. Blank lines and # comments are skipped.
proc timing::read_times {path} {
    variable number_pattern
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set times {}
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp $number_pattern $line]} {
            close $in
            fail "$path line $number: not a time: '$line'"
        }
        set time [expr {double($line)}]
        if {[llength $times] && $time <= [lindex $times end]} {
            close $in
            fail "$path line $number: edge times must rise"
        }
        lappend times $time
    }
    close $in
    if {[llength $times] == 0} { fail "$path holds no edges" }
    return $times
}

# Timing error of the nearest divided edge at each reference edge (s),
# negative when the divided edge is early.
proc timing::errors {ref_edges div_edges} {
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / max(1, [llength $ref_edges] - 1)}]
    set errors {}
    foreach edge $ref_edges {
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
        lappend errors [expr {$nearest - $edge}]
    }
    return $errors
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
proc timing::mean {values} {
    if {[llength $values] == 0} { fail "no values to average" }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# root mean square about the mean, divided by the count
proc timing::spread {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / [llength $values])}]
}

proc timing::rms {values} {
    if {[llength $values] == 0} { fail "no values for a root mean square" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value ** 2}] }
    return [expr {sqrt($sum / [llength $values])}]
}

# straight line through (x, y): returns intercept and slope
proc timing::line {xs ys} {
    set count [llength $xs]
    if {$count < 2} { fail "a line needs two points, got $count" }
    set mean_x [mean $xs]
    set mean_y [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0.0} { fail "a line through points at one abscissa" }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}
