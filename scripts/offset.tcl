# ==============================================================================
# offset.tcl                   Injection timing offset from output edges
# ==============================================================================
source [file join [file dirname [info script]] timing.tcl]

set usage "offset.tcl --n N --ref FILE --out FILE --beta B --delay PS ?--settled CYCLES? ?--guard EDGES?"
set options [timing::options $argv {--n --ref --out --beta --delay --settled --guard} \
    {--n --ref --out --beta --delay} $usage]
foreach {key value} {--settled 10 --guard 3} {
    if {![dict exists $options $key]} { dict set options $key $value }
}
set n       [timing::integer $options --n 2]
set settled [timing::integer $options --settled 2]
set guard   [timing::integer $options --guard 0]
set beta    [timing::number $options --beta 0.0 1.0]
set delay   [expr {[timing::number $options --delay] * 1e-12}]
if {!($beta > 0.0)} { timing::fail "--beta must be above zero" }

set ref_edges [timing::read_times [dict get $options --ref]]
set out_edges [timing::read_times [dict get $options --out]]
if {[llength $ref_edges] < $settled + 2} {
    timing::fail "[llength $ref_edges] reference edges, at least [expr {$settled + 2}] needed"
}

# ------------------------------------------------------------------------------
# Output edges against the ideal grid
# ------------------------------------------------------------------------------
# The settled cycles are the last ones that have a whole period after them.
# Each holds an injection, and the segments on either side of it are fitted
# by straight lines, which take out the free-running frequency error.
set refs     [lrange $ref_edges end-[expr {$settled + 1}] end]
set period   [expr {([lindex $refs end] - [lindex $refs 0]) / ($settled + 1)}]
set spacing  [expr {$period / $n}]
set first    [lsearch -sorted -real -bisect $out_edges [lindex $refs 0]]
incr first

proc segment {start stop} {
    global out_edges spacing guard first
    set times {}
    set errors {}
    for {set i $first} {$i < [llength $out_edges]} {incr i} {
        set time [lindex $out_edges $i]
        if {$time >= $stop - 0.5 * $spacing} { break }
        if {$time <= $start + $guard * $spacing} { continue }
        lappend times $time
        lappend errors [expr {$time - ($i - $first) * $spacing}]
    }
    if {[llength $times] < 4} {
        timing::fail [format "%d output edges between injections at %.6g and %.6g s" [llength $times] $start $stop]
    }
    return [timing::line $times $errors]
}

for {set k 0} {$k <= $settled} {incr k} {
    set start [lindex $refs $k]
    set stop  [lindex $refs [expr {$k + 1}]]
    set count [expr {[lsearch -sorted -real -bisect $out_edges $stop] - [lsearch -sorted -real -bisect $out_edges $start]}]
    if {$count != $n} {
        timing::fail [format "%d output edges in the reference period at %.6g s, %d expected" $count $start $n]
    }
}

# ------------------------------------------------------------------------------
# Phase step at each injection
# ------------------------------------------------------------------------------
# A positive step delays the ring, so the injection landed after the ring
# edge that it pulled.
set steps {}
set before [segment [expr {[lindex $refs 0] + $delay}] [expr {[lindex $refs 1] + $delay}]]
for {set k 1} {$k <= $settled} {incr k} {
    set injection [expr {[lindex $refs $k] + $delay}]
    set after [segment $injection [expr {[lindex $refs [expr {$k + 1}]] + $delay}]]
    lassign $before intercept slope
    set early [expr {$intercept + $slope * $injection}]
    lassign $after intercept slope
    set late  [expr {$intercept + $slope * $injection}]
    lappend steps [expr {$late - $early}]
    set before $after
}
set step [timing::mean $steps]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "inj_offset_ps = %.3f"      [expr {$step / $beta * 1e12}]]
puts [format "inj_step_ps = %.3f"        [expr {$step * 1e12}]]
puts [format "inj_step_spread_ps = %.3f" [expr {[timing::spread $steps] * 1e12}]]
puts "inj_steps = [llength $steps]"
