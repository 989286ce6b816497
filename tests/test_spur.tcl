# ==============================================================================
# test_spur.tcl                Tests of the reference spur measurement
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts spur.tcl]
set cases  [file join $root tests cases]

proc spur {args} {
    set output [exec tclsh $::script {*}$args]
    if {![regexp {ref_spur_dbc = (\S+)} $output -> value]} { error "no figure in '$output'" }
    return $value
}

test spur-known-tone {a 1 ps tone at 3 GHz gives -40.5 dBc} -body {
    expr {abs([spur --n 24 --out [file join $cases spur_1ps.txt]] + 40.51) < 0.1}
} -result 1

test spur-double-tone {twice the time error is 6 dB higher} -body {
    expr {abs([spur --n 24 --out [file join $cases spur_2ps.txt]] + 34.49) < 0.1}
} -result 1

test spur-harmonic-ignored {a tone at twice the reference rate is not the reference spur} -body {
    expr {[spur --n 24 --out [file join $cases spur_harmonic.txt]] < -90}
} -result 1

test spur-wrong-ratio {with the wrong N the tone is missed} -body {
    expr {[spur --n 12 --out [file join $cases spur_1ps.txt]] < -90}
} -result 1

test spur-clean {edges with no tone give the floor} -body {
    spur --n 24 --out [file join $cases spur_clean.txt]
} -result -200.00

test spur-drift {a slow drift under the tone leaves it near -40.5 dBc} -body {
    expr {abs([spur --n 24 --out [file join $cases spur_drift.txt]] + 40.51) < 0.5}
} -result 1

test spur-missing {a missing file fails} -body {
    spur --n 24 --out [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test spur-garbled {an unreadable line fails} -body {
    spur --n 24 --out [file join $cases spur_garbled.txt]
} -returnCodes error -match glob -result {*cannot read 'abc'*}

test spur-short {too few edges for the window fails} -body {
    spur --n 24 --out [file join $cases spur_short.txt]
} -returnCodes error -match glob -result {*need 768 output edges*}

test spur-no-n {a missing ratio fails} -body {
    spur --out [file join $cases spur_1ps.txt]
} -returnCodes error -match glob -result {*usage*}

cleanupTests
