# ==============================================================================
# agreement.tcl                Model against transistors, two step windows
# ==============================================================================
source [file join [file dirname [info script]] timing.tcl]

set usage "agreement.tcl --ref FILE --div FILE --model_ref FILE --model_div FILE\
 --settled FROM_NS TO_NS --phase FROM_NS TO_NS --frequency FROM_NS TO_NS"

# Each window takes a pair of times, so the windows are split off first.
set arguments {}
set windows [dict create]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set key [lindex $argv $i]
    if {$key in {--settled --phase --frequency}} {
        dict set windows $key [lrange $argv [expr {$i + 1}] [expr {$i + 2}]]
        incr i 2
        continue
    }
    lappend arguments $key [lindex $argv [incr i]]
}
set options [timing::options $arguments {--ref --div --model_ref --model_div} \
    {--ref --div --model_ref --model_div} $usage]
foreach key {--settled --phase --frequency} {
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
proc window {edges errors from to} {
    set result {}
    foreach edge $edges error $errors {
        if {$edge >= $from * 1e-9 && $edge < $to * 1e-9} { lappend result $error }
    }
    return $result
}

proc trajectory {ref_path div_path} {
    global windows
    set ref_edges [timing::read_times $ref_path]
    set errors [timing::errors $ref_edges [timing::read_times $div_path]]
    set settled [window $ref_edges $errors {*}[dict get $windows --settled]]
    if {[llength $settled] < 4} {
        timing::fail "the settled window of $ref_path holds [llength $settled] reference edges"
    }
    set mean [timing::mean $settled]
    return [list $ref_edges [lmap error $errors {expr {$error - $mean}}] $settled]
}

set transistor [trajectory [dict get $options --ref] [dict get $options --div]]
set model      [trajectory [dict get $options --model_ref] [dict get $options --model_div]]

# ------------------------------------------------------------------------------
# Settled drift and the response floor
# ------------------------------------------------------------------------------
# The floor is three times the spread about a straight line through the
# transistor run's settled cycles, so a slow drift does not raise it.
set settled [lindex $transistor 2]
set cycles {}
for {set k 0} {$k < [llength $settled]} {incr k} { lappend cycles $k }
lassign [timing::line $cycles $settled] intercept slope
set residuals [lmap k $cycles error $settled {expr {$error - $intercept - $slope * $k}}]
set detrended [timing::rms $residuals]
set floor [expr {max(0.1e-12, 3.0 * $detrended)}]

# ------------------------------------------------------------------------------
# Response and error in each window
# ------------------------------------------------------------------------------
# The error is the RMS of the difference over the RMS of the transistor
# trajectory, in percent. A window whose response does not clear the floor
# would compare dither, so its error joins no model_error_pct.
proc compare {name from to} {
    global transistor model floor
    set measured  [window [lindex $transistor 0] [lindex $transistor 1] $from $to]
    set predicted [window [lindex $model 0] [lindex $model 1] $from $to]
    if {[llength $measured] < 3} { timing::fail "$name window holds [llength $measured] reference edges" }
    if {[llength $measured] != [llength $predicted]} {
        timing::fail "$name window holds [llength $measured] transistor and [llength $predicted] model edges"
    }
    set size [timing::rms $measured]
    set differences [lmap a $predicted b $measured {expr {$a - $b}}]
    return [list [expr {100.0 * [timing::rms $differences] / $size}] $size [expr {$size >= $floor}]]
}

lassign [compare phase {*}[dict get $windows --phase]] phase_error phase_size phase_clear
lassign [compare frequency {*}[dict get $windows --frequency]] frequency_error frequency_size frequency_clear

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "settled_slope_ps_per_cycle = %.4f"  [expr {$slope * 1e12}]]
puts [format "settled_detrended_spread_ps = %.3f" [expr {$detrended * 1e12}]]
puts [format "response_floor_ps = %.3f"           [expr {$floor * 1e12}]]
puts [format "phase_response_ps = %.3f"           [expr {$phase_size * 1e12}]]
puts [format "frequency_response_ps = %.3f"       [expr {$frequency_size * 1e12}]]
puts "phase_window_clear = $phase_clear"
puts "frequency_window_clear = $frequency_clear"
puts [format "model_error_phase_pct = %.2f"       $phase_error]
puts [format "model_error_frequency_pct = %.2f"   $frequency_error]
if {$phase_clear && $frequency_clear} {
    puts [format "model_error_pct = %.2f" [expr {max($phase_error, $frequency_error)}]]
}
