# ==============================================================================
# test_offset.tcl              Tests of the injection offset measurement
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts offset.tcl]
set cases  [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc offset {out beta args} {
    set output [exec tclsh $::script --n 24 --ref [case offset_ref.txt] --out [case $out] \
        --beta $beta {*}$args]
    if {![regexp {inj_offset_ps = (\S+)} $output -> value]} { error "no figure in '$output'" }
    return $value
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 0.01}]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test offset-1.1 {injection 4 ps late with beta 0.5} -body {
    near [offset offset_late4_out.txt 0.5 --delay 900] 4.0
} -result 1

test offset-1.2 {injection 3 ps early with beta 0.8} -body {
    near [offset offset_early3_out.txt 0.8 --delay 900] -3.0
} -result 1

test offset-1.3 {half the beta doubles the offset} -body {
    near [offset offset_late4_out.txt 0.25 --delay 900] 8.0
} -result 1

test offset-1.4 {a delay 100 ps off moves the figure by less than 0.01 ps} -body {
    near [offset offset_late4_out.txt 0.5 --delay 800] 4.0
} -result 1

test offset-1.5 {output edges 1 fs either side of the reference edges count once} -body {
    near [offset offset_on_ref_out.txt 0.5 --delay 900] 0.0
} -result 1

# ------------------------------------------------------------------------------
# Settled cycles
# ------------------------------------------------------------------------------
test offset-2.1 {a 20 ps step before the settled cycles is ignored} -body {
    near [offset offset_before_out.txt 0.5 --delay 900] 4.0
} -result 1

test offset-2.2 {a 20 ps step inside them adds 2 ps to the mean step} -body {
    near [offset offset_inside_out.txt 0.5 --delay 900] 8.0
} -result 1

# ------------------------------------------------------------------------------
# Beta from a reference phase step
# ------------------------------------------------------------------------------
test offset-4.1 {30 ps step moving the ring by 15 ps gives beta 0.5} -body {
    set output [exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_kick_out.txt] \
        --delay 900 --kick 25 30]
    regexp {inj_offset_ps = (\S+)} $output -> offset
    regexp {inj_beta = (\S+)} $output -> beta
    list [near $offset 4.0] [expr {abs($beta - 0.5) < 0.001}]
} -result {1 1}

test offset-4.2 {the same move read as a 60 ps step gives beta 0.25} -body {
    set output [exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_kick_out.txt] \
        --delay 900 --kick 25 60]
    regexp {inj_offset_ps = (\S+)} $output -> offset
    regexp {inj_beta = (\S+)} $output -> beta
    list [near $offset 8.0] [expr {abs($beta - 0.25) < 0.001}]
} -result {1 1}

test offset-4.3 {a step of the wrong sign fails} -body {
    exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_kick_out.txt] \
        --delay 900 --kick 25 -30
} -returnCodes error -match glob -result {*outside 0.05 to 2*}

test offset-4.4 {a step inside the settled cycles fails} -body {
    exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_kick_out.txt] \
        --delay 900 --kick 100 30
} -returnCodes error -match glob -result {*outside the settled cycles*}

test offset-4.5 {a given beta of 0.8 sets the offset, the kick's 0.5 is printed beside it} -body {
    set output [exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_kick_out.txt] \
        --delay 900 --beta 0.8 --kick 25 30]
    regexp {inj_offset_ps = (\S+)} $output -> offset
    regexp {inj_beta = (\S+)} $output -> beta
    regexp {inj_kick_beta = (\S+)} $output -> kick_beta
    list [near $offset 2.5] $beta [expr {abs($kick_beta - 0.5) < 0.001}]
} -result {1 0.8000 1}

test offset-4.6 {neither beta nor a kick} -body {
    exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_kick_out.txt] --delay 900
} -returnCodes error -match glob -result {*give --beta, --kick or both*}

test offset-4.7 {a kick after settled cycles that start at edge 2} -body {
    set output [exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_kick_after_out.txt] \
        --delay 900 --beta 0.5 --first 2 --kick 105 30]
    regexp {inj_offset_ps = (\S+)} $output -> offset
    regexp {inj_kick_beta = (\S+)} $output -> kick_beta
    list [near $offset 4.0] [expr {abs($kick_beta - 0.5) < 0.001}]
} -result {1 1}

test offset-4.8 {the same kick inside the last settled cycles fails} -body {
    exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_kick_after_out.txt] \
        --delay 900 --beta 0.5 --kick 105 30
} -returnCodes error -match glob -result {*outside the settled cycles*}

test offset-4.9 {settled cycles past the last edge} -body {
    exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_late4_out.txt] \
        --delay 900 --beta 0.5 --first 6
} -returnCodes error -match glob -result {*settled cycles from edge 6 need 17*}

test offset-4.10 {garbled first edge} -body {
    exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_late4_out.txt] \
        --delay 900 --beta 0.5 --first two
} -returnCodes error -match glob -result {*--first*}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test offset-3.1 {an extra output cycle in a settled period} -body {
    offset offset_extra_out.txt 0.5 --delay 900
} -returnCodes error -match glob -result {*25 output edges*}

test offset-3.2 {output table that ends early} -body {
    offset offset_short_out.txt 0.5 --delay 900
} -returnCodes error -match glob -result {*output edges*}

test offset-3.3 {garbled output table} -body {
    offset offset_garbled_out.txt 0.5 --delay 900
} -returnCodes error -match glob -result {*not a time*}

test offset-3.4 {missing output table} -body {
    offset no_such.txt 0.5 --delay 900
} -returnCodes error -match glob -result {*cannot read*}

test offset-3.5 {zero beta} -body {
    offset offset_late4_out.txt 0 --delay 900
} -returnCodes error -match glob -result {*above zero*}

test offset-3.6 {delay not given} -body {
    exec tclsh $script --n 24 --ref [case offset_ref.txt] --out [case offset_late4_out.txt] --beta 0.5
} -returnCodes error -match glob -result {*missing option --delay*}

test offset-3.7 {wrong divide ratio} -body {
    exec tclsh $script --n 20 --ref [case offset_ref.txt] --out [case offset_late4_out.txt] \
        --beta 0.5 --delay 900
} -returnCodes error -match glob -result {*20 expected*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
