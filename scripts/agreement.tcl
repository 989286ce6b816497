# ==============================================================================
# agreement.tcl                Model against transistors, two step windows
# ==============================================================================
source [file join [file dirname [info script]] timing.tcl]

set usage "agreement.tcl --ref FILE --div FILE --model_ref FILE --model_div FILE\
 --phase FROM_NS TO_NS --frequency FROM_NS TO_NS ?--settled CYCLES?"

# The two windows take a pair of times each, so they are split off first.
set arguments {}
set windows [dict create]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set key [lindex $argv $i]
    if {$key in {--phase --frequency}} {
        dict set windows $key [lrange $argv [expr {$i + 1}] [expr {$i + 2}]]
        incr i 2
        continue
    }
    lappend arguments $key [lindex $argv [incr i]]
}
set options [timing::options $arguments {--ref --div --model_ref --model_div --settled} \
    {--ref --div --model_ref --model_div} $usage]
if {![dict exists $options --settled]} { dict set options --settled 10 }
set settled [timing::integer $options --settled 2]
foreach key {--phase --frequency} {
    if {![dict exists $windows $key]} { timing::fail "missing option $key (usage: $usage)" }
    lassign [dict get $windows $key] from to
    foreach value [list $from $to] {
        if {![regexp $timing::number_pattern $value]} { timing::fail "$key needs two times in ns, got '$value'" }
    }
    if {!($to > $from)} { timing::fail "$key window ends before it starts" }
}

# ------------------------------------------------------------------------------
# Trajectories about each run's own settled mean
# ------------------------------------------------------------------------------
# Each run's threshold is its own TDC's, so the trajectories are compared as
# departures from their settled means.
proc trajectory {ref_path div_path} {
    global settled
    set ref_edges [timing::read_times $ref_path]
    set errors [timing::errors $ref_edges [timing::read_times $div_path]]
    if {[llength $errors] < $settled} { timing::fail "$ref_path holds fewer than $settled reference edges" }
    set tail [lrange $errors end-[expr {$settled - 1}] end]
    set mean [timing::mean $tail]
    return [list $ref_edges [lmap error $errors {expr {$error - $mean}}] [timing::spread $tail]]
}

proc window {edges errors spread from to} {
    set result {}
    foreach edge $edges error $errors {
        if {$edge >= $from * 1e-9 && $edge < $to * 1e-9} { lappend result $error }
    }
    return $result
}

set transistor [trajectory [dict get $options --ref] [dict get $options --div]]
set model      [trajectory [dict get $options --model_ref] [dict get $options --model_div]]

# ------------------------------------------------------------------------------
# Error in each window
# ------------------------------------------------------------------------------
# RMS of the difference over the RMS of the transistor trajectory, in percent
proc error_pct {name from to} {
    global transistor model
    set measured  [window {*}$transistor $from $to]
    set predicted [window {*}$model $from $to]
    if {[llength $measured] < 3} { timing::fail "$name window holds [llength $measured] reference edges" }
    if {[llength $measured] != [llength $predicted]} {
        timing::fail "$name window holds [llength $measured] transistor and [llength $predicted] model edges"
    }
    # A window whose response is not clear of the settled dither would
    # compare noise, so it fails.
    set size [timing::rms $measured]
    set floor [expr {max(0.1e-12, 1.5 * [lindex $transistor 2])}]
    if {$size < $floor} {
        timing::fail [format "%s window shows no response (%.3f ps rms against a floor of %.3f ps)" \
            $name [expr {$size * 1e12}] [expr {$floor * 1e12}]]
    }
    set differences [lmap a $predicted b $measured {expr {$a - $b}}]
    return [list [expr {100.0 * [timing::rms $differences] / $size}] [expr {$size * 1e12}]]
}

lassign [error_pct phase {*}[dict get $windows --phase]] phase_error phase_size
lassign [error_pct frequency {*}[dict get $windows --frequency]] frequency_error frequency_size

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "model_error_pct = %.2f"           [expr {max($phase_error, $frequency_error)}]]
puts [format "model_error_phase_pct = %.2f"     $phase_error]
puts [format "model_error_frequency_pct = %.2f" $frequency_error]
puts [format "model_phase_rms_ps = %.3f"        $phase_size]
puts [format "model_frequency_rms_ps = %.3f"    $frequency_size]
