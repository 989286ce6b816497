# ==============================================================================
# test_kbb.tcl                 Tests of the bang-bang gain measurement
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts kbb.tcl]
set cases  [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc kbb {div args} {
    set output [exec tclsh $::script --ref [case kbb_ref.txt] --div [case $div] {*}$args]
    set figures {}
    foreach name {kbb_per_ps kbb_sigma_ps kbb_deterministic_ps} {
        if {![regexp "$name = (\\S+)" $output -> value]} { error "no $name in '$output'" }
        lappend figures $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test kbb-1.1 {alternation of 2 ps alone: sigma 2 ps, Kbb sqrt(2/pi)/2} -body {
    kbb kbb_swing2_div.txt --seeded 0 --tdc 0
} -result {0.3989 2.000 2.000}

test kbb-1.2 {2.5 ps spread less 1.5 ps seeded leaves 2 ps, with 0.5 ps of TDC} -body {
    kbb kbb_swing25_div.txt --seeded 1.5 --tdc 0.5
} -result {0.3130 2.550 2.000}

test kbb-1.3 {seeded part above the spread leaves no deterministic part} -body {
    kbb kbb_swing2_div.txt --seeded 3 --tdc 0
} -result {0.2660 3.000 0.000}

test kbb-1.4 {TDC spread alone} -body {
    kbb kbb_flat_div.txt --seeded 0 --tdc 0.9
} -result {0.8865 0.900 0.000}

test kbb-1.5 {divided edge 2.7 ns early gives the same spread} -body {
    kbb kbb_far_div.txt --seeded 0 --tdc 0
} -result {0.3989 2.000 2.000}

# ------------------------------------------------------------------------------
# Settled window
# ------------------------------------------------------------------------------
test kbb-2.1 {a 20 ps error before the settled cycles is ignored} -body {
    kbb kbb_before_div.txt --seeded 0 --tdc 0
} -result {0.3989 2.000 2.000}

test kbb-2.2 {a 20 ps error inside the settled cycles counts} -body {
    kbb kbb_inside_div.txt --seeded 0 --tdc 0
} -result {0.1410 5.657 5.657}

test kbb-2.3 {a settled window of 15 cycles takes in the early error} -body {
    kbb kbb_before_div.txt --seeded 0 --tdc 0 --settled 15
} -result {0.1632 4.888 4.888}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test kbb-3.1 {missing divided table} -body {
    kbb no_such.txt --seeded 0 --tdc 0
} -returnCodes error -match glob -result {*cannot read*}

test kbb-3.2 {garbled divided table} -body {
    kbb kbb_garbled_div.txt --seeded 0 --tdc 0
} -returnCodes error -match glob -result {*not a time*}

test kbb-3.3 {seeded part not given} -body {
    kbb kbb_swing2_div.txt --tdc 0
} -returnCodes error -match glob -result {*missing option --seeded*}

test kbb-3.4 {seeded part not a number} -body {
    kbb kbb_swing2_div.txt --seeded NaN --tdc 0
} -returnCodes error -match glob -result {*must be a number*}

test kbb-3.5 {negative TDC spread} -body {
    kbb kbb_swing2_div.txt --seeded 0 --tdc -1
} -returnCodes error -match glob -result {*outside*}

test kbb-3.6 {no spread at all} -body {
    kbb kbb_flat_div.txt --seeded 0 --tdc 0
} -returnCodes error -match glob -result {*sigma is zero*}

test kbb-3.7 {more settled cycles than reference edges} -body {
    kbb kbb_swing2_div.txt --seeded 0 --tdc 0 --settled 40
} -returnCodes error -match glob -result {*40 settled cycles needed*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
