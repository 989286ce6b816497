# ==============================================================================
# offset.tcl                   Injection timing offset from output edges
# ==============================================================================
source [file join [file dirname [info script]] timing.tcl]

set usage "offset.tcl --n N --ref FILE --out FILE --delay PS (--beta B | --kick TIME_NS PS | both)\
 ?--settled CYCLES? ?--first EDGE? ?--guard EDGES?"

# The kick takes a pair of values, so it is split off first.
set arguments {}
set kick {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "--kick"} {
        set kick [lrange $argv [expr {$i + 1}] [expr {$i + 2}]]
        incr i 2
        continue
    }
    lappend arguments [lindex $argv $i] [lindex $argv [incr i]]
}
set options [timing::options $arguments {--n --ref --out --beta --delay --settled --first --guard} \
    {--n --ref --out --delay} $usage]
if {![dict exists $options --beta] && [llength $kick] == 0} {
    timing::fail "give --beta, --kick or both (usage: $usage)"
}
foreach {key value} {--settled 10 --guard 3} {
    if {![dict exists $options $key]} { dict set options $key $value }
}
set n       [timing::integer $options --n 2]
set settled [timing::integer $options --settled 2]
set guard   [timing::integer $options --guard 0]
set delay   [expr {[timing::number $options --delay] * 1e-12}]
if {[dict exists $options --beta]} {
    set beta [timing::number $options --beta 0.0 2.0]
    if {!($beta > 0.0)} { timing::fail "--beta must be above zero" }
}
if {[llength $kick]} {
    lassign $kick kick_time kick_size
    foreach value [list $kick_time $kick_size] {
        if {![regexp $timing::number_pattern $value]} { timing::fail "--kick needs a time in ns and a size in ps" }
    }
    if {abs($kick_size) < 5.0} { timing::fail "a kick of $kick_size ps is too small to measure beta" }
}

set ref_edges [timing::read_times [dict get $options --ref]]
set out_edges [timing::read_times [dict get $options --out]]
if {[llength $ref_edges] < $settled + 2} {
    timing::fail "[llength $ref_edges] reference edges, at least [expr {$settled + 2}] needed"
}

# The settled cycles are the last ones that have a whole period after them,
# unless --first names the reference edge of the first of them.
if {[dict exists $options --first]} {
    set first_settled [timing::integer $options --first 1]
    if {$first_settled + $settled >= [llength $ref_edges]} {
        timing::fail "[llength $ref_edges] reference edges, settled cycles from edge $first_settled need\
 [expr {$first_settled + $settled + 1}]"
    }
} else {
    set first_settled [expr {[llength $ref_edges] - $settled - 1}]
}

# ------------------------------------------------------------------------------
# Output edges against the ideal grid
# ------------------------------------------------------------------------------
# Each settled cycle holds an injection, and the segments on either side of
# it are fitted by straight lines, which take out the free-running frequency
# error.
set refs     [lrange $ref_edges [expr {$first_settled - 1}] [expr {$first_settled + $settled}]]
set period   [expr {([lindex $refs end] - [lindex $refs 0]) / ($settled + 1)}]
set spacing  [expr {$period / $n}]
set first    [lsearch -sorted -real -bisect $out_edges [lindex $refs 0]]
incr first

proc segment {start stop} {
    global out_edges spacing guard first
    set times {}
    set errors {}
    set begin [expr {max(0, [lsearch -sorted -real -bisect $out_edges $start])}]
    for {set i $begin} {$i < [llength $out_edges]} {incr i} {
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

# The count boundaries sit half an output period before the first output
# edge of each period, because an output edge on a reference edge would fall
# on either side of it on a femtosecond of jitter.
proc check_count {start stop} {
    global out_edges n spacing
    set index [expr {[lsearch -sorted -real -bisect $out_edges $start] + 1}]
    if {$index >= [llength $out_edges]} { timing::fail [format "no output edge after %.6g s" $start] }
    set shift [expr {[lindex $out_edges $index] - $start - 0.5 * $spacing}]
    set start [expr {$start + $shift}]
    set stop  [expr {$stop + $shift}]
    set count [expr {[lsearch -sorted -real -bisect $out_edges $stop] - [lsearch -sorted -real -bisect $out_edges $start]}]
    if {$count != $n} {
        timing::fail [format "%d output edges in the reference period at %.6g s, %d expected" $count $start $n]
    }
}

for {set k 0} {$k <= $settled} {incr k} {
    check_count [lindex $refs $k] [lindex $refs [expr {$k + 1}]]
}

# phase step at the injection that follows reference edge k
proc step_at {edges k} {
    global delay
    set previous  [expr {[lindex $edges [expr {$k - 1}]] + $delay}]
    set injection [expr {[lindex $edges $k] + $delay}]
    set next      [expr {[lindex $edges [expr {$k + 1}]] + $delay}]
    lassign [segment $previous $injection] intercept slope
    set early [expr {$intercept + $slope * $injection}]
    lassign [segment $injection $next] intercept slope
    set late  [expr {$intercept + $slope * $injection}]
    return [expr {$late - $early}]
}

# ------------------------------------------------------------------------------
# Phase step at each injection
# ------------------------------------------------------------------------------
# A positive step delays the ring, so the injection landed after the ring
# edge that it pulled.
set steps {}
for {set k 1} {$k <= $settled} {incr k} {
    lappend steps [step_at $refs $k]
}
set step [timing::mean $steps]

# ------------------------------------------------------------------------------
# Beta from a kick
# ------------------------------------------------------------------------------
# A reference phase step of known size moves the injection away from the
# ring, and the injection after it pulls the ring by beta times the offset
# plus the kick. The kicked cycle must lie outside the settled cycles, with a
# whole period on each side. Where --beta is given as well, the offset is
# taken with that beta and the kick's is printed beside it.
if {[llength $kick]} {
    set index [lsearch -sorted -real -bisect $ref_edges [expr {$kick_time * 1e-9}]]
    incr index
    if {$index < 1 || $index + 1 >= [llength $ref_edges]
            || ($index >= $first_settled - 1 && $index <= $first_settled + $settled)} {
        timing::fail "the kick at $kick_time ns has no whole period on each side outside the settled cycles"
    }
    check_count [lindex $ref_edges [expr {$index - 1}]] [lindex $ref_edges $index]
    check_count [lindex $ref_edges $index] [lindex $ref_edges [expr {$index + 1}]]
    set kick_beta [expr {([step_at $ref_edges $index] - $step) / ($kick_size * 1e-12)}]
    if {!($kick_beta > 0.05 && $kick_beta < 2.0)} {
        timing::fail [format "beta of %.3f from the kick is outside 0.05 to 2" $kick_beta]
    }
    if {![info exists beta]} { set beta $kick_beta }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "inj_offset_ps = %.3f"      [expr {$step / $beta * 1e12}]]
puts [format "inj_step_ps = %.3f"        [expr {$step * 1e12}]]
puts [format "inj_step_spread_ps = %.3f" [expr {[timing::spread $steps] * 1e12}]]
puts "inj_steps = [llength $steps]"
puts [format "inj_beta = %.4f"           $beta]
if {[info exists kick_beta]} {
    puts [format "inj_kick_beta = %.4f"  $kick_beta]
}
