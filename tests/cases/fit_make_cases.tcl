# ==============================================================================
# fit_make_cases.tcl           Synthetic block outputs for the fit tests
# ==============================================================================
# Run from tests/cases: tclsh fit_make_cases.tcl
#
# Ring law f = (2.0 GHz + 40 MHz band) (1 + 0.12 code / 2047), delay line of
# 400 ps plus 35 ps a coarse code and 1.5 ps a fine code. The reference
# gate and the landing add one period of 3.0 GHz to the
# pulse delay, so the delay preset stays where the model tests expect it.

proc lines {path lines} {
    file mkdir [file dirname $path]
    set out [open $path w]
    foreach line $lines { puts $out $line }
    close $out
}

proc ringRows {{bands 32} {scale 1.0}} {
    set rows {}
    for {set band 0} {$band < $bands} {incr band} {
        set codes {0 1024 2047}
        if {$band == 20} { set codes {0 127 128 1024 2047} }
        foreach code $codes {
            set f [expr {$scale * (2.0e9 + 40e6 * $band) * (1 + 0.12 * $code / 2047.0)}]
            lappend rows [format "%.8e %.8e %.8e" $band $code $f]
        }
    }
    return $rows
}

proc delayRows {count base step {sign 1}} {
    set rows [list "# code delay_ps"]
    for {set code 0} {$code < $count} {incr code} {
        set value [expr {$sign > 0 ? $base + $step * $code : $base + $step * ($count - 1 - $code)}]
        lappend rows [format "%d %.3f" $code $value]
    }
    return $rows
}

set figures {
    "osc_beta = 0.6"
    "osc_pulse_delay_ps = 140"
    "div_delay_ps = 580"
    "pulse_gate_ps = 100"
    "pulse_width_ps = 90"
    "osc_land_ps = 233.333"
    "div_duty_n16 = 0.5"
    "div_duty_n20 = 0.4"
    "div_duty_n24 = 0.5"
    "tdc_delay_ps = 60"
    "tdc_nominal_offset_ps = 3.0"
}

proc writeCase {name {ring {}} {coarse {}} {fine {}} {figureLines {}}} {
    global figures
    if {$ring eq ""}        { set ring [ringRows] }
    if {$coarse eq ""}      { set coarse [delayRows 32 400 35] }
    if {$fine eq ""}        { set fine [delayRows 64 400 1.5] }
    if {$figureLines eq ""} { set figureLines $figures }
    file delete -force $name
    if {$ring ne "none"}   { lines [file join $name ring ring_tuning.txt] $ring }
    if {$coarse ne "none"} { lines [file join $name dcdl dcdl_coarse.txt] $coarse }
    if {$fine ne "none"}   { lines [file join $name dcdl dcdl_fine.txt] $fine }
    lines [file join $name block_figures.txt] $figureLines
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
writeCase fit_ok
writeCase fit_defaults {} {} {} [lrange $figures 0 5]
writeCase fit_no_ring none
writeCase fit_no_beta {} {} {} [lrange $figures 1 end]
writeCase fit_ring_ghz [ringRows 32 1e-9]
writeCase fit_ring_band_missing [ringRows 31]
writeCase fit_ring_garbled [linsert [ringRows] 10 "7 1024 fast"]
writeCase fit_fine_reversed {} {} [delayRows 64 400 1.5 -1]
writeCase fit_coarse_short {} [lrange [delayRows 32 400 35] 0 end-1]
writeCase fit_beta_garbled {} {} {} [lreplace $figures 0 0 "osc_beta = nan"]
writeCase fit_beta_overshoot {} {} {} [lreplace $figures 0 0 "osc_beta = 1.2"]
writeCase fit_beta_two {} {} {} [lreplace $figures 0 0 "osc_beta = 2.0"]
writeCase fit_beta_high {} {} {} [lreplace $figures 0 0 "osc_beta = 2.305"]
writeCase fit_beta_zero {} {} {} [lreplace $figures 0 0 "osc_beta = 0"]
writeCase fit_beta_negative {} {} {} [lreplace $figures 0 0 "osc_beta = -0.5"]
writeCase fit_no_land {} {} {} [lreplace $figures 5 5]
writeCase fit_no_gate {} {} {} [lreplace $figures 3 3]
writeCase fit_land_negative {} {} {} [lreplace $figures 5 5 "osc_land_ps = -20"]

# Only some bands, as the loop bench measures them
proc someBands {bands} {
    lmap row [ringRows] {
        if {round([lindex $row 0]) ni $bands} continue
        set row
    }
}
writeCase fit_ring_partial [someBands {21 22}]
writeCase fit_ring_partial_far [someBands {5 6}]
