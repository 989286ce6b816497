# ==============================================================================
# test_delay.tcl           Tests of the delay line and pulse script
# ==============================================================================
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts delay.tcl]
set cases  [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_delay_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc case {name} {
    global cases
    return [file join $cases $name]
}

# exit status, stderr text and every figure of one run of the script
proc delay_run {args} {
    global script
    set status 0
    set errorFile [file join [temporaryDirectory] stderr.txt]
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> $errorFile} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errorFile r]
    set message [string trim [read $channel]]
    close $channel
    file delete $errorFile
    set figures [dict create status $status message $message]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Both tables rise by 1.0 ps (fine) and 35 ps (coarse) a code, with one
# larger step of 1.7 ps and 41 ps.
test delay-late-1 {largest steps late in the tables} -body {
    set r [delay_run dcdl --dir [case delay_late]]
    list [dict get $r status] [dict get $r dcdl_fine_step_ps] [dict get $r dcdl_coarse_step_ps]
} -result {0 1.700 41.000}

test delay-early-1 {largest steps early in the tables} -body {
    set r [delay_run dcdl --dir [case delay_early]]
    list [dict get $r status] [dict get $r dcdl_fine_step_ps] [dict get $r dcdl_coarse_step_ps]
} -result {0 1.700 41.000}

test delay-ranges-1 {ranges, minimum and ratio} -body {
    set r [delay_run dcdl --dir [case delay_late]]
    list [dict get $r dcdl_fine_range_ps] [dict get $r dcdl_coarse_range_ps] \
        [dict get $r dcdl_range_ps] \
        [dict get $r dcdl_min_ps] [near [dict get $r dcdl_fine_over_coarse] [expr {63.7 / 41}] 0.001] \
        [dict get $r dcdl_fine_reversals] [dict get $r dcdl_coarse_reversals]
} -result {63.700 1091.000 1154.700 500.000 1 0 0}

test delay-reversed-1 {a code that works backwards shows a negative range} -body {
    set r [delay_run dcdl --dir [case delay_reversed]]
    list [dict get $r status] [dict get $r dcdl_fine_range_ps] [dict get $r dcdl_fine_reversals] \
        [dict get $r dcdl_fine_step_ps] [dict get $r dcdl_min_ps]
} -result {0 -63.700 63 1.700 500.000}

test delay-target-1 {exact preset} -body {
    set r [delay_run dcdl --dir [case delay_late] --target 600]
    list [dict get $r preset_coarse] [dict get $r preset_fine] [dict get $r preset_delay_ps]
} -result {2 30 600.000}

test delay-target-2 {nearest preset near the top of the range} -body {
    set r [delay_run dcdl --dir [case delay_late] --target 1650]
    list [dict get $r preset_coarse] [dict get $r preset_fine] [dict get $r preset_delay_ps]
} -result {31 58 1649.700}

test delay-target-3 {no preset without a target} -body {
    set r [delay_run dcdl --dir [case delay_late]]
    dict exists $r preset_coarse
} -result 0

# ------------------------------------------------------------------------------
# Line delays at single codes against the tables
# ------------------------------------------------------------------------------
# Rows off by -1.0, +2.5 and -3.0 ps in one case and -3.0, +2.5 and -1.0 ps
# in the other.
test delay-check-1 {largest difference in the last row} -body {
    dict get [delay_run dcdl --dir [case delay_late]] dcdl_check_error_ps
} -result 3.000

test delay-check-2 {largest difference in the first row} -body {
    dict get [delay_run dcdl --dir [case delay_early]] dcdl_check_error_ps
} -result 3.000

test delay-check-3 {rows that match the tables} -body {
    dict get [delay_run dcdl --dir [case delay_glitch]] dcdl_check_error_ps
} -result 0.000

# ------------------------------------------------------------------------------
# Edge counts
# ------------------------------------------------------------------------------
test delay-edges-1 {clean edges} -body {
    dict get [delay_run dcdl --dir [case delay_late]] dcdl_edge_errors
} -result 0

test delay-edges-2 {an extra output pulse in one period} -body {
    dict get [delay_run dcdl --dir [case delay_glitch]] dcdl_edge_errors
} -result 2

test delay-edges-3 {a period with no output edge} -body {
    dict get [delay_run dcdl --dir [case delay_dropped]] dcdl_edge_errors
} -result 2

test delay-edges-4 {output edges before the first input edge} -body {
    dict get [delay_run dcdl --dir [case delay_early_edge]] dcdl_edge_errors
} -result 2

# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------
test delay-pulse-1 {clean pulses, 80 ps and 82 ps} -body {
    set r [delay_run pulse --dir [case delay_pulse_clean]]
    list [dict get $r status] [dict get $r pulse_width_ps] [dict get $r pulse_width_n_ps] \
        [dict get $r pulse_count] [dict get $r pulse_runts]
} -result {0 80.000 82.000 5 0}

test delay-pulse-2 {a runt on inj_p} -body {
    set r [delay_run pulse --dir [case delay_pulse_runt_p]]
    list [dict get $r pulse_width_ps] [dict get $r pulse_runts]
} -result {80.000 1}

test delay-pulse-3 {a runt on inj_n, first pulse} -body {
    set r [delay_run pulse --dir [case delay_pulse_runt_n]]
    list [dict get $r pulse_width_n_ps] [dict get $r pulse_runts]
} -result {82.000 1}

test delay-pulse-4 {a wider nominal makes every pulse a runt} -body {
    dict get [delay_run pulse --dir [case delay_pulse_clean] --nominal 200] pulse_runts
} -result 10

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
foreach {name folder pattern} {
    missing   delay_no_coarse   {cannot read}
    empty     delay_empty       {holds no data}
    garbled   delay_garbled     {bad delay}
    short     delay_short       {63 codes, 64 needed}
    twice     delay_twice       {given twice}
    failed    delay_failed_meas {bad delay}
    edge      delay_bad_edge    {bad edge}
    nocheck   delay_no_check    {cannot read}
    checkcode delay_check_garbled {bad fine code 64}
} {
    test delay-fail-$name "$folder must fail" -body {
        set r [delay_run dcdl --dir [case $folder]]
        list [expr {[dict get $r status] != 0}] [string match *${pattern}* [dict get $r message]] \
            [dict exists $r dcdl_fine_step_ps]
    } -result {1 1 0}
}

test delay-fail-nopulse {no complete pulse} -body {
    set r [delay_run pulse --dir [case delay_pulse_none]]
    list [expr {[dict get $r status] != 0}] [dict exists $r pulse_runts]
} -result {1 0}

test delay-fail-folder {missing folder} -body {
    set r [delay_run dcdl --dir [file join [temporaryDirectory] nothing]]
    list [expr {[dict get $r status] != 0}] [string match "*cannot read*" [dict get $r message]]
} -result {1 1}

test delay-fail-target {garbled target} -body {
    expr {[dict get [delay_run dcdl --dir [case delay_late] --target 6oo] status] != 0}
} -result 1

test delay-fail-mode {unknown mode} -body {
    expr {[dict get [delay_run ring --dir [case delay_late]] status] != 0}
} -result 1

# ------------------------------------------------------------------------------
# Sparse table for the loop presets
# ------------------------------------------------------------------------------
test preset-1 {a target between measured codes takes the interpolated code} -body {
    set figures [delay_run preset --dir [case delay_preset_ok] --target 1100]
    list [dict get $figures preset_coarse] [dict get $figures preset_delay_ps]
} -result {10 1100.000}

test preset-2 {a target past the last code takes the last code} -body {
    dict get [delay_run preset --dir [case delay_preset_ok] --target 5000] preset_coarse
} -result 31

test preset-3 {a target below the first code takes code 0} -body {
    dict get [delay_run preset --dir [case delay_preset_ok] --target 100] preset_coarse
} -result 0

test preset-4 {codes out of order fail} -body {
    dict get [delay_run preset --dir [case delay_preset_reverse] --target 900] status
} -result 1

test preset-5 {a garbled delay fails} -body {
    dict get [delay_run preset --dir [case delay_preset_garbled] --target 900] status
} -result 1

test preset-6 {a single code fails} -body {
    dict get [delay_run preset --dir [case delay_preset_single] --target 900] status
} -result 1

test preset-7 {no target fails} -body {
    dict get [delay_run preset --dir [case delay_preset_ok]] status
} -result 1

cleanupTests
file delete -force $scratch
