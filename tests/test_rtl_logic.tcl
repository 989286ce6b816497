# ==============================================================================
# test_rtl_logic.tcl           Icarus self-check of the logic
# ==============================================================================
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set build [file join $temp maglock_rtl_[pid]]
file mkdir $build

set sources {}
foreach name {maglock_pkg maglock_pi maglock_regs maglock_logic} {
    lappend sources [file join $root rtl $name.sv]
}
lappend sources [file join $root tests tb_maglock_logic.sv]

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
set compiled [expr {![catch {
    exec iverilog -g2012 -o [file join $build tb.vvp] {*}$sources 2>@1
} compile_output]}]

set output ""
if {$compiled} {
    catch {exec vvp -n [file join $build tb.vvp] 2>@1} output
}
file delete -force $build

proc figure {name} {
    global output
    if {[regexp -line "^$name = (\\d+)\$" $output -> value]} {
        return $value
    }
    return missing
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test rtl-1.1 {logic and testbench compile} {
    if {!$compiled} { puts $compile_output }
    set compiled
} {1}

test rtl-1.2 {every check ran} {
    figure rtl_checks
} {31}

test rtl-1.3 {no check failed} {
    foreach line [split $output \n] {
        if {[string match error:* $line]} { puts $line }
    }
    figure rtl_errors
} {0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
