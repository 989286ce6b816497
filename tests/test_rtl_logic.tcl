# ==============================================================================
# test_rtl_logic.tcl           Icarus checks of the logic and its sequencer
# ==============================================================================
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set build [file join $temp maglock_rtl_[pid]]
file mkdir $build

set rtl [lmap name {maglock_pkg maglock_pi maglock_regs maglock_logic} {
    file join $root rtl $name.sv
}]

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
proc build {name sources} {
    global build
    set image [file join $build $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        puts $message
        return ""
    }
    return $image
}

proc run {image args} {
    if {$image eq ""} { return "" }
    catch {exec vvp -n $image {*}$args 2>@1} output
    return $output
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\d+)\$" $output -> value]} {
        return $value
    }
    return missing
}

proc errors_of {output} {
    foreach line [split $output \n] {
        if {[string match error:* $line] || [string match unknown:* $line]} { puts $line }
    }
}

set unit     [build unit [concat $rtl [list [file join $root tests tb_maglock_logic.sv]]]]
set reset    [build reset [concat $rtl [list [file join $root tests tb_maglock_reset.sv]]]]
set sequence [build sequence [concat $rtl [list [file join $root tests maglock_plant.sv] \
                                                  [file join $root tests tb_maglock_sequence.sv]]]]

set unit_output  [run $unit]
set reset_output [run $reset]
set cases {sequence 12 injection 5 cal_fail 4 skips 6 trim 6}
foreach {case count} $cases {
    set case_output($case) [run $sequence +case=$case]
}
file delete -force $build

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test rtl-1.1 {logic and testbenches compile} {
    expr {$unit ne "" && $reset ne "" && $sequence ne ""}
} {1}

test rtl-1.2 {every register and filter check ran} {
    figure $unit_output rtl_checks
} {30}

test rtl-1.3 {no register or filter check failed} {
    errors_of $unit_output
    figure $unit_output rtl_errors
} {0}

test rtl-2.1 {reset test sampled every output} {
    figure $reset_output reset_samples
} {466}

test rtl-2.2 {no unknown output bit after reset} {
    errors_of $reset_output
    figure $reset_output reset_unknowns
} {0}

set number 1
foreach {case count} $cases {
    test rtl-3.$number "sequencer case $case ran every check" {
        figure $case_output($case) sequence_checks
    } $count
    test rtl-3.[incr number] "sequencer case $case passed" {
        errors_of $case_output($case)
        figure $case_output($case) sequence_errors
    } {0}
    incr number
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
