# ==============================================================================
# test_agreement.tcl           Tests of the model agreement measurement
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts agreement.tcl]
set cases  [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# worst, phase and frequency errors of a model trajectory against the base one
proc agreement {model args} {
    set output [exec tclsh $::script --ref [case agreement_ref.txt] --div [case agreement_div.txt] \
        --model_ref [case agreement_ref.txt] --model_div [case $model] {*}$args]
    set figures {}
    foreach name {model_error_pct model_error_phase_pct model_error_frequency_pct} {
        if {![regexp "$name = (\\S+)" $output -> value]} { error "no $name in '$output'" }
        lappend figures $value
    }
    return $figures
}

set windows {--settled 240 320 --phase 40 120 --frequency 160 240}

# every figure of one run, as a dict
proc figures {div model args} {
    set output [exec tclsh $::script --ref [case agreement_ref.txt] --div [case $div] \
        --model_ref [case agreement_ref.txt] --model_div [case $model] {*}$args]
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test agreement-1.1 {identical trajectories} -body {
    agreement agreement_div.txt {*}$windows
} -result {0.00 0.00 0.00}

test agreement-1.2 {another settled threshold is taken out} -body {
    agreement agreement_same_div.txt {*}$windows
} -result {0.00 0.00 0.00}

test agreement-1.3 {phase response 10% small} -body {
    agreement agreement_p90_div.txt {*}$windows
} -result {10.00 10.00 0.00}

test agreement-1.4 {half the response, as from half the loop gain} -body {
    agreement agreement_half_div.txt {*}$windows
} -result {50.00 50.00 50.00}

test agreement-1.5 {inverted response} -body {
    agreement agreement_inverted_div.txt {*}$windows
} -result {200.00 200.00 200.00}

test agreement-1.6 {no response in the model} -body {
    agreement agreement_flat_div.txt {*}$windows
} -result {100.00 100.00 100.00}

# ------------------------------------------------------------------------------
# Worse of the two windows
# ------------------------------------------------------------------------------
test agreement-2.1 {phase 10% and frequency 25%} -body {
    agreement agreement_p90_f75_div.txt {*}$windows
} -result {25.00 10.00 25.00}

test agreement-2.2 {phase 25% and frequency 10%} -body {
    agreement agreement_p75_f90_div.txt {*}$windows
} -result {25.00 25.00 10.00}

test agreement-2.3 {windows swapped swap the two errors} -body {
    agreement agreement_p90_f75_div.txt --settled 240 320 --phase 160 240 --frequency 40 120
} -result {25.00 25.00 10.00}

test agreement-2.4 {settled cycles ahead of the windows} -body {
    agreement agreement_same_div.txt --settled 0 40 --phase 40 120 --frequency 160 240
} -result {0.00 0.00 0.00}

# ------------------------------------------------------------------------------
# Settled drift and the response floor
# ------------------------------------------------------------------------------
test agreement-4.1 {a ramp of 0.3 ps a cycle is the slope and leaves the spread} -body {
    set base  [figures agreement_div.txt agreement_div.txt {*}$windows]
    set drift [figures agreement_drift_div.txt agreement_drift_div.txt {*}$windows]
    list [format %.4f [expr {[dict get $drift settled_slope_ps_per_cycle] - [dict get $base settled_slope_ps_per_cycle]}]] \
         [dict get $base settled_detrended_spread_ps] [dict get $drift settled_detrended_spread_ps] \
         [dict get $base response_floor_ps]
} -result {0.3000 0.492 0.492 1.477}

test agreement-4.2 {settled dither three times larger puts the frequency window under its floor} -body {
    set result [figures agreement_noisy_div.txt agreement_noisy_div.txt {*}$windows]
    list [dict get $result response_floor_ps] [dict get $result frequency_response_ps] \
         [dict get $result phase_window_clear] [dict get $result frequency_window_clear] \
         [dict exists $result model_error_pct]
} -result {4.431 1.824 1 0 0}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test agreement-3.1 {window without a response gives no model_error_pct} -body {
    set result [figures agreement_div.txt agreement_div.txt --settled 240 320 --phase 40 120 --frequency 245 315]
    list [dict get $result frequency_window_clear] [dict exists $result model_error_pct]
} -result {0 0}

test agreement-3.2 {model run shorter than the window} -body {
    exec tclsh $script --ref [case agreement_ref.txt] --div [case agreement_div.txt] \
        --model_ref [case agreement_short_ref.txt] --model_div [case agreement_div.txt] \
        --settled 0 40 --phase 40 120 --frequency 160 240
} -returnCodes error -match glob -result {*transistor and*model edges*}

test agreement-3.3 {frequency window missing} -body {
    agreement agreement_div.txt --settled 240 320 --phase 40 120
} -returnCodes error -match glob -result {*missing option --frequency*}

test agreement-3.4 {window that ends before it starts} -body {
    agreement agreement_div.txt --settled 240 320 --phase 120 40 --frequency 160 240
} -returnCodes error -match glob -result {*ends before*}

test agreement-3.5 {window time that is not a number} -body {
    agreement agreement_div.txt --settled 240 320 --phase 40ns 120 --frequency 160 240
} -returnCodes error -match glob -result {*two times*}

test agreement-3.6 {missing model table} -body {
    agreement no_such.txt {*}$windows
} -returnCodes error -match glob -result {*cannot read*}

test agreement-3.7 {window with two edges} -body {
    agreement agreement_div.txt --settled 240 320 --phase 40 55 --frequency 160 240
} -returnCodes error -match glob -result {*holds 2 reference edges*}

test agreement-3.8 {settled window missing} -body {
    agreement agreement_div.txt --phase 40 120 --frequency 160 240
} -returnCodes error -match glob -result {*missing option --settled*}

test agreement-3.9 {settled window of three edges} -body {
    agreement agreement_div.txt --settled 240 264 --phase 40 120 --frequency 160 240
} -returnCodes error -match glob -result {*settled window*holds 3 reference edges*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
