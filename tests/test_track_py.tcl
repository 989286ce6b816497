# ==============================================================================
# test_track_py.tcl            Tests of the tracking transfer functions
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set scripts [file join $root scripts]
set script  [file join $scripts track.py]

# figures of one command-line run as a dict
proc track {args} {
    set output [exec python3 $::script {*}$args]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# value of one Python expression over the module
proc python {expression} {
    return [exec python3 -c "import sys; sys.path.insert(0, '$::scripts'); import track; print($expression)"]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set nominal {--kbb 0.9 --fine_ppm 150 --beta 0.7 --ki_shift 5}

# ------------------------------------------------------------------------------
# Type I loop: crossover fref Ki G / (2 pi), G = Kbb Tref step / beta
# ------------------------------------------------------------------------------
# With Ki = 2^-5, 150 ppm, 0.9 per ps and beta 0.7 the crossover is
# 1 x 2^-5 x 150e-6 x 0.9e12 / (2 pi 0.7) = 0.9592 MHz.
test track_py-1.1 {crossover of the nominal type I loop} -body {
    list [python {"%.4f" % (track.figures(track.ki_value(5), track.gain_from_kbb(0.9, 150, 0.7), 0.7)["crossover_estimate"] / 1e6)}] \
         [near [dict get [track {*}$nominal] track_crossover_mhz] 0.9592 0.01]
} -result {0.9592 1}

test track_py-1.2 {bandwidth of the type I loop without latency is its crossover} -body {
    near [dict get [track {*}$nominal --latency 0] track_bw_mhz] 0.9592 0.01
} -result 1

test track_py-1.3 {no peaking with 86 degrees of phase margin} -body {
    dict get [track {*}$nominal] peaking_db
} -result 0.000

test track_py-1.4 {half the beta doubles the crossover} -body {
    near [dict get [track --kbb 0.9 --fine_ppm 150 --beta 0.35 --ki_shift 5] track_crossover_mhz] 1.9184 0.03
} -result 1

test track_py-1.5 {twice Ki doubles the crossover} -body {
    near [dict get [track --kbb 0.9 --fine_ppm 150 --beta 0.7 --ki_shift 4] track_crossover_mhz] 1.9184 0.03
} -result 1

test track_py-1.6 {half the Kbb halves the crossover} -body {
    near [dict get [track --kbb 0.45 --fine_ppm 150 --beta 0.7 --ki_shift 5] track_crossover_mhz] 0.4796 0.01
} -result 1

# An injection that overshoots, as at the fast corner, leaves (1 - beta) < 0
# of the error, and the crossover still falls with beta.
test track_py-1.8 {twice the beta, above one, halves the crossover} -body {
    near [dict get [track --kbb 0.9 --fine_ppm 150 --beta 1.4 --ki_shift 5] track_crossover_mhz] 0.4796 0.01
} -result 1

# 1.5 cycles at the 0.9586 MHz crossover: 1.5 x 360 x 0.9586e6 x 8e-9 = 4.14 degrees
test track_py-1.7 {latency of 1.5 cycles costs its phase at the crossover} -body {
    python {"%.2f" % (track.figures(track.ki_value(5), track.gain_from_kbb(0.9, 150, 0.7), 0.7, latency=0)["phase_margin"] - track.figures(track.ki_value(5), track.gain_from_kbb(0.9, 150, 0.7), 0.7)["phase_margin"])}
} -result 4.14

# ------------------------------------------------------------------------------
# Loop gain from TRACK's measurement
# ------------------------------------------------------------------------------
# beta = 1 and no latency leave L = Ki G / (1 - z^-1), so the crossover is
# fref / pi x asin(Ki G / 2). A change of 26 over 64 decisions of a one-code
# step at Ki = 2^-3 gives Ki G = 26 / 512 and 1.0104 MHz.
test track_py-2.1 {crossover from the measured change} -body {
    dict get [track --change 26 --window 64 --step 1 --ki_shift 3 --beta 1 --latency 0] track_crossover_mhz
} -result 1.0104

test track_py-2.2 {a step of two codes halves the gain of the same change} -body {
    dict get [track --change 26 --window 64 --step 2 --ki_shift 3 --beta 1 --latency 0] track_crossover_mhz
} -result 0.5051

test track_py-2.3 {the Ki half step is 23/32 of Ki} -body {
    dict get [track --change 26 --window 64 --step 1 --ki_shift 3 --ki_half 1 --beta 1 --latency 0] track_crossover_mhz
} -result 0.7262

# 1 per ps x 100 ppm x 8 ns / 0.5 = 1.6 a code, a change of 102.4 over 64
test track_py-2.4 {the change and Kbb give the same loop for the same G} -body {
    expr {[exec python3 $script --change 102.4 --window 64 --step 1 --ki_shift 5 --beta 0.5] eq
          [exec python3 $script --kbb 1 --fine_ppm 100 --ki_shift 5 --beta 0.5]}
} -result 1

test track_py-2.5 {stdout holds the three figures and nothing else} -body {
    regexp -all -line {^\w+ = \S+$} [exec python3 $script {*}$nominal]
} -result 3

test track_py-2.6 {stdout lines in order} -body {
    regexp -inline -all -line {^\w+} [exec python3 $script {*}$nominal]
} -result {track_bw_mhz peaking_db track_crossover_mhz}

# ------------------------------------------------------------------------------
# PI loop
# ------------------------------------------------------------------------------
# Kp x Kbb x Tref x step / beta = b = 0.25 and a = 2 pi x 1.2434 MHz, so
# |T|^2 = (b^2 w^2 + a^2) / ((1 + b)^2 w^2 + a^2) halves at
# w = a / sqrt(1 + 2b - b^2), 1.0371 MHz.
test track_py-3.1 {PI loop without latency} -body {
    near [dict get [track --kbb 1 --fine_ppm 175 --beta 0.7 --ki_shift 5 --kp_log2 -3 --latency 0] track_bw_mhz] \
        1.0371 0.01
} -result 1

# ------------------------------------------------------------------------------
# Peaking
# ------------------------------------------------------------------------------
# beta = 1 and Ki Kbb Tref step = 1 give L = exp(-jwT) / (2j sin(wT/2)):
# crossover at fref/6, phase margin 30 degrees, and
# |1 + 1/L|^2 = 1 + 4 (1 - c^2)(1 - 2c) with c = cos(wT/2), least at
# c = (1 + sqrt 13) / 6, a peak of 9.187 dB.
test track_py-4.1 {peaking of a type I loop with 30 degrees of margin} -body {
    set figures [track --kbb 1 --fine_ppm 1000 --beta 1 --ki_shift 3]
    list [dict get $figures track_crossover_mhz] \
         [python {"%.2f" % track.figures(track.ki_value(3), track.gain_from_kbb(1, 1000, 1), 1)["phase_margin"]}] \
         [dict get $figures peaking_db]
} -result {20.8333 30.00 9.187}

# |T|^2 = 1/2 where (1 - c^2)(1 - 2c) = 1/4, c = 0.35711, 47.98 MHz
test track_py-4.2 {-3 dB point of the same loop} -body {
    near [dict get [track --kbb 1 --fine_ppm 1000 --beta 1 --ki_shift 3] track_bw_mhz] 47.98 0.002
} -result 1

# ------------------------------------------------------------------------------
# Injection transfer
# ------------------------------------------------------------------------------
# (1 - z^-1) / (1 - a z^-1) with a = 1 - beta has |H|^2 = 1/2 where
# cos(wT) = (3 - a^2) / (4 - 2a): 0.91667 at beta 0.5 (8.1793 MHz) and 0.75 at
# beta 1 (14.3783 MHz).
test track_py-5.1 {injection corner at beta 0.5 and 1} -body {
    python {"%.4f %.4f" % (track.injection_corner(0.5) / 1e6, track.injection_corner(1.0) / 1e6)}
} -result {8.1793 14.3783}

test track_py-5.2 {the transfer function is 3 dB down at the corner} -body {
    python {"%.4f" % abs(track.injection(track.injection_corner(0.5), 0.5)) ** 2}
} -result 0.5000

# far below the corner |H| = wT / beta: 2 pi 10 kHz x 8 ns / beta
test track_py-5.3 {high pass below the corner, in both orders of beta} -body {
    python {"%.4e %.4e" % (abs(track.injection(1e4, 0.5)), abs(track.injection(1e4, 1.0)))}
} -result {1.0053e-03 5.0265e-04}

test track_py-5.4 {beta outside 0 to 2 has no corner} -body {
    python {track.injection_corner(2.5)}
} -returnCodes error -match glob -result {*outside*}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test track_py-6.1 {unstable loop} -body {
    track --kbb 1.8 --fine_ppm 1000 --beta 1 --ki_shift 3
} -returnCodes error -match glob -result {*unstable*}

test track_py-6.2 {Kbb not given} -body {
    track --fine_ppm 150 --beta 0.7 --ki_shift 5
} -returnCodes error -match glob -result {*missing option --kbb*}

test track_py-6.3 {beta not a number} -body {
    track --kbb 0.9 --fine_ppm 150 --beta NaN --ki_shift 5
} -returnCodes error -match glob -result {*must be a number*}

test track_py-6.4 {beta above two} -body {
    track --kbb 0.9 --fine_ppm 150 --beta 2.5 --ki_shift 5
} -returnCodes error -match glob -result {*outside*}

test track_py-6.5 {a shift that is not an integer} -body {
    track --kbb 0.9 --fine_ppm 150 --beta 0.7 --ki_shift 0.03125
} -returnCodes error -match glob -result {*integer*}

test track_py-6.6 {zero Kbb} -body {
    track --kbb 0 --fine_ppm 150 --beta 0.7 --ki_shift 5
} -returnCodes error -match glob -result {*positive*}

test track_py-6.7 {beta not given} -body {
    track --change 26 --window 64 --step 1 --ki_shift 3
} -returnCodes error -match glob -result {*missing option --beta*}

test track_py-6.8 {garbled change} -body {
    track --change 2x6 --window 64 --step 1 --ki_shift 3 --beta 1
} -returnCodes error -match glob -result {*--change must be a number*}

test track_py-6.9 {window not given with the change} -body {
    track --change 26 --step 1 --ki_shift 3 --beta 1
} -returnCodes error -match glob -result {*missing option --window*}

test track_py-6.10 {a zero change gives no loop gain} -body {
    track --change 0 --window 64 --step 1 --ki_shift 3 --beta 1
} -returnCodes error -match glob -result {*positive*}

test track_py-6.11 {the change and Kbb together} -body {
    track --change 26 --window 64 --step 1 --kbb 0.9 --fine_ppm 150 --ki_shift 3 --beta 1
} -returnCodes error -match glob -result {*not both*}

test track_py-6.12 {a half step other than 0 or 1} -body {
    track --change 26 --window 64 --step 1 --ki_shift 3 --ki_half 2 --beta 1
} -returnCodes error -match glob -result {*--ki_half must be an integer*}

test track_py-6.13 {unknown option} -body {
    track {*}$nominal --kp 1
} -returnCodes error -match glob -result {*unknown option --kp*}

test track_py-6.14 {option without its value} -body {
    track {*}$nominal --latency
} -returnCodes error -match glob -result {*usage*}

test track_py-6.15 {Ki shift not given} -body {
    track --change 26 --window 64 --step 1 --beta 1
} -returnCodes error -match glob -result {*missing option --ki_shift*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
