# ==============================================================================
# make_agreement_cases.tcl     Writes the trajectories of the agreement tests
# ==============================================================================
# Run from the repository root: tclsh tests/cases/make_agreement_cases.tcl

set here [file dirname [file normalize [info script]]]

set period 8e-9
set count  40

proc write {name times} {
    global here
    set out [open [file join $here $name] w]
    foreach time $times { puts $out [format %.15e $time] }
    close $out
}

set ref {}
for {set k 0} {$k < $count} {incr k} { lappend ref [expr {2e-9 + $k * $period}] }
write agreement_ref.txt $ref
write agreement_short_ref.txt [lrange $ref 0 24]

# ------------------------------------------------------------------------------
# Trajectories
# ------------------------------------------------------------------------------
# Cycles 5 to 14 hold a 30 ps phase error that decays by 0.6 a cycle, cycles
# 20 to 29 the response to a frequency offset, and the cycles outside the
# windows a 0.5 ps alternation about a threshold. phase and frequency scale
# the two responses, and drift adds a ramp a cycle from cycle 30 on.
proc divided {threshold phase frequency {drift 0.0}} {
    global ref
    set edges {}
    for {set k 0} {$k < [llength $ref]} {incr k} {
        set error [expr {$threshold + (($k % 2) ? -0.5e-12 : 0.5e-12)}]
        if {($k >= 5 && $k < 15) || ($k >= 20 && $k < 30)} { set error $threshold }
        if {$k >= 5 && $k < 15} {
            set error [expr {$error + $phase * 30e-12 * 0.6 ** ($k - 5)}]
        }
        if {$k >= 20 && $k < 30} {
            set j [expr {$k - 20}]
            set error [expr {$error + $frequency * 6e-12 * (1.0 - 0.7 ** ($j + 1)) * 0.8 ** $j}]
        }
        if {$k >= 30} { set error [expr {$error + $drift * ($k - 30)}] }
        lappend edges [expr {[lindex $ref $k] + $error}]
    }
    return $edges
}

write agreement_div.txt          [divided 2e-12 1.0 1.0]
write agreement_same_div.txt     [divided -1e-12 1.0 1.0]
write agreement_p90_div.txt      [divided 2e-12 0.9 1.0]
write agreement_p90_f75_div.txt  [divided 2e-12 0.9 0.75]
write agreement_p75_f90_div.txt  [divided 2e-12 0.75 0.9]
write agreement_half_div.txt     [divided 2e-12 0.5 0.5]
write agreement_inverted_div.txt [divided 2e-12 -1.0 -1.0]
write agreement_flat_div.txt     [divided 2e-12 0.0 0.0]
write agreement_drift_div.txt    [divided 2e-12 1.0 1.0 0.3e-12]
write agreement_noisy_div.txt    [divided 2e-12 1.0 1.0 0.0]
# settled dither of 1.5 ps from cycle 30 on, so the frequency response lies
# under its floor of 4.5 ps
set edges [divided 2e-12 1.0 1.0]
for {set k 30} {$k < $count} {incr k} {
    lset edges $k [expr {[lindex $edges $k] + (($k % 2) ? -1.0e-12 : 1.0e-12)}]
}
write agreement_noisy_div.txt $edges
