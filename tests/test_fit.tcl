# ==============================================================================
# test_fit.tcl                 Tests of the model fit
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts fit.tcl]
set cases  [file join $root tests cases]
set output [file join [tcltest::temporaryDirectory] fit_params.spice]

proc fit {name} {
    set folder [file join $::cases $name]
    set text [exec tclsh $::script --blocks $folder --figures [file join $folder block_figures.txt] \
        --out $::output --corner tt 2>@1]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

proc fails {name args} {
    set folder [file join $::cases $name]
    return [catch {exec tclsh $::script --blocks $folder --figures [file join $folder block_figures.txt] \
        --out $::output {*}$args 2>@1}]
}

proc fitMeasured {name} {
    set folder [file join $::cases $name]
    set text [exec tclsh $::script --blocks $folder --figures [file join $folder block_figures.txt] \
        --out $::output --corner tt --ring_bands measured 2>@1]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

# Values of the written parameter file: .param name = value, and the points
# of each .func name(x) {pwl(x, x0, y0, ...)} as a dict x -> y
proc params {} {
    set in [open $::output r]
    set text [read $in]
    close $in
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^\.func\s+(\w+)\(\w\)\s*\{pwl\(\w,\s*(.*)\)\}$} $line -> name points]} {
            set table {}
            foreach {x y} [split [string map {" " ""} $points] ,] { dict set table $x $y }
            dict set result $name $table
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test fit-ring-ghz {the law is in GHz at a measured code} -body {
    fit fit_ok
    near [dict get [params] ring_at_1024 10] [expr {2.4 * (1 + 0.12 * 1024 / 2047.0)}] 1e-6
} -result 1

test fit-ring-interpolated {a code measured in one band only is interpolated in the others} -body {
    fit fit_ok
    near [dict get [params] ring_at_127 10] [expr {2.4 * (1 + 0.12 * 127 / 2047.0)}] 1e-6
} -result 1

test fit-ring-grid {every measured code is a point of the law} -body {
    dict get [fit fit_ok] model_ring_codes
} -result 5

test fit-beta {beta comes from the ring bench} -body {
    fit fit_ok
    dict get [params] ring_beta
} -result 0.6

test fit-beta-overshoot {a beta above one is taken as measured, not clamped} -body {
    set figures [fit fit_beta_overshoot]
    list [dict get [params] ring_beta] [dict get $figures model_beta]
} -result {1.2 1.2000}

test fit-delay-sign {fine delay steps rise from code 0} -body {
    fit fit_ok
    set table [dict get [params] dcdl_fine_ps]
    list [dict get $table 0] [dict get $table 63]
} -result {0 94.5}

test fit-coarse {coarse delays are taken whole} -body {
    fit fit_ok
    dict get [params] dcdl_coarse_ps 31
} -result 1485

test fit-offset-sign {the TDC offset keeps its sign} -body {
    fit fit_ok
    dict get [params] tdc_offset_ps
} -result 3

test fit-block-delays {divider delay and duty are taken as measured} -body {
    fit fit_ok
    set p [params]
    list [dict get $p div_delay_ps] [dict get $p div_duty_n20]
} -result {580 0.4}

test fit-injection-path {gate, pulse delay and the landing add up} -body {
    set figures [fit fit_ok]
    list [dict get [params] inj_path_ps] [dict get $figures model_inj_path_ps]
} -result {473.333 473.333}

test fit-line-offset {the line's in-place difference joins the path with its sign} -body {
    set figures [fit fit_line_offset]
    list [dict get [params] inj_path_ps] [dict get $figures model_line_offset_ps]
} -result {465.833 -7.500}

test fit-line-offset-absent {without an in-place figure the path has no line offset} -body {
    dict get [fit fit_ok] model_line_offset_ps
} -result 0.000

test fit-line-offset-garbled {an in-place figure that is not a time fails} -body {
    fails fit_line_offset_garbled
} -result 1

test fit-ring-preset {3.0 GHz lies nearest the middle of band 21, at code 961} -body {
    set figures [fit fit_ok]
    list [dict get $figures model_preset_band_n24] [dict get $figures model_preset_ring_fine_n24]
} -result {21 961}

test fit-ring-partial {two measured bands keep their own numbers and the same preset} -body {
    set figures [fitMeasured fit_ring_partial]
    list [dict get $figures model_ring_bands] [dict get $figures model_preset_band_n24] \
        [dict get $figures model_preset_ring_fine_n24] [lsort -integer [dict keys [dict get [params] ring_at_1024]]] \
        [near [dict get [params] ring_at_1024 22] [expr {2.88 * (1 + 0.12 * 1024 / 2047.0)}] 1e-6]
} -result {2 21 961 {21 22} 1}

test fit-ring-partial-refused {a table with some bands fails without --ring_bands measured} -body {
    fails fit_ring_partial
} -result 1

test fit-ring-partial-far {measured bands that do not hold 3.0 GHz fail} -body {
    fails fit_ring_partial_far --ring_bands measured
} -result 1

test fit-ring-bands-garbled {an unknown --ring_bands value fails} -body {
    fails fit_ok --ring_bands some
} -result 1

test fit-delay-preset {the injection lands on the ring edge nearest the middle of the line} -body {
    set figures [fit fit_ok]
    list [dict get $figures model_preset_coarse_n24] [dict get $figures model_preset_fine_n24]
} -result {13 63}

test fit-defaults {missing duties and TDC figures take the defaults, and are counted} -body {
    set figures [fit fit_defaults]
    set p [params]
    list [dict get $figures model_defaults] [dict get $p div_duty_n20] [dict get $p tdc_offset_ps]
} -result {5 0.4 0}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test fit-no-ring {a missing ring table fails} -body { fails fit_no_ring } -result 1
test fit-no-beta {a missing beta fails} -body { fails fit_no_beta } -result 1
test fit-beta-garbled {a beta that is not a number fails} -body { fails fit_beta_garbled } -result 1
test fit-beta-two {a beta of two fails} -body { fails fit_beta_two } -result 1
test fit-beta-high {a beta above two fails} -body { fails fit_beta_high } -result 1
test fit-beta-zero {a beta of zero fails} -body { fails fit_beta_zero } -result 1
test fit-beta-negative {a negative beta fails} -body { fails fit_beta_negative } -result 1
test fit-beta-message {a beta out of range names the range and is not clamped} -body {
    set folder [file join $::cases fit_beta_high]
    catch {exec tclsh $::script --blocks $folder --figures [file join $folder block_figures.txt] \
        --out $::output 2>@1} message
    string match "*osc_beta 2.305 is outside 0 to 2*" $message
} -result 1
test fit-no-land {a missing landing of the ring fails} -body { fails fit_no_land } -result 1
test fit-no-gate {a missing reference gate delay fails} -body { fails fit_no_gate } -result 1
test fit-land-negative {a negative landing fails} -body { fails fit_land_negative } -result 1
test fit-ring-scale {a ring table in GHz instead of Hz fails} -body { fails fit_ring_ghz } -result 1
test fit-ring-band {a ring table without band 31 fails} -body { fails fit_ring_band_missing } -result 1
test fit-ring-garbled {a garbled ring line fails} -body { fails fit_ring_garbled } -result 1
test fit-fine-reversed {a fine delay that falls with the code fails} -body { fails fit_fine_reversed } -result 1
test fit-coarse-short {a coarse table without code 31 fails} -body { fails fit_coarse_short } -result 1

file delete -force $output
cleanupTests
