# ==============================================================================
# test_tuning.tcl              Tests of the ring tuning figures
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts tuning.tcl]
set cases  [file join $root tests cases]

proc tuning {name args} {
    set output [exec tclsh $::script [file join $::cases $name] {*}$args]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {name key args} {
    set figures [tuning $name {*}$args]
    if {![dict exists $figures $key]} { error "no $key from $name" }
    return [dict get $figures $key]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test tuning-range-ends {lowest and highest frequency of 16 bands of 4% and 10%} -body {
    list [figure tuning_step4.txt osc_fmin_ghz] [figure tuning_step4.txt osc_fmax_ghz]
} -result {1.8000 3.5659}

test tuning-step-4pct {even 4% bands give a 4% band step} -body {
    figure tuning_step4.txt osc_band_step_pct
} -result 4.000

test tuning-step-8pct {one 8% step inside 2.0 to 3.0 GHz is found} -body {
    figure tuning_step8_inside.txt osc_band_step_pct
} -result 8.000

test tuning-step-outside {an 8% step below 2.0 GHz does not count} -body {
    figure tuning_step8_outside.txt osc_band_step_pct
} -result 4.000

test tuning-cover-2 {a 10% fine range over 4% steps holds every frequency in 2 bands} -body {
    figure tuning_step4.txt osc_cover_bands
} -result 2

test tuning-cover-1 {a 6% fine range over 4% steps leaves frequencies in 1 band} -body {
    figure tuning_cover1.txt osc_cover_bands
} -result 1

test tuning-fine-step {a pair 100 ppm apart gives 100 ppm} -body {
    figure tuning_step4.txt osc_fine_step_ppm
} -result 100.00

test tuning-fine-range {the fine range is taken from the band's lowest frequency} -body {
    figure tuning_step4.txt osc_fine_range_pct
} -result 10.000

test tuning-preset-interpolated {3.0 GHz in band 1, interpolated from the code 1024 row} -body {
    set figures [tuning tuning_preset_a.txt --target 3.0e9]
    list [dict get $figures preset_band] [dict get $figures preset_fine]
} -result {1 683}

test tuning-preset-nearest {the band with the nearer middle is taken, here the lower one} -body {
    set figures [tuning tuning_preset_b.txt --target 3.0e9]
    list [dict get $figures preset_band] [dict get $figures preset_fine]
} -result {0 877}

test tuning-preset-plain {2.5 GHz on 4% bands falls in band 7 at code 1135} -body {
    set figures [tuning tuning_step4.txt --target 2.5e9]
    list [dict get $figures preset_band] [dict get $figures preset_fine]
} -result {7 1135}

test tuning-preset-short {a three-band table without pairs gives band 15 at code 1229} -body {
    set figures [tuning tuning_preset_short.txt --target 3.0e9]
    list [dict get $figures preset_band] [dict get $figures preset_fine]
} -result {15 1229}

test tuning-preset-loop {two bands of the loop mode give band 21 at code 1280 in either order} -body {
    set a [tuning tuning_loop_a.txt --target 3.0e9]
    set b [tuning tuning_loop_b.txt --target 3.0e9]
    list [dict get $a preset_band] [dict get $a preset_fine] [dict get $b preset_band] [dict get $b preset_fine]
} -result {21 1280 21 1280}

test tuning-preset-alone {the preset run prints no tuning figures} -body {
    dict keys [tuning tuning_preset_short.txt --target 3.0e9]
} -result {preset_band preset_fine}

# ------------------------------------------------------------------------------
# Worst value whatever its place in the file
# ------------------------------------------------------------------------------
test tuning-worst-fine-step {the 140 ppm pair wins in either band and row order} -body {
    list [figure tuning_worst_a.txt osc_fine_step_ppm] [figure tuning_worst_b.txt osc_fine_step_ppm]
} -result {140.00 140.00}

test tuning-worst-fine-range {the 12% band wins at either end of the plan} -body {
    list [figure tuning_worst_a.txt osc_fine_range_pct] [figure tuning_worst_b.txt osc_fine_range_pct]
} -result {12.000 12.000}

test tuning-worst-band-step {the 6% step wins low or high in the span} -body {
    list [figure tuning_worst_a.txt osc_band_step_pct] [figure tuning_worst_b.txt osc_band_step_pct]
} -result {6.000 6.000}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test tuning-missing {a missing table fails} -body {
    tuning no_such_table.txt
} -returnCodes error -match glob -result {*cannot read*}

test tuning-empty {a table with no rows fails} -body {
    tuning tuning_empty.txt
} -returnCodes error -match glob -result {*holds no table*}

test tuning-garbled {an unreadable row fails} -body {
    tuning tuning_garbled.txt
} -returnCodes error -match glob -result {*cannot read '3 1024 abc'*}

test tuning-nonmonotonic-fine {a band that falls with the fine code fails} -body {
    tuning tuning_nonmono.txt
} -returnCodes error -match glob -result {*does not rise with the fine code*}

test tuning-band-order {a band below the one before it is counted} -body {
    list [figure tuning_bandorder.txt osc_band_order_errors] [figure tuning_step4.txt osc_band_order_errors]
} -result {1 0}

test tuning-band-order-ends {range ends are the extremes of every band, not the end bands} -body {
    list [figure tuning_bandorder.txt osc_fmin_ghz] [figure tuning_bandorder.txt osc_fmax_ghz]
} -result {1.9500 2.6000}

test tuning-duplicate {a code given twice fails} -body {
    tuning tuning_duplicate.txt
} -returnCodes error -match glob -result {*given twice*}

test tuning-no-top-code {a band without code 2047 fails} -body {
    tuning tuning_nocode.txt
} -returnCodes error -match glob -result {*no frequency at fine code 2047*}

test tuning-no-middle-code {a band without code 1024 fails the full figures} -body {
    tuning tuning_nomid.txt
} -returnCodes error -match glob -result {*band 6 has no frequency at fine code 1024*}

test tuning-no-middle-preset {the preset alone does not need code 1024} -body {
    set figures [tuning tuning_nomid.txt --target 2.5e9]
    list [dict get $figures preset_band] [dict get $figures preset_fine]
} -result {7 1135}

test tuning-no-pair {a table without neighbouring codes has no fine step and fails} -body {
    tuning tuning_nopair.txt
} -returnCodes error -match glob -result {*no neighbouring fine codes*}

test tuning-short-figures {the short preset table cannot give the fine step and fails} -body {
    tuning tuning_preset_short.txt
} -returnCodes error -match glob -result {*no neighbouring fine codes*}

test tuning-target-outside {a target that no band holds fails} -body {
    tuning tuning_preset_b.txt --target 9e9
} -returnCodes error -match glob -result {*no band holds*}

test tuning-bad-target {a target that is not a number fails} -body {
    tuning tuning_step4.txt --target fast
} -returnCodes error -match glob -result {*not a frequency*}

cleanupTests
