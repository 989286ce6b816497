# ==============================================================================
# track.tcl                    Tracking bandwidth and peaking of the FTL
# ==============================================================================
source [file join [file dirname [info script]] timing.tcl]

set usage "track.tcl --fref HZ --kbb PER_PS --step PPM --beta B --ki_log2 K ?--kp_log2 K? ?--latency CYCLES?"
set options [timing::options $argv {--fref --kbb --step --beta --ki_log2 --kp_log2 --latency} \
    {--fref --kbb --step --beta --ki_log2} $usage]
if {![dict exists $options --latency]} { dict set options --latency 1.5 }

set fref    [timing::number $options --fref 1.0]
set kbb     [expr {[timing::number $options --kbb 0.0] * 1e12}]
set step    [expr {[timing::number $options --step 0.0] * 1e-6}]
set beta    [timing::number $options --beta 0.0 2.0]
set latency [timing::number $options --latency 0.0 10.0]
set ki      [expr {2.0 ** [timing::integer $options --ki_log2 -30]}]
set kp      0.0
if {[dict exists $options --kp_log2]} {
    set kp [expr {2.0 ** [timing::integer $options --kp_log2 -30]}]
}
if {$ki > 1.0 || $kp > 1.0} { timing::fail "gains above one code a decision" }
if {!($kbb > 0.0 && $step > 0.0 && $beta > 0.0)} { timing::fail "Kbb, step and beta must be positive" }
set tref [expr {1.0 / $fref}]
set pi   [expr {acos(-1.0)}]

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# One reference cycle: the TDC turns the timing error into a sign (gain Kbb),
# the PI filter sets the fine code, and the code's frequency error builds up
# timing error over the next period, of which the injection then removes the
# fraction beta. The code acts latency cycles after its decision.
proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc open_loop {frequency} {
    global kbb step beta latency ki kp tref
    set angle [expr {2.0 * acos(-1.0) * $frequency * $tref}]
    set back  [list [expr {cos($angle)}] [expr {-sin($angle)}]]

    set integral  [complex_divide [list $ki 0.0] [list [expr {1.0 - [lindex $back 0]}] [expr {-[lindex $back 1]}]]]
    set filter    [list [expr {$kp + [lindex $integral 0]}] [lindex $integral 1]]
    set leak      [list [expr {1.0 - (1.0 - $beta) * [lindex $back 0]}] [expr {-(1.0 - $beta) * [lindex $back 1]}]]
    set plant     [complex_divide [list [expr {$tref * $step}] 0.0] $leak]
    set delay     [list [expr {cos($latency * $angle)}] [expr {-sin($latency * $angle)}]]

    set gain [complex_multiply [complex_multiply $filter $plant] $delay]
    return [list [expr {$kbb * [lindex $gain 0]}] [expr {$kbb * [lindex $gain 1]}]]
}

proc closed_loop {frequency} {
    set loop [open_loop $frequency]
    return [complex_divide $loop [list [expr {1.0 + [lindex $loop 0]}] [lindex $loop 1]]]
}

proc magnitude {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

# ------------------------------------------------------------------------------
# Sweep up to half the reference rate
# ------------------------------------------------------------------------------
set lowest  [expr {$fref * 1e-6}]
set highest [expr {$fref * 0.4999}]
set points  1200
set frequencies {}
for {set i 0} {$i <= $points} {incr i} {
    lappend frequencies [expr {$lowest * ($highest / $lowest) ** (double($i) / $points)}]
}

# first frequency at which the expression in f turns false, by bisection
proc first_drop {test} {
    global frequencies
    set previous {}
    foreach frequency $frequencies {
        if {![apply [list f $test] $frequency]} {
            if {$previous eq ""} { return {} }
            set low $previous
            set high $frequency
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                if {[apply [list f $test] $middle]} { set low $middle } else { set high $middle }
            }
            return [expr {sqrt($low * $high)}]
        }
        set previous $frequency
    }
    return {}
}

set crossover [first_drop {expr {[magnitude [open_loop $f]] >= 1.0}}]
if {$crossover eq ""} { timing::fail "the loop gain stays above one up to half the reference rate" }
lassign [open_loop $crossover] re im
set margin [expr {180.0 + atan2($im, $re) * 180.0 / $pi}]
if {$margin > 180.0} { set margin [expr {$margin - 360.0}] }
if {$margin <= 0.0} {
    timing::fail [format "phase margin of %.1f degrees at %.4g Hz, the loop is unstable" $margin $crossover]
}

set bandwidth [first_drop {expr {[magnitude [closed_loop $f]] >= sqrt(0.5)}}]
if {$bandwidth eq ""} { timing::fail "no -3 dB point below half the reference rate" }

# Peak on the grid, then refined by golden section between its neighbours
set best 0
for {set i 1} {$i <= $points} {incr i} {
    if {[magnitude [closed_loop [lindex $frequencies $i]]] > [magnitude [closed_loop [lindex $frequencies $best]]]} {
        set best $i
    }
}
set low  [lindex $frequencies [expr {max(0, $best - 1)}]]
set high [lindex $frequencies [expr {min($points, $best + 1)}]]
set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
for {set i 0} {$i < 60} {incr i} {
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    if {[magnitude [closed_loop $a]] > [magnitude [closed_loop $b]]} { set high $b } else { set low $a }
}
set peak [magnitude [closed_loop [expr {($low + $high) / 2.0}]]]
set peaking [expr {max(0.0, 20.0 * log10($peak))}]

set estimate [expr {$fref * $ki * $tref * $step * $kbb / (2.0 * $pi * $beta)}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "track_bw_mhz = %.4f"                 [expr {$bandwidth / 1e6}]]
puts [format "peaking_db = %.3f"                   $peaking]
puts [format "track_crossover_mhz = %.4f"          [expr {$crossover / 1e6}]]
puts [format "track_crossover_estimate_mhz = %.4f" [expr {$estimate / 1e6}]]
puts [format "track_phase_margin_deg = %.2f"       $margin]
