# ==============================================================================
# test_runlib.tcl              Tests of the run library
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# mismatch_sample in a process of its own, with SIGNOFF_SEED set or unset
proc sample {header seed} {
    set program [format {source {%s}; puts [runlib::mismatch_sample {%s}]} \
        [file join $::root scripts runlib.tcl] [file join $::cases $header]]
    set saved [array get ::env SIGNOFF_SEED]
    unset -nocomplain ::env(SIGNOFF_SEED)
    if {$seed ne "-"} { set ::env(SIGNOFF_SEED) $seed }
    set status [catch {exec tclsh << $program 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_SEED)
    array set ::env $saved
    if {$status} { error $output }
    return $output
}

# ------------------------------------------------------------------------------
# Nominal run or mismatch sample
# ------------------------------------------------------------------------------
test runlib-1.1 {nominal header, no seed} -body {
    sample runlib_nominal_header.spice -
} -result 0

test runlib-1.2 {nominal header, empty seed as signoff passes it} -body {
    sample runlib_nominal_header.spice ""
} -result 0

test runlib-1.3 {mismatch header with seed 2} -body {
    sample runlib_mismatch_header.spice 2
} -result 1

test runlib-1.4 {mismatch header without a seed} -body {
    sample runlib_mismatch_header.spice -
} -returnCodes error -match glob -result {*SIGNOFF_SEED is not set*}

test runlib-1.5 {seed with a nominal header} -body {
    sample runlib_nominal_header.spice 1
} -returnCodes error -match glob -result {*loads no mismatch models*}

test runlib-1.6 {garbled seed} -body {
    sample runlib_mismatch_header.spice 2x
} -returnCodes error -match glob -result {*not a sample number*}

test runlib-1.7 {missing header} -body {
    sample no_such_header.spice -
} -returnCodes error -match glob -result {*cannot read*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
