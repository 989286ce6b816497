# ==============================================================================
# test_signs.tcl               Tests of the decision-sign check
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts signs.tcl]
set cases  [file join $root tests cases]

proc signs {prefix args} {
    set ref   [file join $::cases ${prefix}_ref.txt]
    set div   [file join $::cases ${prefix}_div.txt]
    set codes [file join $::cases ${prefix}_codes.txt]
    set output [exec tclsh $::script --ref $ref --div $div --codes $codes {*}$args]
    regexp {sign_errors = (\d+)} $output -> errors
    regexp {decisions = (\d+)} $output -> decisions
    return [list $errors $decisions]
}

test signs-ok {right decisions and steps give no error} -body {
    signs signs_ok
} -result {0 10}

test signs-q-first {a wrong decision first in the window} -body {
    signs signs_q_first
} -result {1 10}

test signs-q-last {a wrong decision last in the window} -body {
    signs signs_q_last
} -result {1 10}

test signs-step-first {a step towards the error first in the window} -body {
    signs signs_step_first
} -result {1 10}

test signs-step-last {a step towards the error last in the window} -body {
    signs signs_step_last
} -result {1 10}

test signs-window {a wrong decision before the window is not counted} -body {
    signs signs_q_first --window 8
} -result {0 8}

test signs-margin {an edge pair inside the margin is not judged} -body {
    signs signs_close
} -result {0 9}

test signs-swapped {reference and divided tables swapped flip every decision} -body {
    set output [exec tclsh $script --ref [file join $cases signs_ok_div.txt] \
        --div [file join $cases signs_ok_ref.txt] --codes [file join $cases signs_ok_codes.txt]]
    regexp {sign_errors = (\d+)} $output -> errors
    set errors
} -result 10

test signs-missing {a missing table fails} -body {
    exec tclsh $script --ref [file join $cases no_such.txt] --div [file join $cases signs_ok_div.txt] \
        --codes [file join $cases signs_ok_codes.txt]
} -returnCodes error -match glob -result {*cannot read*}

test signs-garbled {a garbled code row fails} -body {
    exec tclsh $script --ref [file join $cases signs_ok_ref.txt] --div [file join $cases signs_ok_div.txt] \
        --codes [file join $cases signs_garbled_codes.txt]
} -returnCodes error -match glob -result {*not a number*}

test signs-short {too few reference edges fail} -body {
    exec tclsh $script --ref [file join $cases signs_short_ref.txt] --div [file join $cases signs_ok_div.txt] \
        --codes [file join $cases signs_ok_codes.txt]
} -returnCodes error -match glob -result {*at least 11 needed*}

cleanupTests
