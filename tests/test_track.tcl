# ==============================================================================
# test_track.tcl               Tests of the tracking bandwidth and peaking
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts track.tcl]

# figures of one run as a dict
proc track {args} {
    set output [exec tclsh $::script --fref 125e6 {*}$args]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set nominal {--kbb 0.9 --step 150 --beta 0.7 --ki_log2 -5}

# ------------------------------------------------------------------------------
# Type I loop: crossover fref Ki Tref step Kbb / (2 pi beta)
# ------------------------------------------------------------------------------
# With Ki = 2^-5, 150 ppm, 0.9 per ps and beta 0.7 the crossover is
# 1 x 2^-5 x 150e-6 x 0.9e12 / (2 pi 0.7) = 0.9592 MHz.
test track-1.1 {crossover of the nominal type I loop} -body {
    set figures [track {*}$nominal]
    list [dict get $figures track_crossover_estimate_mhz] \
         [near [dict get $figures track_crossover_mhz] 0.9592 0.01]
} -result {0.9592 1}

test track-1.2 {bandwidth of the type I loop without latency is its crossover} -body {
    near [dict get [track {*}$nominal --latency 0] track_bw_mhz] 0.9592 0.01
} -result 1

test track-1.3 {no peaking with 86 degrees of phase margin} -body {
    dict get [track {*}$nominal] peaking_db
} -result 0.000

test track-1.4 {half the beta doubles the crossover} -body {
    near [dict get [track --kbb 0.9 --step 150 --beta 0.35 --ki_log2 -5] track_crossover_mhz] 1.9184 0.03
} -result 1

test track-1.5 {twice Ki doubles the crossover} -body {
    near [dict get [track --kbb 0.9 --step 150 --beta 0.7 --ki_log2 -4] track_crossover_mhz] 1.9184 0.03
} -result 1

# An injection that overshoots, as at the fast corner, leaves (1 - beta) < 0
# of the error, and the crossover still falls with beta.
test track-1.8 {twice the beta, above one, halves the crossover} -body {
    near [dict get [track --kbb 0.9 --step 150 --beta 1.4 --ki_log2 -5] track_crossover_mhz] 0.4796 0.01
} -result 1

test track-1.6 {half the Kbb halves the crossover} -body {
    near [dict get [track --kbb 0.45 --step 150 --beta 0.7 --ki_log2 -5] track_crossover_mhz] 0.4796 0.01
} -result 1

# 1.5 cycles at the 0.9586 MHz crossover: 1.5 x 360 x 0.9586e6 x 8e-9 = 4.14 degrees
test track-1.7 {latency of 1.5 cycles costs its phase at the crossover} -body {
    set with    [dict get [track {*}$nominal] track_phase_margin_deg]
    set without [dict get [track {*}$nominal --latency 0] track_phase_margin_deg]
    expr {abs($without - $with - 4.14) < 0.02}
} -result 1

# ------------------------------------------------------------------------------
# PI loop
# ------------------------------------------------------------------------------
# Kp x Kbb x Tref x step / beta = b = 0.25 and a = 2 pi x 1.2434 MHz, so
# |T|^2 = (b^2 w^2 + a^2) / ((1 + b)^2 w^2 + a^2) halves at
# w = a / sqrt(1 + 2b - b^2), 1.0371 MHz.
test track-2.1 {PI loop without latency} -body {
    near [dict get [track --kbb 1 --step 175 --beta 0.7 --ki_log2 -5 --kp_log2 -3 --latency 0] track_bw_mhz] \
        1.0371 0.01
} -result 1

# ------------------------------------------------------------------------------
# Peaking
# ------------------------------------------------------------------------------
# beta = 1 and Ki Kbb Tref step = 1 give L = exp(-jwT) / (2j sin(wT/2)):
# crossover at fref/6, phase margin 30 degrees, and
# |1 + 1/L|^2 = 1 + 4 (1 - c^2)(1 - 2c) with c = cos(wT/2), least at
# c = (1 + sqrt 13) / 6, a peak of 9.187 dB.
test track-3.1 {peaking of a type I loop with 30 degrees of margin} -body {
    set figures [track --kbb 1 --step 1000 --beta 1 --ki_log2 -3]
    list [dict get $figures track_crossover_mhz] [dict get $figures track_phase_margin_deg] \
         [dict get $figures peaking_db]
} -result {20.8333 30.00 9.187}

# |T|^2 = 1/2 where (1 - c^2)(1 - 2c) = 1/4, c = 0.35711, 47.98 MHz
test track-3.2 {-3 dB point of the same loop} -body {
    near [dict get [track --kbb 1 --step 1000 --beta 1 --ki_log2 -3] track_bw_mhz] 47.98 0.002
} -result 1

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test track-4.1 {unstable loop} -body {
    track --kbb 1.8 --step 1000 --beta 1 --ki_log2 -3
} -returnCodes error -match glob -result {*unstable*}

test track-4.2 {Kbb not given} -body {
    track --step 150 --beta 0.7 --ki_log2 -5
} -returnCodes error -match glob -result {*missing option --kbb*}

test track-4.3 {beta not a number} -body {
    track --kbb 0.9 --step 150 --beta NaN --ki_log2 -5
} -returnCodes error -match glob -result {*must be a number*}

test track-4.4 {beta above two} -body {
    track --kbb 0.9 --step 150 --beta 2.5 --ki_log2 -5
} -returnCodes error -match glob -result {*outside*}

test track-4.5 {gain that is not a power of two} -body {
    track --kbb 0.9 --step 150 --beta 0.7 --ki_log2 0.03125
} -returnCodes error -match glob -result {*integer*}

test track-4.6 {zero Kbb} -body {
    track --kbb 0 --step 150 --beta 0.7 --ki_log2 -5
} -returnCodes error -match glob -result {*positive*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
