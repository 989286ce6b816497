# ==============================================================================
# test_coldstart.tcl           Tests of the cold start lock time
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts coldstart.tcl]
set cases  [file join $root tests cases]

proc lock {name {length 26}} {
    set text [exec tclsh $::script --codes [file join $::cases $name] --length $length 2>@1]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return [list [dict get $figures lock_time_us] [dict get $figures model_locked]]
}

proc fails {name} {
    catch {exec tclsh $::script --codes [file join $::cases $name] --length 26 2>@1}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test coldstart-lock {lock at 12 us holds to the end through an injection skip} -body {
    lock coldstart_lock12.txt
} -result {12.000 1}

test coldstart-lost {a lock lost before the end gives the run length} -body {
    lock coldstart_lost.txt
} -result {26.000 0}

test coldstart-relock {an early lock that is lost does not count, the relock does} -body {
    lock coldstart_relock.txt
} -result {15.200 1}

test coldstart-calfail {a loop locked with cal_fail set is not locked} -body {
    lock coldstart_calfail.txt
} -result {26.000 0}

test coldstart-injection {the lock starts when injection is on} -body {
    lock coldstart_injoff.txt
} -result {10.000 1}

test coldstart-reset {a run that stays in RESET gives the run length} -body {
    lock coldstart_reset.txt 30
} -result {30.000 0}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test coldstart-missing {a missing code table fails} -body { fails coldstart_none.txt } -result 1
test coldstart-garbled {a garbled code line fails} -body { fails coldstart_garbled.txt } -result 1
test coldstart-old {a table of the old six columns fails} -body { fails coldstart_old_format.txt } -result 1

# ------------------------------------------------------------------------------
# Settled offset of the divided edge
# ------------------------------------------------------------------------------
proc offset {name} {
    set text [exec tclsh $::script --edges [file join $::cases $name] 2>@1]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return [list [dict get $figures settle_mean_offset_ps] [dict get $figures settle_div_spread_ps]]
}

proc offset_fails {name} {
    catch {exec tclsh $::script --edges [file join $::cases $name] 2>@1}
}

test coldstart-offset {divided edge 10 ps late, 2 ps either way} -body {
    offset settle_alternate
} -result {10.000 2.000}

test coldstart-offset-swapped {reference and divided tables swapped give an early edge} -body {
    offset settle_swapped
} -result {-10.000 2.000}

test coldstart-offset-first {a deviation on the first cycle of the window counts} -body {
    offset settle_late_first
} -result {10.156 2.844}

test coldstart-offset-last {a deviation on the last cycle counts} -body {
    offset settle_late_last
} -result {10.156 6.844}

test coldstart-offset-window {a deviation before the last 32 cycles does not count} -body {
    offset settle_before_window
} -result {10.000 2.000}

test coldstart-offset-short {fewer reference edges than the window fails} -body { offset_fails settle_short } -result 1
test coldstart-offset-far {a divided edge half a period away fails} -body { offset_fails settle_far } -result 1
test coldstart-offset-missing {a missing divided table fails} -body { offset_fails settle_no_div } -result 1
test coldstart-offset-garbled {a garbled edge line fails} -body { offset_fails settle_garbled } -result 1

cleanupTests
