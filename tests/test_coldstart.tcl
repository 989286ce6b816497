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

# ------------------------------------------------------------------------------
# Repeat of a transistor run
# ------------------------------------------------------------------------------
# The blocks of fit_ok place the TDC decision point 3 ps after ref_d, so an
# offset taken there instead of at ref_d starts the edge 3 ps off.
set blocks [file join [tcltest::temporaryDirectory] coldstart_repeat]
file delete -force $blocks
file copy [file join $cases fit_ok] $blocks
set folder [file join $blocks model repeat_n24]

proc repeat {args} {
    exec tclsh $::script --blocks $::blocks --mode repeat --length 0.1 {*}$args 2>@1
}

proc repeat_fails {args} {
    catch {exec tclsh $::script --blocks $::blocks --mode repeat --length 0.1 {*}$args 2>@1}
}

proc edges {name} {
    set in [open [file join $::folder $name] r]
    set values [split [string trim [read $in]] \n]
    close $in
    return $values
}

proc start_offset {} {
    format %.0f [expr {([lindex [edges div_edges.txt] 0] - [lindex [edges ref_edges.txt] 0]) * 1e12}]
}

set presets [file join $cases repeat_presets.hex]

test coldstart-repeat-late {--offset 10 starts the divided edge 10 ps after ref_d} -body {
    set text [repeat --presets $presets --kicks {5 30} --offset 10 \
                  --cycle_writes [file join $cases repeat_cycle_writes.txt]]
    regexp -line {^repeat_first_edge_ns = (\S+)$} $text -> first
    list [start_offset] [format %.2f $first]
} -result {10 2.00}

test coldstart-repeat-files {the presets and cycle writes are copied into the run} -body {
    lmap name {preset.hex cycle_writes.txt} {file exists [file join $folder $name]}
} -result {1 1}

test coldstart-repeat-kick {the reference edges after cycle 5 are 30 ps later} -body {
    set edges [edges ref_edges.txt]
    lmap index {5 6} {format %.0f [expr {([lindex $edges $index] - 2e-9 - $index * 8e-9) * 1e12}]}
} -result {1 31}

test coldstart-repeat-early {--offset -10 starts the divided edge 10 ps before ref_d} -body {
    repeat --presets $presets --kicks {5 30} --offset -10
    start_offset
} -result -10

test coldstart-repeat-odd {kicks without a pair fail} -body { repeat_fails --presets $presets --kicks {5 30 7} --offset 0 } -result 1
test coldstart-repeat-brace {kicks that are no list fail} -body { repeat_fails --presets $presets --kicks "\{5 30" --offset 0 } -result 1
test coldstart-repeat-text {a kick of no number fails} -body { repeat_fails --presets $presets --kicks {5 late} --offset 0 } -result 1
test coldstart-repeat-order {kick cycles out of order fail} -body { repeat_fails --presets $presets --kicks {7 30 5 0} --offset 0 } -result 1
test coldstart-repeat-step {a step of a tenth of a period fails} -body { repeat_fails --presets $presets --kicks {5 500 7 -300} --offset 0 } -result 1
test coldstart-repeat-past {a kick past the run fails} -body { repeat_fails --presets $presets --kicks {20 30} --offset 0 } -result 1
test coldstart-repeat-no-kicks {a run without --kicks fails} -body { repeat_fails --presets $presets --offset 0 } -result 1
test coldstart-repeat-no-offset {a run without --offset fails} -body { repeat_fails --presets $presets --kicks {5 30} } -result 1
test coldstart-repeat-bad-offset {a garbled offset fails} -body { repeat_fails --presets $presets --kicks {5 30} --offset 10ps } -result 1
test coldstart-repeat-no-presets {a missing preset file fails} -body {
    repeat_fails --presets [file join $cases repeat_none.hex] --kicks {5 30} --offset 0
} -result 1
test coldstart-repeat-garbled {a garbled preset line fails} -body {
    repeat_fails --presets [file join $cases repeat_presets_garbled.hex] --kicks {5 30} --offset 0
} -result 1
test coldstart-repeat-n20 {presets that select N = 20 fail} -body {
    repeat_fails --presets [file join $cases repeat_presets_n20.hex] --kicks {5 30} --offset 0
} -result 1
test coldstart-repeat-writes {a garbled cycle write fails} -body {
    repeat_fails --presets $presets --kicks {5 30} --offset 0 \
        --cycle_writes [file join $cases repeat_cycle_writes_garbled.txt]
} -result 1

file delete -force $blocks
cleanupTests
