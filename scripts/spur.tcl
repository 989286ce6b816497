# ==============================================================================
# spur.tcl                     Reference spur from output edge times
# ==============================================================================
# The output is locked, so its rising crossings are uniform apart from a
# periodic time error. The error over a whole number of reference periods is
# taken to phase, and its component at the reference rate gives the sideband:
# a phase tone of peak A rad sits at 20 log10(A/2) dBc on each side.

proc usage {} {
    puts stderr "usage: tclsh spur.tcl --n N --out FILE \[--window CYCLES\]"
    exit 2
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc read_times {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set times {}
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set value [lindex $line end]
        if {[llength $line] > 2 || ![string is double -strict $value]} {
            close $in
            fail "$path line $number: cannot read '$line'"
        }
        lappend times $value
    }
    close $in
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times $i-1]} {
            fail "$path: times do not rise at entry $i"
        }
    }
    return $times
}

proc spur_dbc {times n window} {
    set count [expr {$n * $window}]
    if {[llength $times] < $count} {
        fail "need $count output edges for $window reference cycles, got [llength $times]"
    }
    set times [lrange $times end-[expr {$count - 1}] end]

    # straight-line fit removes the mean period and any slow drift
    set sum_k 0.0; set sum_t 0.0; set sum_kk 0.0; set sum_kt 0.0
    for {set k 0} {$k < $count} {incr k} {
        set t [lindex $times $k]
        set sum_k  [expr {$sum_k + $k}]
        set sum_t  [expr {$sum_t + $t}]
        set sum_kk [expr {$sum_kk + $k * $k}]
        set sum_kt [expr {$sum_kt + $k * $t}]
    }
    set period [expr {($count * $sum_kt - $sum_k * $sum_t) / ($count * $sum_kk - $sum_k * $sum_k)}]
    set offset [expr {($sum_t - $period * $sum_k) / $count}]

    # phase error at the reference rate, n edges a period
    set pi [expr {acos(-1.0)}]
    set re 0.0; set im 0.0
    for {set k 0} {$k < $count} {incr k} {
        set error [expr {[lindex $times $k] - $offset - $period * $k}]
        set phase [expr {2.0 * $pi * $error / $period}]
        set angle [expr {2.0 * $pi * $k / $n}]
        set re [expr {$re + $phase * cos($angle)}]
        set im [expr {$im - $phase * sin($angle)}]
    }
    set amplitude [expr {2.0 * hypot($re, $im) / $count}]
    if {$amplitude <= 0.0} { return -200.0 }
    return [expr {max(-200.0, 20.0 * log10($amplitude / 2.0))}]
}

set n ""; set out ""; set window 32
foreach {key value} $argv {
    switch -- $key {
        --n      { set n $value }
        --out    { set out $value }
        --window { set window $value }
        default  { usage }
    }
}
if {[llength $argv] % 2 || $out eq "" || ![string is integer -strict $n] || $n < 2
        || ![string is integer -strict $window] || $window < 2} { usage }

set times [read_times $out]
puts [format "ref_spur_dbc = %.2f" [spur_dbc $times $n $window]]
