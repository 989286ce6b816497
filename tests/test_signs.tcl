# ==============================================================================
# test_signs.tcl               Tests of the decision-sign check
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts signs.tcl]
set cases  [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# decision errors, update errors, judged decisions and the verdict
proc signs {prefix args} {
    set output [exec tclsh $::script --ref [case ${prefix}_ref.txt] --div [case ${prefix}_div.txt] \
        --codes [case ${prefix}_codes.txt] {*}$args]
    foreach name {sign_decision_errors sign_update_errors sign_judged sign_ok sign_margin_ps sign_mean_ps} {
        if {![regexp "$name = (\\S+)" $output -> value]} { error "no $name in '$output'" }
        set figures($name) $value
    }
    return [list $figures(sign_decision_errors) $figures(sign_update_errors) \
                 $figures(sign_judged) $figures(sign_ok)]
}

proc figure {name prefix args} {
    set output [exec tclsh $::script --ref [case ${prefix}_ref.txt] --div [case ${prefix}_div.txt] \
        --codes [case ${prefix}_codes.txt] {*}$args]
    regexp "$name = (\\S+)" $output -> value
    return $value
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test signs-1.1 {right decisions around a 3 ps threshold} -body {
    signs signs_ok --error 1
} -result {0 0 16 1}

test signs-1.2 {settled mean finds the 3 ps threshold} -body {
    figure sign_mean_ps signs_ok --error 1
} -result 3.000

test signs-1.3 {margin is three root-sum-square errors} -body {
    figure sign_margin_ps signs_ok --error 1
} -result 5.888

test signs-1.4 {twice the measurement error widens the margin} -body {
    figure sign_margin_ps signs_ok --error 2
} -result 7.853

test signs-1.5 {threshold 6 ps early, decisions that look wrong against zero} -body {
    signs signs_offset_early --error 1
} -result {0 0 16 1}

test signs-1.6 {noise near the threshold flips decisions inside the margin} -body {
    signs signs_noise --error 1
} -result {0 0 16 1}

test signs-1.7 {a margin wider than the excursions judges nothing} -body {
    signs signs_ok --error 3
} -result {0 0 0 0}

test signs-1.8 {a row of unknowns before reset is skipped} -body {
    exec tclsh $script --ref [case signs_ok_ref.txt] --div [case signs_ok_div.txt] \
        --codes [case signs_reset_codes.txt] --error 1
} -match glob -result {*sign_judged = 16*sign_ok = 1}

# ------------------------------------------------------------------------------
# Wrong signs
# ------------------------------------------------------------------------------
test signs-2.1 {wrong decision beyond the margin, first judged cycle} -body {
    signs signs_wrong_first --error 1
} -result {1 0 16 0}

test signs-2.2 {wrong decision beyond the margin, last judged cycle} -body {
    signs signs_wrong_last --error 1
} -result {1 0 16 0}

test signs-2.3 {fine step towards the error, first cycle} -body {
    signs signs_step_first --error 1
} -result {0 1 16 0}

test signs-2.4 {fine step towards the error, last cycle} -body {
    signs signs_step_last --error 1
} -result {0 1 16 0}

test signs-2.5 {reference and divided tables swapped flip every judged decision} -body {
    set output [exec tclsh $script --ref [case signs_ok_div.txt] --div [case signs_ok_ref.txt] \
        --codes [case signs_ok_codes.txt] --error 1]
    regexp {sign_decision_errors = (\d+)} $output -> errors
    set errors
} -result 16

# ------------------------------------------------------------------------------
# Judged count
# ------------------------------------------------------------------------------
test signs-3.1 {first loop's case: 2.7 ns early, decisions of one sign} -body {
    signs signs_first_loop --error 1
} -result {0 0 0 0}

test signs-3.2 {three judged decisions are too few} -body {
    signs signs_three --error 1
} -result {0 0 3 0}

test signs-3.3 {four judged decisions are enough} -body {
    signs signs_four --error 1
} -result {0 0 4 1}

test signs-3.4 {settled cycles named by --first give the 3 ps threshold} -body {
    list [signs signs_late_tail --error 1 --first 5 --settled 10] \
         [figure sign_mean_ps signs_late_tail --error 1 --first 5 --settled 10]
} -result {{0 0 28 1} 3.000}

test signs-3.5 {the same run judged against its last cycles fails} -body {
    lindex [signs signs_late_tail --error 1 --settled 10] 3
} -result 0

# ------------------------------------------------------------------------------
# Register writes
# ------------------------------------------------------------------------------
test signs-4.1 {a written fine code is not judged as an update} -body {
    signs signs_write --error 1 --writes [case signs_write_writes.txt]
} -result {0 0 16 1}

test signs-4.2 {the same jump without its write is a wrong update} -body {
    signs signs_write --error 1
} -result {0 1 16 0}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
proc signs_fail {ref div codes args} {
    exec tclsh $::script --ref [case $ref] --div [case $div] --codes [case $codes] {*}$args
}

test signs-5.1 {missing table} -body {
    signs_fail no_such.txt signs_ok_div.txt signs_ok_codes.txt --error 1
} -returnCodes error -match glob -result {*cannot read*}

test signs-5.2 {garbled code row} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_garbled_codes.txt --error 1
} -returnCodes error -match glob -result {*not a number*}

test signs-5.3 {code rows of the old six-column format} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_old_codes.txt --error 1
} -returnCodes error -match glob -result {*expected 10 fields*}

test signs-5.4 {logic update missing inside the run} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_gap_codes.txt --error 1
} -returnCodes error -match glob -result {*no logic update*}

test signs-5.5 {too few reference edges} -body {
    signs_fail signs_short_ref.txt signs_ok_div.txt signs_ok_codes.txt --error 1
} -returnCodes error -match glob -result {*at least 11 needed*}

test signs-5.6 {measurement error not given} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_ok_codes.txt
} -returnCodes error -match glob -result {*usage*}

test signs-5.7 {measurement error not a number} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_ok_codes.txt --error 1ps
} -returnCodes error -match glob -result {*positive time*}

test signs-5.9 {measurement error of NaN} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_ok_codes.txt --error NaN
} -returnCodes error -match glob -result {*positive time*}

test signs-5.10 {unknown fine code in a judged cycle} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_unknown_codes.txt --error 1
} -returnCodes error -match glob -result {*unknown decision or fine code*}

test signs-5.11 {settled cycles past the end of the run} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_ok_codes.txt --error 1 --first 35 --settled 10
} -returnCodes error -match glob -result {*settled cycles to edge 44 needed*}

test signs-5.12 {garbled first edge} -body {
    signs_fail signs_ok_ref.txt signs_ok_div.txt signs_ok_codes.txt --error 1 --first -2
} -returnCodes error -match glob -result {*--first must be*}

test signs-5.8 {garbled write row} -body {
    signs_fail signs_write_ref.txt signs_write_div.txt signs_write_codes.txt --error 1 \
        --writes [case signs_garbled_writes.txt]
} -returnCodes error -match glob -result {*expected 3 fields*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
